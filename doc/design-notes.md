# Vanlume design notes

This page lists each design failure met while building the amplifier, with its cause and its
fix. The runs named are `signoff sim signoff/vanlume.toml BENCH --corner C` unless a note
says otherwise. "Scratch" means a copy of the netlist or of a run folder with one value
changed, run by hand and not kept.

## The whole amplifier (first cut, issue 2)

1. **Oscillation of the first cut near 4.2-4.6 GHz.** The first hand values (L5 3 nH, C3 500 fF,
   R3 400 ohm) gave S21 of 29 dB at 6 GHz, S22 of +4 dB and mu 0.47 at 4.24 GHz (sp, typ,
   with a fixed-voltage stand-in for the bias). Cause: M3's gate driven through a large
   series inductor; with Cgd3 and the inductive drain load the output shows a negative
   resistance. Scratch runs: L5 at 1 nH alone brought S22 to -1.2 dB and mu to 1.0; R3 at
   100 ohm alone to S22 +0.2 dB. Fix: L5 1.0 nH with C3 220 fF (series resonance near 6 GHz),
   R3 250 ohm, and every passive re-tuned against S21, flatness, S11, S22 and mu together.
2. **Negative resistance at M2's gate from the source bypass.** With C2 alone at s2, the gate
   of M2 sees a real part of -gm2 / (w^2 Cgs2 C2), about -40 ohm at 4 GHz; inside the
   Cc-L3-L2 loop it peaked S21 at 23 dB with 5 dB of ripple (sp, typ, scratch with the series
   resistor made about 1 ohm). Fix: Rc2, 22 ohm of rppd in series with C2, which adds its own
   value to the gate's real part: flatness 1.3 dB on the same scratch run.
3. **Output matched by loss, not by transformation.** A first tuning pass reached S22 of -10 dB
   by a 60 ohm damping resistor across L6 and a 3 pF C4: M3's load line fell to about 27 ohm
   and its saturated output to about 0 dBm. Fix: Rd3 kept at 200 ohm or more, so that M3's
   current goes to the load, and OP1dB checked with the p1db deck at each candidate.
4. **The whole amplifier's operating point landed in the bias's zero state.** The op bench at
   slow_cold gave M1 0.36 mA and M3 3.3 mA: ngspice's DC solution found one of the bias's
   other DC solutions (zero state or threshold point), which are real. Fix: a nodeset near
   the running state in the bench environment; the startup deck shows that the supply ramp
   reaches the same state at every corner and sample (signoff run, startup row).
5. **A figure printed twice under one name.** p1db printed m3_idle_ma from both a `meas` and a
   `print`, and the tool read a range. Fix: the measure is m3_idle_a, the figure m3_idle_ma.
6. **Startup deck error.** `op1.iop[0]` indexed a scalar. Fix: `op1.iop`.
7. **OP1dB missed at slow_hot.** The first whole run (`signoff run signoff/vanlume.toml`, M1
   80 um, M3 64 fingers at 10.9 mA) met every binding row but op1db: -0.13 dBm at slow_hot,
   sample 7, 6 of 40 runs under 0 dBm. Cause: the stacked stage compressed before M3. A
   scratch p1db at slow_hot with every node saved showed g1-to-g2 and g2-to-d2 each 0.5-0.6 dB
   down at +0.6 dBm out while g3-to-d3 was 0.3 dB down; M1 sat 0.05 V above Vdsat there (s2 at
   0.37 V). Fix: M1 108 um (lower Vdsat, more gain up front), M3 68 fingers (11.6 mA at typ,
   20.6 mW in all), the passives re-tuned with OP1dB at slow_hot in the cost: op1db at least
   +1.49 dBm on every run of the next whole run, flatness 1.86 dB and S22 -7.86 dB at worst.
8. **mu under the budget's 1.2 at low frequency.** mu is 1.0006-1.0009 at 0.1 GHz at every
   corner. Below 1 GHz the amplifier's gain is far under 0 dB and both ports see nearly
   lossless reactances (C1, C4 against L6 and the supply decoupling), so |S22| tends to 1 and
   mu to 1/|S22|. It is 1.32 or more from 1 GHz up at fast_cold (make plots). Raising it at
   0.1 GHz needs a port loss that acts below the band only (a shunt R-L at rfout, an eighth
   inductor), not built; the row (mu above 1) is met.

## The bias (vanlume_bias), first cut

9. **No operating point at slow_cold** with a W/L = 1 core near 30 uA: core devices and the pmos
   mirror needed more than 1.08 V at -40 C. Fix: core W/L 2.4 (12u/5u, 60 um2 each) and 40 um
   pmos units.
10. **The threshold-referenced share did not fall with temperature:** its sense device ran in
   strong inversion on a current that falls at cold. Fix: a wide device near weak inversion.
11. **M3 fell about 8% at both slow corners** once temperature was flat: M3's drain at vdd
   against its reference's drain at vb3, the 1.08 V supply, and pmos copies losing Vds. Fix:
   a supply share, (vdd - Vgs)/R, subtracted from M3's reference; spread from -12/+9% to
   about +/-2% over the four corners (benches/bias/dc.spice).
12. **The threshold-referenced loop oscillated** at typ and fast_cold (0.6 pF on its high
   impedance node). Fix: its sense device at I0/4, a high-overdrive driver, 4 pF there.
13. **With the start-up device's gate tied to its source the bias still started at slow_hot:**
   near zero the loop gain is about 4 times the leakage, and 105 C leakage beat a 100 kohm
   hold. Fix: lower-W/L core and a 62 kohm hold resistor (50-90 kohm both hold and run at
   every corner in a forced-node sweep).
14. **Two gated hold schemes failed:** one stayed low through the ramp and let leakage start the
   core; one drew current when running and left low stuck states at three corners. The
   passive hold resistor was kept.
15. **Stuck at slow_cold during the ramp:** a 0.5u/2u start-up device could not lift the core's
   gate node past the hold resistor. Fix: 2u/1u.
16. **Bench trap:** `.op` and `.dc` can return the zero state or the threshold point. The bias
   dc bench measures at the end of a transient.

## Measurement code (meas/)

17. scikit-rf reads some broken Touchstone files without an error (a falling frequency starts
   "noise data"; a file without an option line is taken as GHz/MA). Fix: a strict reader
   checks the layout first, and scikit-rf's result must agree with it.
18. ngspice's time steps are uneven, so a plain mean of samples is biased. Fix: means, RMS and
   the single-frequency DFT are time integrals over windows cut exactly at their ends.
19. The highest sample sits under the true crest (up to 0.1 dB at 20 samples a cycle). Fix: a
   parabola through the top three samples.

## Corners closed at the crossings, and the drawn core

Crossings are the project corners of signoff/vanlume.toml (ss and ff at 1.08 V and 105 C,
ss at 1.08 V and -40 C with low-R passives, ff at 1.32 V and -40 C with high-R passives, and
sf and fs at both ends of supply and temperature). Figures before the bias repair are from
the schematic with estimated wire loads.

### The bias repair

20. **M1's current followed the constant-gm core.** It ran 2.35 mA at slow_cold and 8.2 mA
   at fast_hot_low, and at slow_hot_lowres M1 had 9 mV of Vds - Vdsat with flatness at 2.67 dB
   over 10 samples. Fix: M1's reference sums a copy of the core current and a copy of the
   threshold-referenced current, as M3's does (MP3 and MP9). M1 now runs 3.4-5.1 mA at every
   corner and crossing and keeps at least 79 mV of Vds - Vdsat over 10 samples (op, schematic).
21. **No mix of the shares bounds the currents over the passives.** Every share goes as
   about R^-1.4. Fix: M1's typical current is set so that slow_hot_lowres, the worst case,
   keeps 50 mV of headroom plus the mismatch spread. M3 runs 8.7 mA at fast_cold_highres and
   14.9 mA at slow_hot_lowres.
22. **Four fingers in one instance barely cut the references' spread,** because the kit draws
   the length mismatch once per instance. Fix: MR1 and MR3 are four separate one-finger
   instances each. M3's sigma at typ went from 0.56 to 0.26 mA over 10 samples (op, 10
   samples). M1's went from 0.30 to 0.17 mA over 30 samples.
23. **The wider references cost 0.9 mA.** Fix: M1 at 4.2 mA at typ (from 5.1 mA), which keeps
   the power at 20.55 mW on the schematic.
24. **MN2 left saturation at slow_hot_lowres** (28 mV into triode), so the core current fell
   5.6% for 50 mV less supply. Fix: the core's pmos mirrors on vp are twice as wide.
25. **The operating point at fs_cold_low landed on the threshold point** (M1 0.58 mA, S21
   -3.4 dB). The nodeset held vp at 0.65 V, which left the pmos too little Vsg at 1.08 V. Fix:
   the nodeset puts vp at vdd - 0.55 V. It now names only vn and vp, which are core ports, so
   it holds on the extraction too.
26. **The core started late at slow_hot_lowres** (10.9 us, after the 10 us ramp), so the
   startup deck read 2.2% ripple and printed 0. MS2's leakage at 105 C lifted su over its
   pull-down MS3 during the ramp. Fix: MS3 at l=6u (from 20u).
27. **A 1 ms supply ramp left the bias at the threshold point at slow_cold** (3.9 mA against
   14 mA, `make ramps` on the first cut). vn sat at 0.27 V and su at 0.56 V: MS2, fed by a core
   in weak inversion, lifted su half way and throttled the start-up device. The stronger
   pull-down of note 26 keeps su low until the core carries real current, and the 1 ms ramp now
   starts at every corner.
28. **The headroom figure cannot have one limit.** The stack current's drop for 50 mV less
   supply is 3-5.4% at 50 mV of headroom, because the bias itself moves 1.3-2.7% per 50 mV.
   Fix: each group of corners has its own limit, found on a scratch copy by starving the stack
   through a resistor in L2's path (lowering the supply also starves the bias).

### The drawn core

29. **The damping leg's 16 pF is over the MIM PCell's 8 pF.** Fix: two 8 pF capacitors in the
   schematic and the layout.
30. **Via arrays collided** (thousands of V1 and V2 errors) where overlapping stacks placed
   their cuts at different offsets. Fix: every cut array sits on a grid of one pitch from the
   origin.
31. **Metal1 notches at tie-ring corners, TopMetal2 spacing at the s2 wire, LU.a in long
   pmos rows, EXTB and Sal spacing beside rppd.** Fixes: corner fill matched to the ptap
   PCell's inset, wire end points moved, an ntap at each third of every pmos row, 0.6 um beside
   each rppd.
32. **Open drains on the 0.15 um transistors MS3 and MZ.** The PCell's Metal1 ends 20 nm
   below Activ. Fix: each stub starts at the top of its Metal1 strip.
33. **M1's 8 mA return would have lifted the bias's ground** by 10-15 mV on the shared rail.
   Fix: M1 has its own vss pin beside it.
34. **The extraction cost 2.4 dB of gain at typ** (S21 minimum 16.3 to 13.9 dB with the first
   cut's bias). The extracted wiring capacitance is 2-8 times the estimates (g1 30 fF, d1 55,
   s2 80, g2 36, d2 73, g3 34, d3 58), most of it from the drain metal stacked over each
   transistor's channel. g1 to g2 lost 2 dB at 6 GHz, where the Cc-L3 resonance at Cgs2 moved.
35. **OP1dB fell to +0.16 dBm at fast_hot_low and +0.53 dBm at slow_hot on the extraction**
   with the repaired bias. A scratch p1db with every stage's node saved showed M2's stage
   compressing first (g2 to d2 down 0.6 dB at the 1 dB point, g3 to d3 down 0.3 dB): M1 and M2
   now carry 4.8 mA there instead of 8.2 mA, and the interstage lost 6 dB from d2 to g3. Fix: C3
   from 250 to 294 fF, which steps d2 up into Cgs3 (d2 to g3 -6.2 to -5.1 dB at typ), so M2
   swings less for the same output: OP1dB +0.80 and +0.97 dBm on the same scratch runs. A
   larger C3 (360 fF) gave +1.25 dBm but pushed S22 to -6.95 dB at slow_cold, too close to -6.
36. **Bench traps met on the way:** ngspice's `.meas` results from a dot analysis are not
   vectors in the control block; a vector made while the op plot was current is not visible
   after `tran` (the start-up deck copies its window into control variables); a 1 ps supply edge
   from rest stops with "timestep too small" (vdd present at t = 0 is a source that starts at
   vdd instead).

### Results at the crossings

On the extraction every crossing row is met. R1 (`signoff run signoff/vanlume.toml`) gives,
nominal at the nine crossings, S21 at least 10.35 dB, flatness at most 1.27 dB and OP1dB at
least +0.66 dBm, all at fast_hot_low_highres but flatness (fast_cold_highres). `make
crossings` ran the grid under 10 samples: S21 at least 10.06 dB, flatness at most 1.34 dB,
OP1dB at least +0.58 dBm over 90 runs. M1's headroom drop reads at most 5.53% against 5.6% at
slow_hot_lowres (10 samples), its thinnest margin.

### Left open

- With the start-up device's gate tied to its source (fault F1), the bias still starts from
  leakage at fast_hot_low, fast_hot_low_highres and fs_hot_high (schematic, one run each). The
  zero state holds at the four locked corners, where F1 is judged.
- The layout's wire widths assume 1 mA/um for Metal1 to Metal5, 2 mA/um for TopMetal1 and
  3 mA/um for TopMetal2, not the kit's electromigration figures. d3 is 6 um wide, d1 and s2
  4 um, d2 3 um.
- M1, M2 and M3 have their gates strapped on one side only. MR1 sits about 200 um from M1,
  because the bias block sits between the two stages.
- The bias block draws 1.41 mA against the budget's 0.6 mA, and the core is 0.0647 mm2
  against the plan's 0.05 mm2.

## The real-number model

The model's runs are `signoff sim signoff/vanlume.toml model --corner C` and `modelbench
--corner typ`, on the extracted core. model/fit.py fits the parameters and model/bench.py
runs the transistors and the model.

37. **The model printed NaN for a known three-biquad filter.** Vector fitting with five pole
   pairs left two spurious pairs at 21 THz and 10^18 Hz. The model's bilinear transform
   prewarps with tan(pi f T), which wraps above half the 1 THz sample rate. Fix: the fit takes
   the fewest pole pairs, from two to five, that hold S21 within 0.05 dB from 1 to 14 GHz, and
   refuses a pole above 100 GHz. The amplifier needs all five at every corner.
38. **Zeros were left over after every pole pair had its factor.** A real pole from the vector
   fit was given a conjugate as if it were complex, so the numerator's degree was one too
   high. Fix: only complex poles are mirrored.
39. **The model bench did not build in CI.** Icarus 13 (/usr/local/bin) has no string getc(),
   and Icarus 12, the distribution's, which comes first on CI's plain PATH, takes no break or
   continue and no string in $fgets. Fix: the bench reads each line of the reference table
   into a vector, turns it into a string and indexes its bytes, with no break or continue.
   The three model benches build and print the same figures in both versions.
40. **The model's runs would have pushed CI past 30 minutes.** Each `model` run takes about
   2 minutes on the extraction (sp 9 s, pulse 32 s, supply ramp 6 s, stepped tone 59 s, fit
   and Icarus 9 s), six runs with modelbench and F2. Fix: p1db's largest time step from 2 to
   4 ps. At typ OP1dB moved from +2.846 to +2.835 dBm and the small-signal gain from 14.281 to
   14.248 dB, and a run took 108 s instead of 144 s (two runs side by side on a loaded
   machine). In R2 p1db's median run took 92 s against R1's 114 s, OP1dB moved by at most
   0.04 dB over its 73 runs, and the model's runs took 86 s each. `.ci/run` took 1322 s.
41. **The model has no AM-PM.** It compresses each sample of the band-pass output by Rapp's
   formula, so the phase of its fundamental does not move with drive (`make linearity`: 0.000
   degrees over -30 to +6 dBm at 4, 6 and 8 GHz). Its Rapp parameters are fitted to the
   fundamental of that sample-by-sample compression, not to an envelope, so its output at
   0 and +3 dBm drive matches the transistors' within 0.1 dB at typ.
42. **At -20 dBm peak drive a fast pulse train is over the FCC indoor UWB limit.** `make
   spectra` gives the output's peak power in any 1 MHz at 6 GHz as -71.7, -51.7, -37.7 and
   -25.7 dBm/MHz for pulse rates of 1, 10, 50 and 200 MHz, against the limit of -41.3 dBm/MHz
   EIRP from 3.1 to 10.6 GHz (47 CFR Part 15, section 15.517). With a 0 dBi antenna that is
   30.4 and 10.4 dB under the limit at 1 and 10 MHz, and 3.6 and 15.6 dB over it at 50 and
   200 MHz. The specification asks for the record, not for a rate or a drive, so nothing was
   changed. The integrating chip sets the drive and the rate.

## Records on the extracted core

43. **A common port-ground lead makes the amplifier unstable above 0.06 nH.** `make
   ground_lead` returns both 50 ohm ports through one lead from the chip's vss to the bench's
   ground, from 0 to 0.2 nH, at the four corners. Every figure holds up to 0.08 nH at typ,
   0.1 nH at slow_hot, 0.07 nH at slow_cold and 0.06 nH at fast_cold. Beyond that, mu falls
   under 1 near 9 GHz (fast_cold 0.85 at 0.07 nH) or S22 rises over -6 dB (slow_cold -5.70 dB
   at 0.08 nH). At 0.1 nH only slow_hot still passes, and at 0.2 nH no corner does. Cause: the lead
   is common to the input's and the output's return, so it feeds the output back to the input.
   No fix in the circuit. The on-wafer environment returns each port at its own pad, and the
   datasheet gives the integrating chip the limit: at most 0.05 nH common to both returns,
   the largest step of the sweep at which mu from 1 GHz stays over 1.2 at every corner (1.28
   at fast_cold, against 1.05 at 0.06 nH).
44. **The first kick never ended.** A PULSE source with zero width held its peak to the end
   of the run and put 1 mA of DC into g3. Fix: the kicks are PWL sources.
45. **The ring analysis picked false modes.** Choosing the number of damped modes from the
   singular values let a coarsely sampled record produce dozens of modes, and a fit to a
   -60 dB residual merged real ones. Fix: meas.ring takes the fewest modes that fit the record
   to -120 dB. The same modes then appear on d2, g3 and rfout and at both kick sizes. A signal
   under 1 uV is printed as no response instead of a mode that does not decay.
46. **numpy's threaded BLAS made the ring analysis 50 times slower** (14 s a record instead of
   0.3 s). Fix: meas.ring pins BLAS to one thread before it imports numpy.

`make kick` at fast_cold kicks d2 and then g3 with 20 ps current pulses of 0.25 and 0.5 mA.
The two sizes give the same modes, the excursion stays under 1.4% of vdd, and every ring
decays. The least damped ring is at 0.79 GHz with a time constant of 0.435 ns (-20 dB/ns,
Q 1.08), seen on d2, g3 and rfout alike. Its source was not traced. The highest Q is 3.04 at
11.5 GHz (-103 dB/ns).

`make coupling` couples the neighbouring inductors (L1-L3, L3-L5, L2-L4, L4-L6, L5-L7 and
L6-L7) at typ with k of 0.02 and 0.05, with all 64 choices of sign at each k, since the
winding sense is not drawn. All 128 runs meet every limit. At k = 0.05 the worst cases are
S21 12.26 dB (-1.05 dB), flatness 2.38 dB, S11 -11.71 dB and S22 -7.38 dB, with mu unchanged
at 1.0008 and mu from 1 GHz at least 1.342.

## Duty-cycled operation

The runs here are `signoff sim signoff/vanlume.toml BENCH --schematic --corner C` on the
schematic, unless a note names the extraction. The enable cell is ip/enable.spice; the
switches sit in the blocks that they switch.

47. **Running the references only inside the window disturbed the bias core.** Switching the
   references' drains at en moved vp by 49 mV for over 30 ns (scratch, typ), so a reference
   can't settle within a 5 ns window. Fix: the references run only while the hold
   capacitors are charged, after pd falls and at each refresh. In standby each hold
   capacitor keeps its voltage behind a pass switch.
48. **An NMOS pass could not reach the hold voltage.** vb3 is 0.75 to 0.83 V, and an NMOS pass
   with its gate at 1.08 V (ss, -40 C) stops short of it. Fix: PMOS passes (XP1, XP3), driven
   low to close.
49. **The held voltages drifted within a packet.** The reviewer of the plan found the holds
   moved by gate leakage within 0.3 to 0.6 ms at 105 C (D1). Fix: a slow ramp (r) restarts the
   refresh ramp every 50 to 100 us while en is low, and each refresh runs the references
   into the holds again.
50. **Long pull-downs leaked more than short ones.** Two 0.15/1 um devices in series leak
   4.3 nA at ff, 105 C, two 0.15/0.13 um devices 0.3 nA (D2). Fix: the hold pull-downs are
   stacks of two short devices.
51. **Added supply decoupling spoiled the RF rows.** A MOS capacitor on vdd inside the core
   lowered mu above 1 GHz and moved flatness, because vdd carries L4's and L6's RF return.
   Fix: no added decoupling. The kick's shaped ramp keeps the droop at the core's pin at
   29 to 46 mV at the four corners.
52. **b3 needs its own RF ground.** Once R3 is fed from an island (b3) that the kick moves,
   b3 must still be an RF ground for R3. With 1 pF there, mu from 1 GHz fell to 1.21 (sp,
   fast_cold). Fix: Cr, 4 pF from b3 to vss, beside Ck (3.4 pF from b3 to k).
53. **g2 overshot after the boost.** The boost that lifts g2's 1.4 pF at wake let go at once,
   and s2 and g2 rang for nanoseconds. Fix: the boost releases through a weak device (XPb2,
   0.3/1 um) over about a nanosecond.
54. **The stack's stop reached rfout.** Stopping M2 while M3 still conducted sent the stack's
   step through C3 and M3 to the output. Fix: the stack stops only once k, and with it M3,
   is below its middle (kk).
55. **The kick reached the hold.** k falling while SR3 still joined b3 to vb3 pulled charge
   from the hold capacitor. Fix: k falls only after SR3 has opened, and the passes open only
   after SR3, and the drain switches a nanosecond after the passes (pass_cd), since a
   diode's node falls as soon as its current stops.
56. **The kick's tail against its glitch.** A fast M3 ramp puts L6's di/dt at d3, which C4
   passes to rfout. A slow ramp leaves M3 short of its current at the pulse at ss. The RC
   ramps spread about 2:1 from the slow to the fast corners. Fix: a finisher path (XPfc and
   Rfc) takes k1 the last few percent after dly. With the driver's gate resistor at 3.1
   kohm, glitch_db read -20.02 dB at fast_cold (0.02 dB of margin). At 6.4 kohm it reads
   -24.3 dB there, -24.2 dB at typ and at least -21.2 dB at every crossing (fast_hot_low),
   while gain_loss_db at slow_hot rises from 0.20 to 0.28 dB. A smaller Ck, which would start
   g3 nearer threshold, did not help: with 2.2 pF the standby current at fast_hot_low rose
   to 0.84 mA and the glitch at fast_cold to -18.0 dB (scratch).
57. **After power-down, vb3 was held 12 mV low at slow_hot.** powerdown read gain_loss_db
   0.60 dB at slow_hot. Cause: the init that joins b3 (7.4 pF, empty after power-down) to
   the hold lasted 50 ns, and SR3 charges it with a time constant near 10 ns at ss, 105 C,
   so the passes opened before vb3 had recovered. Fix: the init ramp's capacitor from 54 fF
   to 0.15 pF (init about 130 ns): 0.20 dB.
58. **The bench's two copies differed by their own mismatch.** The first duty, hold and
   powerdown decks ran a duty-cycled copy and an always-on copy side by side. Under
   mismatch each copy draws its own devices, so the gain loss held the two copies'
   difference. Fix: one circuit runs twice, duty cycled and then always on (alterparam and
   reset), which keeps its mismatch draw.
59. **A step comb made the benches slow.** A 10 ps PULSE comb over the window forced the
   carrier's resolution, but each of its breakpoints restarts ngspice's step at a tenth of
   the gap, about 11,000 steps in 10 ns. ngspice's own step control already takes 6 to 7 ps
   steps wherever the pulse is over 1% of its peak. Fix: no comb. The measurement checks the
   steps over the pulse's top 40 dB. At typ the duty run took 8 s instead of 51 s, and its
   figures moved by 0.002 dB (gain loss) and 0.02 dB (glitch).
60. **B sources and the operating point.** The Gaussian's exp(-7200) at t = 0 stalled the
   operating point, and the two-copy deck needed noopiter. Fix: the exponent is clipped at
   400, and the decks keep noopiter.
61. **m= on a kit MOS was taken to be ignored.** This note first said that a device drawn as
   m=4 simulated as one. That was wrong: m= on the kit's sg13_lv_nmos and sg13_lv_pmos
   multiplies the device (m=4 draws 4.0 times the current of m=1 at the same bias, scratch
   op at typ), and the merged sign-off netlist rests on it (note 69). What stands is the
   project's own rule: no m= on a subcircuit of the project's own, and matched devices as
   separate instances, since copies made with m= share one mismatch draw. An rppd's ends add
   about 65 ohm um / W, which the resistor comments include.

### Left open at the crossings

`signoff sim signoff/vanlume.toml duty --schematic` at the nine crossings, nominal and
under 10 samples (the row's samples):

- standby_ma exceeds 0.3 mA at slow_hot_lowres (0.361 mA) and fast_hot_low (0.309 mA, up
  to 0.323 mA over the samples). The bias core's own legs draw 2.5 times I0, and I0 grows
  as 1/(mu Cox RS^2): MP1 carries 97 uA at fast_hot_low against 56 uA at typ. A bias core of
  lower current would mend it, at the cost of the signed-off reference's matching. The
  standby rows stay at the four corners of the specification's table.
- glitch_db was -20.18 dB at fast_hot_low and -20.25 dB at sf_hot_high with the kick's gate
  resistor at 4.8 kohm. At 6.4 kohm every crossing reads -21.2 dB or less (note 56).

### On the drawn core

S3 is `signoff sim signoff/vanlume.toml duty hold powerdown --corner C --samples 0` on the
extraction of the drawn core with its enable cell (0.0802 mm2, 534.8 x 150 um), one run
each at the four corners.

62. **The wake is late on the extraction, and the duty-cycled rows are missed there.** S3
   gives gain_loss_db 0.771, 0.573, 0.793 and 0.891 dB (duty) at typ, slow_hot, slow_cold
   and fast_cold, and the hold and powerdown benches give the same within 0.005 dB, against
   0.005 to 0.28 dB on the schematic (S2). glitch_db is -19.0 dB at typ and fast_cold, and
   the duty bench's standby current is 0.390 mA at slow_hot, since 20 ns of standby do not
   let the stack's and M3's tails die out there (the hold bench reads 0.255 mA after 1 us).
   Cause, from the typ run's nodes against the always-on run: k starts about 0.4 ns later
   than on the schematic and approaches vdd with a time constant near 0.35 ns, so at the
   pulse it is still 24 mV short. b3 follows at 0.42 of it (9 mV low) and g3 lags b3 through
   R3 (17.5 mV low), while g2 stands 18 mV over vdd and s2 10 mV high from the stack's late
   start. With en raised 8 ns before the pulse instead of 3 ns the loss falls to 0.29 dB
   (scratch), so it is settling, not an offset. The drawn wires load the enable cell's
   outputs: en carries 142 fF of wire from the left edge to the cell at the core's right
   end, stack_n 144 fF, pass_n 145 fF, refs_n 162 fF, pd_i 214 fF, pd_b 175 fF and vp 293 fF.
   Attempts, each at typ on the extraction: as drawn, 0.765 dB and -18.6 dB; with on's
   buffer and the stack's pull-down four times stronger, 0.771 dB and -19.0 dB; with the
   kick's gate resistor back at 4.8 kohm (scratch, on the extracted netlist), 0.756 dB and
   -18.1 dB. Not mended: the kick must start earlier and settle faster while its di/dt stays
   low, which asks for the enable cell beside M3 and the en pin, and a kick path whose
   timing does not hang on long wires. The rows stay in signoff/pending.
63. **The drawn enable cell makes every extracted bench slower.** The extraction now holds
   724 devices and 1709 capacitors, against 418 and 383 for the signed-off core. At typ, run
   alone on this machine, a pulse run takes 66 s against 26 s before. With six runs at a
   time, sp took 25 s, p1db 111 s with its 7 plateaus, duty 38 s, hold 42 s and powerdown
   68 s. The signed-off core's p1db run (14 plateaus) took 99 s here against the 92 s median
   of the machine that timed R2, so this machine is as fast as that one. The whole sign-off
   would need about 300 core-minutes, near 40 minutes on 8 cores here and twice that on the
   slower machine, against CI's 30. Not mended yet.
64. **Fingers merged into one device do not simulate as the fingers.** Merging the signed-off
   core's extracted fingers into one device a group (w summed, ng the count, junctions
   summed) cut a p1db run from 99 to 21 s, but its small-signal gain at typ read 18.16 dB
   against 14.25 dB for Magic's split fingers and 17.13 dB for the schematic (scratch, p1db
   at typ). The difference was not traced. It may lie in how the kit's model treats separate
   fingers against one device of many, or in the merged junction figures, so the project
   keeps Magic's netlist. Since the 3.4 dB that the README books to "extraction and leads"
   may partly come from it, it deserves a look of its own.
65. **The common port-ground lead after the RF stages changed.** `make ground_lead` on the
   extraction of the drawn core with its enable cell (build/records/ground_lead.txt): every
   figure holds up to 0.08 nH at typ, 0.1 nH at slow_hot and 0.06 nH at slow_cold and
   fast_cold. At 0.07 nH S22 reaches -5.995 dB at slow_cold and mu falls to 0.862 at
   fast_cold. At 0.05 nH, fast_cold gives S21 14.14 dB, S22 -8.05 dB and mu from 1 GHz 1.261.
   The datasheet's limit of 0.05 nH stands.
66. **The whole sign-off of this design (R3) finds two more misses.** `.ci/run` on a clean
   clone of this design with an empty HOME took 39 min 46 s on this machine (284 core-minutes
   of user time) and ended SIGNOFF FAIL. Every locked row of the amplifier is met on the
   extraction (lowest S21 10.48 dB, flatness at most 1.62 dB, S22 at most -7.74 dB, OP1dB at
   least +0.62 dBm, pulse gain at least 11.39 dB, mu from 1 GHz at least 1.267), and the core
   signs off (C2). Besides the five pending rows, two things fail. M1's headroom rows are
   missed: the stack current drops by 7.02% for 50 mV less supply at slow_hot_lowres
   (limit 5.6%), 5.83% at slow_cold_lowres (5.2%) and 4.99% at slow_hot (4.9%). The likely
   cause is the reference's drain switch XSW1, whose 30 mV takes headroom from MP3 and MP9
   (D8). On the schematic (headroom, nominal) the drop at slow_hot_lowres is 6.94% with XSW1
   at 20 um, 5.78% at 40 um and 5.51% at 80 um, where slow_cold_lowres reads 4.90% and
   slow_hot 4.58%, all within their limits. An 80 um XSW1 does not fit the bias block's
   present row plan (layout/bias.py stops on LU.b), so the switch stays at 20 um until the
   rows are planned again. The model command's sp
   run at slow_cold found no operating point by gmin or source stepping and fell back to a
   transient one, which the model bench refuses, so model_agreement has no value there. The
   enable cell's latches and ramps have no unique DC state, so the decks need a nodeset for
   them, or the enable cell a defined state at DC.

## The finger form and the sign-off within CI's time

The runs named here are on the extraction of the drawn core with its enable cell, unless a
note says schematic. S1 is `signoff sim signoff/vanlume.toml sp p1db pulse headroom
--schematic --corner typ --samples 0` and `startup pulse --schematic --corner typ` (10
samples), S2 `signoff sim signoff/vanlume.toml duty --schematic --samples 0` at the four
corners, and R4 `.ci/run` of this design on a clean clone. `make merged_check` compares the
merged and the split netlists.

67. **The schematic's multi-finger devices carried one finger's gate fringe.** The kit's lv
   MOS parameters divide the gate fringe capacitance by the finger count (cfrw = 2e-16/ng
   for the nmos, 1e-16/ng for the pmos), and the model multiplies it back by ng, so an
   instance with ng = N carries one finger's fringe in all. Magic writes each drawn finger as
   a device of its own, with its own two gate edges. M3 alone at its typ bias (drain 1.13 V,
   gate 0.754 V, 11.4 mA, scratch ac at 1 GHz) has 172 fF of gate capacitance and 83 fF from
   drain to gate as one ng = 68 instance, and 225 and 112 fF as one finger with m = 68. So the
   schematic read 16.73 dB of lowest S21 at typ where the extraction read 13.31 dB, and the
   3.4 dB that the README booked to extraction and leads was mostly the card's grouping. Fix:
   every multi-finger MOS in ip/ is one finger with m = N (w the finger's width, ng = 1, the
   junctions of the old instance divided by N). The drawn layout is the same to the last
   shape (rows.py draws an m = N device as one PCell of N fingers), and LVS merges the
   fingers (216 devices match). S1 now reads 13.18 dB at 6 GHz and 12.72 dB at the band's
   lowest, 0.89 and 0.42 dB under the extraction (14.07 and 13.14 dB, R4). Taking every wiring
   capacitor out of the extraction raised S21 at 6 GHz from 14.01 to 15.98 dB (scratch sp at
   typ on a copy of the run without its Cw lines, before XSW1 was widened): the wiring costs
   about 2 dB.
68. **With the finger form the schematic still meets the duty-cycled rows that the extraction
   misses.** S2 reads gain_loss_db -0.000, +0.168, +0.201 and -0.054 dB at typ, slow_hot,
   slow_cold and fast_cold, and glitch_db -20.44 dB at worst (fast_cold), against 0.50 to
   0.97 dB and -17.9 dB on the extraction (R4, 10 samples). The rest of the gap is the enable cell's
   wires (140 to 290 fF on its outputs), which the schematic has no estimate of. It is left
   to the redesign of the wake.
69. **The sign-off netlist merges each device's fingers with m = N.** Magic's netlist of the
   drawn core holds 725 devices (649 of them MOS fingers) and made p1db run 89 to 114 s
   where the schematic ran in a fifth of that. layout/merge.py, run by `make layout` after
   `signoff extract`, writes each group of fingers with the same four nets (drain and source
   either way round), model, w, l and pre_layout as one instance with m = N and the fingers'
   mean junctions: 170 MOS and 246 devices in all. signoff/vanlume.toml and
   signoff/vanlume_core.toml sign off on it through the cell's extracted key. `make
   merged_check` gave:

   | corner | netlist | largest difference in S, 0.1-20 GHz | OP1dB | small-signal gain (p1db) | sp and p1db, one after the other |
   |---|---|---|---|---|---|
   | typ | merged | 1e-6, the file's last digit | +2.7326 dBm | 13.973 dB | 45 s |
   | typ | Magic's | | +2.7276 dBm | 13.973 dB | 89 s |
   | slow_hot | merged | 1e-6 | +0.7044 dBm | 11.793 dB | 44 s |
   | slow_hot | Magic's | | +0.7044 dBm | 11.793 dB | 114 s |

   Merged as one instance with ng = N instead (note 64), the same fingers carry one finger's
   fringe and read 4 dB too much gain.
70. **signoff extract refused the configuration that names the merged netlist.** With the
   cell's extracted key set, `signoff extract` stops because the merged file does not exist
   before the extraction that makes it. Fix: the key reads a variable, and `make layout`
   extracts with `-D merged=` (unset).
71. **Fault F3's build failed instead of failing LVS.** With the via from s2 to C2 left out,
   `signoff extract` refuses the mismatched layout and writes no netlist, so `make layout`
   stopped and signoff counted the fault's build as a crash, which is no catch. Fix: `make
   layout` removes both netlists first and ends without one when the layout does not match,
   printing why. signoff's lvs and pex checks then fail on the copy, and the sign-off of
   the project itself cannot take an old netlist.
72. **The duty-cycled benches cost 132 runs a sign-off.** duty, hold and powerdown each
   started from always on and ran their own reference. Fix: one deck (benches/duty.spice)
   runs the three windows in one transient, 20 ns, 1 us and, after 1.1 us of power-down,
   2 us of standby before each, then one always-on reference. meas.duty cuts the record
   into its three stretches. At typ the figures moved by at most 0.002 dB of gain loss and
   0.5% of pd_ua, at slow_hot by at most 0.0005 dB, and a run takes 27 to 29 s against 41 to
   52 s for the three benches together.
73. **The pulse bench's 2 ps steps.** pulse ran 26.5 s at typ (alone). At 3 ps, 55 steps a
   carrier cycle, it runs 18.4 s and its gain moves from 13.741 to 13.723 dB; at 4 ps it ran
   13.3 s and moved to 13.693 dB (scratch, the same run folder). The bench takes 3 ps.
74. **The model's sp run at slow_cold found no operating point (note 66).** The enable cell's
   ramps w, w2, e and r have no DC value of their own. On the earlier netlist, with no guess,
   the sp deck's operating point fell back to a transient at 7 of 93 supply and temperature
   points around slow_cold (scratch decks), and at slow_cold itself the model bench refused
   it. Nodesets on all of the enable cell's nets made it worse (5 of 35 points), because 14
   nets sit between two off devices (the gates' stack midpoints and the hold pull-downs'), have
   no DC value at all, and any guess there is arbitrary. `.options gshunt=1e-12` cleared
   those but still failed at 4 of 65 points, and it moved the standby current at slow_cold
   from 0.300 to 0.305 mA by pulling the midpoints to ground. Fix: benches/start.spice
   guesses only the four ramps, in their always-on state (w, w2 and e at 1.08 V, the lowest
   supply, and r at 0), under both the extraction's and the schematic's names, and env.spice
   and idle.spice include it. On the earlier netlist the model's run at slow_cold then read
   0.102 dB; on this design the startup deck's sample 9 at slow_cold had fallen back (note
   76), and with the guesses all ten samples found their point. In R4 no run fell back. Of
   336 figures of eight benches at the four corners, 320 stayed equal to every digit, and the
   transients moved by up to 0.004 dB as ngspice took one step more or less.
75. **The references' drain switch took 114 mV, not 30 mV.** XSW1's source sits at vr1, so
   its gate has only about 0.3 V of overdrive. At 20 um it dropped 114 mV at typ and 127 mV
   at slow_hot_lowres, and MP3 and MP9 left saturation at 1.03 V. Widening helps less at each
   step (schematic, slow_hot_lowres, nominal): the drop of the stack current read 6.94, 5.51,
   5.42, 5.38 and 5.35% with XSW1 at 20, 80, 160, 320 um and 2 mm, the switch dropping 127,
   38, 21, 10.5 and 1.7 mV. At 160 um one sample on the extraction missed (5.61%). Fix: 320
   um, the widest that fits the bias block, as four units of 8 fingers at the left end of its
   four pmos rows, so that every row's middle moves alike and MP1 to MP4 keep their common
   centroid. refs_n now leaves the block by its third row's gate band (rows.py takes a port
   as 'left:3'), since a higher exit crossed the core's vss channel. R4: 5.55% worst at
   slow_hot_lowres against 5.6%. The rest of the drop is the bias's own: the core current I0
   falls 3.3% for 50 mV less supply there. At each refresh's end vr1 now jumps about 40 mV
   (4 mV before), after the pass has opened, and the held vb1 ends 3.42 mV under its always-on
   value against 3.55 mV before. The power-down current at typ rose from 0.057 to 0.074 uA.
76. **A failed operating point passed the startup row.** At slow_cold, sample 9, the startup
   deck's operating point fell back to a transient that read -33 pA, so the check of the
   ramp's current against it (off by over 3%) divided by a negative number and never
   tripped. The ramp's own current (15.42 mA) was right. Fix: the deck prints 0 where the
   operating point draws under 1 mA, and the guesses of note 74 made the point converge.
77. **CI within its budget.** With the merged netlist (note 69), one duty deck (note 72),
   pulse at 3 ps (note 73) and headroom's transients of 3 ns instead of 10 ns (equal to ten
   digits), R4 took 101.7 core-minutes and 921 s on 8 cores, against 339 core-minutes. The
   project rows take 10 samples where a corner's margin is under 1 dB or 10% of the limit:
   OP1dB at slow_hot_lowres (+0.49 dBm without mismatch, +0.45 dBm at worst of 10), M1's
   headroom at the slow and fast groups (slow_hot 4.53% against 4.9%, fast_hot_low 4.19%
   against 4.6%), and M3's typical current against its cap (11.11 against 12 mA), which shares
   the locked rows' runs. Every row of the duty bench takes the gain-loss rows' samples,
   which costs no run of its own.
78. **Two smaller failures on the way.** ngspice's KLU solver would have run p1db at typ in a
   tenth of the time, but on the extracted core it stopped on a singular matrix at the
   enable cell's nets and printed no figure (scratch), so the benches keep the default
   solver. `make plots` had stopped because signoff names a run folder of an `--at` run after
   its parameter (typ_plateaus_14.0); the target now copies from that folder.

## The static enable gates and the wake on the drawn core

The slow timing left the core for the pins ref, pass and join, and what stays is static:
the pin cell (weak pulls, pd buffers, the three NAND gates), the stack drive beside M2 and
M3's kick beside M3. S3 is `signoff sim signoff/vanlume.toml duty --schematic --corner
typ,slow_hot,slow_cold,fast_cold --samples 0` on the final schematic, X1 the same on the
extraction and X2 the same with `--samples 10`. The trials named scratch edited copies of
one run folder's extracted netlist, one device's size at a time. R5 is `.ci/run` of this
design on a clean clone.

79. **The first static kick left the wake glitch at -19.8 dB at fast_cold (schematic).** The
   kick's driver, 24 fingers whose gate came through 6.4 kohm, opened at a rate that followed
   the corner. With 48 fingers through 3.2 kohm it read -22.2 dB at fast_cold and -22.5 dB at
   slow_cold, and the window's energy at typ rose from 141.8 to 146.6 pJ.
80. **After a refresh, every pulse came out 0.30 dB loud at fast_cold (schematic).** When the
   stack starts, d1 rises, and M1's gate charge lifts g1's floating net, vb1 with it, by
   4 to 7 mV. A refresh sets the hold with the stack stopped, so every later window runs M1
   that much high: hold -0.30 and powerdown -0.34 dB at fast_cold. Fix: Cm, 30 fF from vb1
   to an inverter of on, takes the same charge back as on rises. 40 fF on stack_n itself
   slowed stack_n's edge and brought the fast_cold glitch to -19.4 dB, so Cm has an inverter
   of its own; 40 fF gave +0.19 dB at slow_cold, 30 fF -0.08 to +0.13 dB at the four corners.
81. **A window of 4.0 ns lead and 1.0 ns lag was refused.** The output pulse runs 1.1 ns past
   its centre to 1e-3 of its peak, so a 1.0 ns lag cuts it, and a 4.0 ns lead with the 2.0 ns
   lag costs about 20 pJ at 10 MHz. The window stays 3.0 ns and 2.0 ns.
82. **On the drawn core the wake glitch read -19.2 dB at typ.** With the gates beside M2 and
   M3 the wake was on time (gain loss +0.001 dB at typ, X1), but the kick's start was too
   fast there. Its gate resistor set it: about 2.1, 3.2, 4.2 and 4.8 kohm gave -17.6, -19.2, -21.5
   and -23.0 dB at typ (scratch). Fix: 4.8 kohm.
83. **M2's boost held g2 through the pulse at slow_cold.** The boost's release device, 0.3/1 um,
   let boost_n rise only 2.7 ns after en, so XBST still held g2 at the pulse: +0.42 dB at
   slow_cold with the 4.8 kohm kick (scratch). An XBST of 8 fingers made it worse, +1.19 dB,
   since its larger gate was released later still. A 1/0.13 um release let go while C2 still
   charged, and s2 then lifted g2 over vdd through Cgs2: -0.23 to -0.39 dB, too loud. Fix:
   0.3/0.5 um, -0.12 to +0.01 dB at the four corners (scratch, with Cm added to the copy).
84. **The window's energy read 149.2 pJ at typ against 150.** M3 ran at full current for 1 ns
   after en fell and then decayed over 4 ns through its 1.26 kohm stop resistor. With 840 ohm
   it read 141.9 pJ and every glitch stayed within 0.05 dB; 630 ohm gave 138.5 pJ but brought
   the glitch at M3's stop to -20.1 dB at fast_cold, and stopping the stack with en instead of
   with k's middle gave 129.1 pJ and -13.1 dB at fast_cold (scratch). Fix: 840 ohm.
85. **The two layout branches did not meet.** The bias block's new script brought its ports out
   in another order (vb1 above pd_b, pd_i, pass_n and refs_n) and 5 um lower. The pin cell's
   pd_i and pass_n then crossed refs_n's Metal3 riser, and its vdd via stack sat on vb1's
   stub: LVS shorted vb1 to vdd. Fix: refs_n rises on Metal4, the via stack is split at the
   rail, and two stub vias got 0.3 um pads for M2.b and M3.b.
86. **The bias block's RC read high when drawn in four segments.** Each rppd segment carries its
   own end resistance in the extraction, so Ic fell and core_idle read 16.85 mA. Three segments,
   as before, gave 16.97 mA again.
87. **One typ sample stopped on a timestep too small.** The duty deck's pins were B sources with
   100 ps edges made of min and max, which give ngspice no breakpoints; with 5 ns steps in
   standby one run stepped into an edge (typ, sample 2, at 23.1 ns). Fix: PWL sources, which
   set a breakpoint at every corner; all 40 runs of X2 then finished.
88. **Kick layout: M3.b after Rkf grew to 1.5 um.** khg's Metal3 track passed 0.02 um from Rkf's
   taller end pads. Fix: the track rises with Rkf's width.
89. **The schematic and the extraction disagree on the wake glitch at fast_cold.** With the
   final sizes S3 reads -18.1 dB there, X1 -21.3 dB. The glitch at wake follows the kick's
   speed steeply (note 82), and the schematic has none of the kick's wire capacitance (kd 23 fF,
   khg 13 fF and kh_n 11 fF on the extraction); the difference was not traced further. The
   rows are the extraction's; the schematic's figure is listed in the README.
90. **The wake meets its rows, but M3's kick has not settled 1 ns before the pulse at the slow
   corners.** X1, against the always-on values: 1 ns before the pulse's centre k is 61 mV
   short at typ, 195 mV at slow_hot, 232 mV at slow_cold and 21 mV at fast_cold, and b3 24,
   81, 96 and 8 mV low. At the centre k is 4 to 28 mV short and b3 2 to 11 mV low. g2 sits 17
   to 49 mV over its always-on value half a nanosecond before the centre, lifted through Cgs2
   as s2 finishes charging. The two errors partly cancel, and the gain loss stays within
   -0.16 to +0.16 dB over the three windows, the four corners and 10 samples (R5). A faster
   kick costs wake glitch (note 82) and a longer lead costs energy (note 81).
91. **The energy rows read the standby power 20 ns after always-on, not after a window.** The
   duty stretch's standby reads 0.177 mA at typ (D1 of the datasheet), while after a window
   the supply averages 0.199 mA over the next 90 ns and settles near 0.204 mA. Integrated as a
   pulse train from D1's own record, a pulse costs 125.3, 144.0 and 365.1 pJ at 50, 10 and
   1 MHz, against the figures' 125.0, 142.0 and 332.9 pJ; R5's worst sample at 10 MHz,
   148.5 pJ, would read about 150.5 pJ so. The rows keep their definition. A kk inverter that
   trips at 0.72 V instead of 0.62 V stops the stack sooner and saved 3.3 pJ at typ (X1
   scratch), but with 10 samples it brought the wake glitch at fast_cold over -20 dB in two
   of them (-19.0 dB in sample 7, where this design reads -20.8 dB), and was dropped. The sequencer's in-the-loop deck, which
   runs real pulse trains, is where the energy per pulse is measured next.

# Vanlume design notes

Each design failure met while building the amplifier, with its cause and its fix. The runs
named are `signoff sim signoff/vanlume.toml BENCH --corner C` unless a note says otherwise;
"scratch" means a copy of the netlist with one value changed, run by hand and not kept.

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

## The bias (vanlume_bias)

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

# Vanlume

Vanlume is a 4.0-8.0 GHz ultra-wideband power amplifier IP in IHP SG13G2 for the
impulse-radio transmitter of a body-area-network chip. You feed it a Gaussian-modulated 6 GHz
pulse, and it delivers the same pulse at least 9 dB stronger into 50 ohm, from 1.08 to 1.32 V
and -40 to 105 C. It is a current-reused two-stage amplifier. Two common-source devices stack
on one current of about 4.2 mA (the upper one's source bypassed, the two coupled by a series
LC), a series-LC interstage follows, and a common-source output stage runs on about 11.2 mA.
A constant-gm bias with start-up feeds both RF mirrors from a sum of constant-gm and
threshold-referenced shares, so their currents hold over process and temperature. Every
block is hand-written SPICE on the kit's devices (sg13_lv MOS, cap_cmim, rppd, rsil). The
drawn core holds every device but the seven inductors, which are the project's lumped model
with a Q of 12 at 6 GHz, outside the core.

Five CMOS inputs make it duty cycled. With en, ref, pass and join high and pd low it is
always on, as every row of the specification is measured. Your transmitter raises en 3.0 ns
before each pulse's centre and drops it 2.0 ns after, so at 10 MHz a pulse costs 135 to
149 pJ at typ instead of 2.04 nJ. Between pulses the amplifier idles in standby on about
0.2 mA with its gate biases held on their capacitors, which your sequencer refreshes through
ref, pass and join, and between packets pd powers it down to under 1 uA at typ. Every input
has a weak pull to its inactive level, so an undriven core is powered down.

The core is drawn by a KLayout script from the kit's PCells, passes the kit's DRC and LVS,
and every row below runs on its extraction, with each device's fingers merged into one
instance. A real-number SystemVerilog model
(model/vanlume.sv) carries the band-pass gain, the compression and the supply current for
your chip's simulations. It is fitted at each corner to the extracted core, and its pulse peak
agrees with the transistors' within 0.15 dB at the four corners. The datasheet,
[doc/datasheet.md](doc/datasheet.md), is the user guide for integrating the amplifier.

## Block diagram

```
            vdd (bench: 1 nH + 0.1 ohm; core decoupling 4 pF with a damped 16 pF / 16 ohm leg)
             |                |        R2 (2 kohm, rppd) from vdd
            L4 ||Rd2         L6 ||Rd3  +-------------+
             |                |                      |
 rfin -C1-L1-g1  M1  d1 -L2- s2 ==C2+Rc2   g2 -------+
      inmatch    |    \--Cc-Rcc--L3-------/  M2  d2 -C3-L5- g3  M3  d3 -C4-L7- rfout
   R1 from vb1  vss     (series LC)   (source s2)  interstage  R3 from vb3
 bias (vanlume_bias): constant-gm core + start-up;
   constant-gm + threshold-referenced shares -> vb1 (M1's mirror),
   constant-gm + threshold-referenced - supply shares -> vb3 (M3's mirror);
   references switched off in standby, vb1 and vb3 held behind pass switches
 enable gates (ip/enable.spice), static CMOS and RC shapers:
   pin cell: weak pulls on en, pd, ref, pass, join; pd buffers; ref, pass, join -> drain
     switches, pass switches and SR3
   stack drive beside M2: on = en and not pd -> stack switch at R2 and g2, g2's boost, Cm on vb1
   kick beside M3: (en or join) and not pd -> k into b3 behind R3
```

M1 and M2 stack on one current, from vdd through L4, M2, s2, L2 and M1 to vss. M1 sets it (a
mirror of vb1 through R1). M2's gate is fed from vdd through R2, so s2 settles at vdd - Vgs2.

## Blocks, budget lines, benches

Figures are at typ on the extracted core (run R5 below) unless the column says otherwise.

| block | file | budget line (architecture) | bench | figure here |
|---|---|---|---|---|
| input match | ip/inmatch.spice | source to g1 +2.5 dB, S11 <= -8 dB | sp | +1.4 dB at 6 GHz; S11 -13.6 dB |
| current-reused stage | ip/reuse.spice | g1 to g2 +4 dB, g2 to d2 +6.5 dB, 5 mA | sp, headroom | +6.1 and +4.0 dB at 6 GHz; 4.15 mA in the stack |
| interstage | ip/interstage.spice | d2 to g3 -1 dB | sp | -5.1 dB at 6 GHz |
| output stage | ip/output.spice | g3 to d3 +6.5 dB, d3 to rfout -3.5 dB, 9-12 mA | sp, p1db | +8.1 and -0.4 dB; 11.11 mA in L6 |
| bias | ip/bias.spice | 0.6 mA | bias_dc, bias_startup, bias_temp (benches/bias/); startup | 1.40 mA; M1 3.91-4.46 mA and M3 11.49-12.31 mA from -40 to 105 C (bias_temp, schematic) |
| core | ip/core.spice, ip/core_lvs.spice (LVS schematic), layout/ | under 0.05 mm2 | signoff/vanlume_core.toml: drc, lvs, pex, idle | 498.3 x 150 um, 0.0747 mm2; 16.97 mA idle (C4) |
| enable gates and switches | ip/enable.spice; switches in ip/bias.spice, ip/reuse.spice, ip/output.spice | standby 0.3 mA, 150 pJ a pulse at 10 MHz | duty, pdlegs | see Duty-cycled operation |
| top, inductor | ip/vanlume.spice, ip/ind_q12.spice | | tests/test_ind_q12.py | Q 12.0 at 6 GHz |
| bench environment | benches/env.spice, benches/start.spice | | every deck | |
| sign-off netlist | layout/merge.py (`make layout`) | | tests/test_merge.py, `make merged_check` | 639 fingers into 116 devices |
| real-number model | model/vanlume.sv; model/fit.py, model/bench.py | | model, modelbench (command benches) | pulse peak within 0.15 dB of the transistors' (R5) |

The bias figures are `signoff sim signoff/vanlume.toml bias_dc bias_temp --corner typ` on
the schematic. The bias block draws 1.40 mA against the budget's 0.6 mA, because M1's and
M3's references are four separate instances each (design review R3.2). M1's current was
lowered from 5.1 to 4.2 mA at typ to pay for it, and the whole amplifier stays within the
budget's 21 mW at typ. The core misses the plan's area aim of 0.05 mm2 by 60%. Its MIM
capacitors alone take 0.033 mm2, most of it the 16 pF damping leg, the 8 pF bypass of s2 and
the two 6.1 pF decouplers of the gate feeds. The enable gates now sit beside the devices
they drive, and the core is 36.5 um narrower than with the enable cell at its far end.

## Results

Every multi-finger MOS in ip/ is written as one finger with m = N, because the kit's card
gives an instance with ng = N one finger's gate fringe in all, while the drawn fingers each
carry their own (design notes 67). The sign-off runs on Magic's extraction of the drawn core
with each device's fingers merged into one instance with m = N (`make layout`, design notes
69), which gives the same S-parameters as Magic's own netlist within 1e-6 from 0.1 to
20 GHz at two to three times the speed. These runs give the figures:

- R5: `.ci/run` on a clean clone of this design, the static enable gates drawn beside M2
  and M3 (2026-12-24), with `signoff run signoff/vanlume.toml`: every row on the merged
  extraction, each binding row at the four corners with 10 fixed-seed mismatch samples, the
  project rows as the configuration sets them.
- C4: `signoff run signoff/vanlume_core.toml` in the same run: DRC, LVS, pex, the core's
  idle row and fault F3.
- R4 and C3: the same runs of the earlier design, with the enable cell at the core's far end
  (2026-12-24). Figures that only they give say so.
- S1: `signoff sim signoff/vanlume.toml sp p1db pulse headroom --schematic --corner typ
  --samples 0`, and `startup pulse --schematic --corner typ` under 10 samples, on the
  schematic in finger form with no wire load at all.
- N1: `signoff sim signoff/vanlume.toml sp p1db headroom --samples 0` at all 13 corners on
  the merged extraction of the earlier design. Where R4 has the same nominal run, the figures
  agree to every digit.

The typ columns are the nominal runs at typ (no mismatch), or the span of the 10 samples
where only samples ran. Every figure comes from the transistors, except the two model rows,
which compare the model with them.

| row | limit | budget aim at typ | typ, schematic (S1) | typ, extracted (R5) | worst, extracted (R5) | where (R5) |
|---|---|---|---|---|---|---|
| s21: lowest S21, 4-8 GHz | >= 9 dB | >= 13.5 dB | 12.72 dB | 13.13 dB | 10.28 dB | slow_hot, sample 2 |
| flatness, 4-8 GHz | <= 3 dB | <= 2 dB | 1.00 dB | 0.95 dB | 1.63 dB | slow_cold, sample 4 |
| s11: highest, 4-8 GHz | <= -5 dB | <= -8 dB | -13.22 dB | -13.62 dB | -13.08 dB | slow_hot, sample 6 |
| s22: highest, 4-8 GHz | <= -6 dB | <= -9 dB | -10.16 dB | -9.26 dB | -7.68 dB | slow_hot, sample 2 |
| mu: lowest, 0.1-20 GHz | > 1 | | 1.0008 | 1.0008 | 1.0006 | fast_cold, sample 1 |
| mu_high (project): lowest, 1-20 GHz | >= 1.2 | >= 1.2 | 1.338 | 1.341 | 1.265 | fast_cold, sample 4 |
| op1db at 6 GHz | >= 0 dBm | >= +1 dBm | +2.44 dBm | +2.72 dBm | +0.53 dBm | slow_hot, sample 2 |
| pulse_gain_typ | >= 9 dB | 15 dB | 13.06 dB | 13.75 dB | | typ only |
| pulse_gain | >= 9 dB | | 12.80-13.24 dB (10 samples) | 13.19-14.47 dB (10 samples) | 11.11 dB | slow_hot, sample 2 |
| power, idle, typ | <= 35 mW | <= 21 mW | 20.46 mW | 20.35 mW | 21.28 mW | typ, sample 4 |
| startup, least current after the ramp | >= 4 mA | | 16.74-17.46 mA (10 samples) | 16.13-17.73 mA (10 samples) | 14.68 mA | slow_cold, sample 2 |
| m3_current (project) | >= 9.5 mA | | 11.17 mA | 11.11 mA | 10.09 mA | slow_cold, sample 2 |
| m3_current_typ (project) | <= 12 mA | | 11.17 mA | 10.62-11.57 mA (10 samples) | 11.57 mA | typ, sample 4 |
| s12 (stretch) | <= -40 dB | | -42.15 dB | -44.96 dB | -43.09 dB | fast_hot_low_highres |
| op1db_stretch (stretch) | >= +3 dBm | | +2.44 dBm | +2.72 dBm, missed | +0.47 dBm, missed at 10 of 13 corners | slow_hot_lowres |
| core_idle (project, C4) | 12-20 mA | | | 16.97 mA | 15.40-17.42 mA | slow_cold, fast_cold |
| model_agreement | <= 1 dB | | | 0.127 dB | 0.149 dB | fast_cold |
| model_table | 0 failures | | | 0 | | typ only |

Every binding row is met on the extraction at every corner and sample. Against the budget's
aims at typ, the extraction misses the S21 aim (13.13 against 13.5 dB), and OP1dB misses the
+1 dBm aim at slow_hot by 0.47 dB (the row is 0 dBm). mu's locked row is decided at 0.1 GHz,
where both ports are nearly lossless reactances and mu tends to 1/|S22|, so the project row
mu_high shows the margin from 1 GHz up. The S-parameter plot is doc/sparams.png (`make plots`,
the sp deck on the extraction at each corner, no mismatch, with R4's worst cases), and the
drawn core is doc/layout.png (`make picture`, this design).

The schematic in finger form now reads 0.42 dB under the extraction at the band's lowest S21
and 0.89 dB under it at 6 GHz (13.18 against 14.07 dB), though it carries no wire load. The
schematic's devices keep the kit's pre_layout estimate of their surroundings, where the
extraction's have pre_layout = 0 and the drawn junctions; the rest of the difference was not
traced. The ng = N form read 3.4 dB over the extraction.

### The real-number model

The command bench `model` runs sp, a stepped tone, the pulse and a supply ramp on the
extracted core at each corner, fits the model's parameters to them and runs the model on the
same pulse in Icarus. Its pulse peak is 0.127, 0.100, 0.125 and 0.149 dB above the
transistors' at typ, slow_hot, slow_cold and fast_cold (R5), against the specification's
1 dB. Every run's operating point is found directly: with the enable gates static the core
has one DC state, and benches/start.spice guesses only the bias's running state; no run of
R5 fell back to a transient operating point. The command bench `modelbench` fits the model
at typ and runs its own bench against tests/cases/model_reference.csv: no output is more
than 0.5 dB off (R5). Fault F2 (L3 entered ten times too small) makes it fail (R5). The
datasheet's model section gives every parameter, the spectra and the linearity record, from
the earlier
signed-off core without its enable cell, under the run names the datasheet gives.

### Duty-cycled operation

en, pd, ref, pass and join are CMOS inputs on the core's left edge and ports of
`vanlume_core` and `vanlume`. Every bench but duty and pdlegs drives en, ref, pass and join
from the supply and pd from vss through 1 kohm, so every row above runs always on. Each pin
has a weak pull to its inactive level inside the core (pd up, the others down).

| state | pd | en | ref, pass, join | what runs |
|---|---|---|---|---|
| power-down | 1 | x | x | nothing |
| standby | 0 | 0 | 0 | the bias core and start-up; references off; vb1 and vb3 held |
| refresh or init | 0 | 0 | ref, then pass, then join inside pass | the references; while join is high, the whole amplifier |
| active | 0 | 1 | 0 | everything, as always on |

The enable gates are static CMOS and RC shapers with one DC state, so every bench finds its
operating point directly; benches/start.spice guesses only the bias's running state. One
deck, benches/duty.spice, runs the circuit duty cycled and then always on, in the same run
and mismatch draw, and meas.duty compares the pulses. Its duty-cycled transient drives the
five pins in the sequencer's order with 100 ps edges through 1 kohm. It leaves always-on
(join, pass, ref, then en), makes a window after 20 ns of standby (duty), one after 1 us of
standby with a refresh in it (hold: ref 300 ns, pass 160 ns, join 120 ns, ending 400 ns
before en rises), and one 2 us after 1.1 us of power-down with the init in those 2 us
(powerdown: ref 1.7 us, pass 1.4 us, join 1.2 us). meas.duty refuses a record whose pins
break the order of the architecture's pin table. standby_ma is read over the last 10 ns of
the hold stretch's standby. S3 is `signoff sim signoff/vanlume.toml duty --schematic
--samples 0` at the four corners on this design's schematic, and X1 the same on its
extraction.

| row (project) | limit | typ, schematic (S3) | worst, schematic (S3) | typ, extracted (R5, 10 samples) | worst, extracted (R5) |
|---|---|---|---|---|---|
| duty_gain_loss | within 0.5 dB | -0.121 dB | -0.256 dB, slow_hot | -0.143 to -0.098 dB | -0.158 dB, slow_hot, sample 5 |
| hold_gain_loss | within 0.5 dB | -0.096 dB | -0.218 dB, slow_hot | -0.071 to -0.022 dB | +0.162 dB, slow_cold, sample 7 |
| powerdown_gain_loss | within 0.5 dB | -0.128 dB | -0.232 dB, slow_hot | -0.125 to -0.080 dB | +0.145 dB, slow_cold, sample 7 |
| standby_current | at most 0.3 mA | 0.208 mA | 0.255 mA, slow_hot | 0.203-0.212 mA | 0.266 mA, slow_hot, sample 4 |
| wake_glitch | at most -20 dB | -24.4 dB | -18.1 dB, fast_cold, missed | -23.6 to -22.3 dB | -20.57 dB, fast_cold, sample 3 |
| powerdown_current_typ | at most 2 uA | 0.084 uA | | 0.084-0.085 uA | |
| powerdown_current | at most 100 uA | 0.084 uA | 0.248 uA, slow_hot | 0.084-0.085 uA | 0.252 uA, slow_hot, sample 2 |
| energy_10mhz | at most 150 pJ | 141.2 pJ | | 135.1-148.5 pJ | 148.5 pJ, sample 4 |

Every duty-cycled row is met on the extraction at the four corners and 10 samples. The
glitch at fast_cold and the energy at typ have the thinnest margins (0.57 dB and 1.5 pJ).
The energy row takes its standby power 20 ns after always-on, where the current is 0.02 mA
below what follows a window; integrated as a pulse train, one typ run reads 144.0 instead of
142.0 pJ at 10 MHz, and R5's worst sample would read about 150.5 pJ (design notes 91).
On the schematic in finger form the wake glitch misses at fast_cold (-18.1 dB), where the
extraction reads -21.3 dB (X1). The glitch follows the kick's speed steeply, and
the schematic has no wire capacitance on the kick's nets (design notes 89). The window stays
3.0 ns before the pulse's centre and 2.0 ns after it (design notes 81). The drawn core passes
DRC, LVS, pex, its idle row and fault F3 (C4).

### Crossings

The crossings of the specification's ranges are project corners in signoff/vanlume.toml,
where the project rows and the stretch rows run. In R5 they run without mismatch, except
where a row's margin is under 1 dB or 10% of its limit: OP1dB at slow_hot_lowres,
fast_hot_low and fast_hot_low_highres, and M1's headroom at every crossing but the three at
1.32 V. `make crossings` runs the whole grid under 10 samples.

| crossing | process, vdd, temp, passives | stack, M3 (mA, N1) | S21 min (dB) | flatness (dB) | S22 (dB) | OP1dB (dBm) | headroom drop (%, limit) |
|---|---|---|---|---|---|---|---|
| slow_hot_lowres | ss, 1.08 V, 105 C, bcs | 4.94, 13.04 | 10.90 | 0.72 | -10.66 | +0.38 worst of 10 | 5.57 worst of 10 (5.6) |
| slow_cold_lowres | ss, 1.08 V, -40 C, bcs | 4.25, 12.59 | 13.40 | 0.85 | -11.00 | +1.67 | 4.80 worst of 10 (5.2) |
| fast_hot_low | ff, 1.08 V, 105 C, bcs | 4.77, 12.00 | 11.36 | 0.67 | -11.12 | +0.49 worst of 10 | 4.24 worst of 10 (4.6) |
| fast_hot_low_highres | ff, 1.08 V, 105 C, wcs | 3.61, 8.72 | 10.16 | 1.06 | -7.86 | +0.34 worst of 10 | 4.06 worst of 10 (4.6) |
| fast_cold_highres | ff, 1.32 V, -40 C, wcs | 3.61, 8.46 | 13.35 | 1.23 | -7.54 | +3.07 | 2.84 (3.6) |
| sf_cold_low | sf, 1.08 V, -40 C | 3.73, 11.42 | 13.29 | 1.16 | -9.52 | +2.05 | 4.28 worst of 10 (4.9) |
| sf_hot_high | sf, 1.32 V, 105 C | 5.11, 12.95 | 13.04 | 0.87 | -9.12 | +3.07 | 2.98 (3.6) |
| fs_cold_low | fs, 1.08 V, -40 C | 3.48, 9.85 | 12.53 | 1.02 | -9.30 | +1.86 | 4.07 worst of 10 (4.6) |
| fs_hot_high | fs, 1.32 V, 105 C | 4.84, 11.17 | 12.58 | 0.76 | -9.00 | +2.45 | 2.99 (3.6) |

Figures are R5's nominal runs on the extraction, except those marked worst of 10 (R5's
samples) and the stack and M3 currents (N1, on the earlier design: the current in L2 and in
L6). `make crossings` last ran on the signed-off core before the enable cell was drawn, at
p1db's earlier 2 ps step (S21 at least 10.06 dB, flatness at most 1.34 dB and OP1dB at least
+0.58 dBm over 90 runs); it was not rerun on this design.

M1's headroom is read from core ports: the drop of the stack current (the current in L2) when
the supply falls by 50 mV. The bias itself moves 1.3-2.7% per 50 mV, so each group of corners
has the limit at which M1 keeps 50 mV of Vds - Vdsat there, found on the schematic by starving
the stack through a resistor in L2's path. The references' drain switch XSW1 is 320 um, about
10 mV at its current (design notes 75). With an ideal switch slow_hot_lowres would still read
about 5.35%, so the rest of the drop is the bias's own supply sensitivity.

### Stage table (design review DR3)

Node-to-node voltage ratios printed by the sp deck at typ on the extraction (R5), against the
budget at 6 GHz. Their sum is the ac S21; the last row is the .sp analysis' S21 at the same
frequencies.

| step | budget at 6 GHz | 4 GHz | 6 GHz | 8 GHz |
|---|---|---|---|---|
| source (available) to g1 | +2.5 | +0.75 | +1.40 | +1.22 |
| g1 to g2 | +4 | +13.45 | +6.07 | +6.13 |
| g2 to d2 | +6.5 | -1.47 | +3.96 | +0.31 |
| d2 to g3 | -1 | -6.74 | -5.09 | -2.35 |
| g3 to d3 | +6.5 | +8.32 | +8.10 | +8.55 |
| d3 to rfout | -3.5 | -0.59 | -0.40 | -0.74 |
| sum | 15 | 13.71 | 14.04 | 13.12 |

The sum is the ac run's S21 at the same frequencies to the printed digit. The tuned design
departs from the budget's split. The Cc-L3 series resonance steps M2's gate voltage up (g1 to
g2), the interstage loses 2-7 dB into Cgs3 and R3, and the output is a shunt-L, series-C
high-pass to 50 ohm, so d3 to rfout is near 0 dB. g3 swings 0.19 V at OP1dB at typ (R5's
p1db; the budget asks under 0.25 V).

### Measured allowances (design review DR4)

The budget's allowances were estimates. Measured on S21's band minimum:

| allowance | budget | measured | from |
|---|---|---|---|
| extraction and leads, typ | -1 dB | +0.42 dB (+0.89 dB at 6 GHz) | S1 12.72 dB against R4 13.14 dB; 13.18 against 14.07 dB at 6 GHz |
| the wiring's capacitance alone, typ | | -2.0 dB at 6 GHz | the extraction without its wiring capacitors read 15.98 dB at 6 GHz against 14.01 dB (scratch, design notes 67) |
| corners, nominal | -1 dB | -2.5 dB at slow_hot, +1.3 dB at fast_cold | R4: 10.69 and 14.44 dB against 13.14 dB |
| worst of 10 samples | -0.7 dB | -0.25 dB (slow_hot), -0.38 dB (typ) | R4: 10.44 against 10.69 dB; 12.76 against 13.14 dB |
| left at the worst corner | 10.8 dB | 10.44 dB | R4 |

The 3.4 dB that this table once booked to extraction and leads was the card's grouping of the
gate fringe, not the wires: the schematic then wrote each device with ng = N (design notes 67).
Written finger by finger, the schematic reads a little under the extraction, and the wiring
capacitance costs about 2 dB at 6 GHz of what the schematic would give without it.

### Start-up ramps (design review DR8)

`make ramps` runs the startup deck on the extraction at the four corners with vdd present at
t = 0 from the zero state, and with 10 ns and 1 ms ramps. On the earlier signed-off core every
run landed on the operating point (17.03, 16.48, 15.77 and 17.45 mA at typ, slow_hot,
slow_cold and fast_cold, within 5e-7 of the operating point's current). It was not rerun on
this design. With the start-up device's gate tied to its source (fault F1), R5's startup row
fails on the patched copy. The startup deck prints 0 where the operating point itself draws
under 1 mA, so that a failed operating point cannot pass (design notes 76).

### Bench times (design review DR9)

R5 ran on an 8-core AMD EPYC machine (`nproc` 8, "AMD EPYC" as /proc/cpuinfo names it),
eight runs at a time, one ngspice thread each. Each run's time is taken from its run folder
(the start of its command log to its last file), times its number of runs:

| bench | one run (median) | runs | core-minutes |
|---|---|---|---|
| sp | 2.8 s | 53 | 2.5 |
| p1db | 14.8 s | 83 | 20.8 |
| pulse | 8.0 s | 41 | 5.5 |
| startup | 2.7 s | 40 | 1.9 |
| startup under F1 | 2.6 s | 40 | 1.8 |
| headroom | 2.2 s | 85 | 3.3 |
| duty | 25.1 s | 40 | 16.9 |
| model | 42.8 s | 4 | 2.8 |
| modelbench | 42.3 s | 1 | 0.7 |
| modelbench under F2 | 46.5 s | 1 | 0.8 |
| idle (vanlume_core.toml) | 1.3 s | 4 | 0.1 |
| simulations in all | | 392 | 57.1 |
| the whole of `.ci/run` | | | 61.0 |

The whole of `.ci/run`, as `times` prints it at its end, took 60.4 minutes of user time and
0.7 of system time, within the 100 core-minutes that CI may spend: besides the simulations,
pytest, the layout, its extraction, DRC, LVS and the fault copies. Its wall time was 599 s on
8 cores. On a machine of 2 cores the same work takes about 31 minutes, or up to twice that on
a machine half as fast, within CI's 120 minutes.

Against R4's 101.7 core-minutes, the extracted benches other than duty run about twice as
fast (p1db 14.8 s a run against 30.1 s). The enable cell that the design review found to
slow every extracted bench is gone, and the merged netlist holds 116 devices instead of 170.
The duty deck now takes the most time after p1db, since it runs 4.16 us of transient at
every corner and sample (design notes 72 and 77).

## Set-up and use

Tools the project needs and does not install: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk), KLayout, Magic and netgen, and `signoff`, the project's
sign-off command. Only the last line of a `signoff run`, SIGNOFF PASS, is signed off. While
rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. The model runs in Icarus Verilog
(`iverilog -g2012`, versions 12 and 13 both here), which .ci/run installs from the
distribution where it is missing.

On a fresh machine, from the project's root:

    make setup sim     # builds .venv; draws, extracts and merges the core; runs sp and pulse at typ and prints their table
    make setup test    # builds .venv; draws, extracts and merges the core; runs pytest, signoff run on every configuration in signoff/, and prints signoff/pending

`make setup` puts numpy, scikit-rf, matplotlib and pytest in a virtual environment in the
project (.venv), because the system's python3 may be externally managed. Every Python call
of the Makefile and every post command in signoff/ runs from it.

Recorded runs, each writing its output to build/records/:

| target | what it runs |
|---|---|
| `make layout` | layout/core.py in KLayout (build/gds/vanlume_core.gds), its extraction and the merged sign-off netlist (build/merged/vanlume_core.spice) |
| `make cells` | the bias cell alone: build/gds/vanlume_bias.gds |
| `make op` | the operating point with Vds - Vdsat and gm per device, every corner and crossing, on the schematic |
| `make ramps` | start-up with vdd present at t = 0, and from 10 ns and 1 ms ramps, at the four corners |
| `make crossings` | sp, p1db and headroom at every crossing under 10 samples (benches/grid.toml) |
| `make merged_check` | sp and p1db at typ and slow_hot on the merged netlist and on Magic's own, and their largest difference in S |
| `make p1db_long` | p1db at slow_hot with plateaus one and four times as long |
| `make dr2` | sp at typ with the down-bond at 0.2 nH and near zero |
| `make model_typ` | the model command bench at typ: build/model/fit.svh |
| `make model_reference` | tests/cases/model_reference.csv from the transistors at typ |
| `make spectra` | pulse trains at 1, 10, 50 and 200 MHz on the model: doc/spectrum.png |
| `make linearity` | the model's gain and phase against input power at 4, 6 and 8 GHz |
| `make pdlegs` | each leg's supply current in power-down at the four corners and fast_hot_low, on the schematic |
| `make p1db_plateaus` | p1db with 7 and with 14 plateaus at every corner and sample of its rows |
| `make plots` | sp and p1db (all 14 plateaus) at the four corners and pulse at typ: doc/sparams.png, doc/pulse.png, doc/compression.png, then `make duty_plot` and `make picture` |
| `make duty_plot` | the duty bench at typ: doc/duty.png |
| `make picture` | doc/layout.png |

While designing, run one bench at one corner: `signoff sim signoff/vanlume.toml BENCH --corner
typ`, and `make layout` after a layout change. `signoff sim -D merged= ...` runs Magic's own
netlist, one device a finger, in place of the merged one.

## Files

- `ip/`: one block a file, the core, its LVS schematic, the top level and the inductor model.
- `layout/`: core.py (the core's top cell, the RF blocks and their wiring), gates.py (the
  enable gates: the pin cell under Cdamp1, the stack drive over R2's switches and M3's kick
  beside Ck, each gate drawn by its own function with sizes from ip/enable.spice), bias.py
  (the bias block, whose rows, matching, lanes and trunks are written out in the script, with
  sizes from its netlist), netlist.py (the netlist reader), parts.py (PCell placement, via
  stacks, wires, pins), merge.py (the sign-off netlist: Magic's extraction with each device's
  fingers as one instance with m = N).
- `benches/`: env.spice (the bench environment), start.spice (the operating point's start)
  and one deck a bench (sp, p1db, pulse, startup, headroom, op, idle, duty, pdlegs, and the
  recorded ground_lead, kick and coupling); `benches/bias/` the bias block's own decks;
  benches/grid.toml, the crossing grid's rows.
- `model/`: the real-number model (vanlume.sv), its self-checking bench (vanlume_tb.sv),
  the pulse-train and linearity benches (train_tb.sv, sweep_tb.sv) and the parts they share
  (bench.svh: the instance, the pulse and the tone measurement), the stepped-tone deck
  (tone.spice), the fit (fit.py), the command benches `model` and `modelbench` (bench.py),
  the reference table's generator (reference.py) and the records' summaries (spectrum.py,
  linearity.py).
- `meas/`: the measurement code; `tests/`: its tests, the model's, the inductor model's and
  the merge step's;
  `tests/cases/` inputs written here and the model's reference table; `tests/faults/` the
  planted faults F1, F2 and F3.
- `signoff/`: the two locked limits files (copies), vanlume.toml, vanlume_core.toml, pending.
- `doc/datasheet.md` (the user guide and every figure), `doc/design-notes.md` (each design
  failure, its cause and fix), `doc/design_review.rst` (the review findings and the runs that
  cover them), and the plots: sparams.png, pulse.png and compression.png (generated by
  doc/plot_datasheet.py), duty.png (the same), layout.png (doc/plot_layout.py) and
  spectrum.png (model/spectrum.py).

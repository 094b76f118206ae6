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

Two CMOS inputs make it duty cycled. With en high and pd low it is always on, as every row
of the specification is measured. Your transmitter raises en 3.0 ns before each pulse's
centre and drops it 2.0 ns after, so at 10 MHz a pulse costs about 140 pJ instead of
2.04 nJ. Between pulses the amplifier idles in standby on about 0.2 mA with its gate biases
held on their capacitors, and between packets pd powers it down to under 1 uA.

The core is drawn by a KLayout script from the kit's PCells, passes the kit's DRC and LVS,
and every row below runs on its extraction. A real-number SystemVerilog model
(model/vanlume.sv) carries the band-pass gain, the compression and the supply current for
your chip's simulations. It is fitted at each corner to the extracted core, and its pulse peak
agrees with the transistors' within 0.16 dB at the four corners. The datasheet,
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
 enable (vanlume_enable): en, pd -> stack switch at R2 and g2, M3's kick (k into b3 behind R3),
   reference and pass switches, init and periodic refresh timers, power-down switches
```

M1 and M2 stack on one current, from vdd through L4, M2, s2, L2 and M1 to vss. M1 sets it (a
mirror of vb1 through R1). M2's gate is fed from vdd through R2, so s2 settles at vdd - Vgs2.

## Blocks, budget lines, benches

Figures are at typ on the extracted core (run R1 below) unless the column says otherwise.

| block | file | budget line (architecture) | bench | figure here |
|---|---|---|---|---|
| input match | ip/inmatch.spice | source to g1 +2.5 dB, S11 <= -8 dB | sp | +1.3 dB at 6 GHz; S11 -13.3 dB |
| current-reused stage | ip/reuse.spice | g1 to g2 +4 dB, g2 to d2 +6.5 dB, 5 mA | sp, op, headroom | +6.3 and +4.0 dB at 6 GHz; 4.18 mA (op, schematic) |
| interstage | ip/interstage.spice | d2 to g3 -1 dB | sp | -5.1 dB at 6 GHz |
| output stage | ip/output.spice | g3 to d3 +6.5 dB, d3 to rfout -3.5 dB, 9-12 mA | sp, p1db | +8.1 and -0.4 dB; 11.17 mA |
| bias | ip/bias.spice | 0.6 mA | bias_dc, bias_startup, bias_temp (benches/bias/); startup | 1.41 mA; M1 3.91-4.46 mA and M3 11.59-12.35 mA from -40 to 105 C (bias_temp, schematic) |
| core | ip/core.spice, ip/core_lvs.spice (LVS schematic), layout/ | under 0.05 mm2 | signoff/vanlume_core.toml: drc, lvs, idle | 431.5 x 150 um, 0.0647 mm2 (C1); 17.04 mA idle |
| enable logic and switches | ip/enable.spice; switches in ip/bias.spice, ip/reuse.spice, ip/output.spice | standby 0.3 mA, 150 pJ a pulse at 10 MHz | duty, hold, powerdown, pdlegs | see Duty-cycled operation |
| top, inductor | ip/vanlume.spice, ip/ind_q12.spice | | tests/test_ind_q12.py | Q 12.0 at 6 GHz |
| bench environment | benches/env.spice | | every deck | |
| real-number model | model/vanlume.sv; model/fit.py, model/bench.py | | model, modelbench (command benches) | pulse peak within 0.16 dB of the transistors' (R2) |

The bias block draws 1.41 mA against the budget's 0.6 mA, because M1's and M3's references
are four separate instances each (design review R3.2). M1's current was lowered from 5.1 to
4.2 mA at typ to pay for it, and the whole amplifier stays within the budget's 21 mW at typ.
The core misses the plan's area aim of 0.05 mm2 by 29%. Its MIM capacitors alone take
0.033 mm2, most of it the 16 pF damping leg, the 8 pF bypass of s2 and the two 6.1 pF
decouplers of the gate feeds.

## Results

Four runs give the figures:

- R1: `signoff run signoff/vanlume.toml` of this design (2026-12-23), every row on the
  extracted core, each binding row at the four corners with 10 fixed-seed mismatch samples.
- C1: `signoff run signoff/vanlume_core.toml` of the same design: DRC, LVS, the core's idle
  row and fault F3.
- S1: `signoff sim signoff/vanlume.toml sp p1db pulse startup headroom --schematic`, the same
  rows on the schematic of the core with no wire load at all (the wire estimates went with
  the layout).
- R2: `signoff run signoff/vanlume.toml` in `.ci/run` on a clean clone, after the model came
  in and p1db's largest time step went from 2 to 4 ps. It gives the two model rows and
  repeats R1's other rows on the same circuit.

The typ columns are the nominal runs at typ (no mismatch). Every figure comes from the
transistors, except the two model rows, which compare the model with them.

| row | limit | budget aim at typ | typ, schematic (S1) | typ, extracted (R1) | worst, extracted (R1) | where (R1) |
|---|---|---|---|---|---|---|
| s21: lowest S21, 4-8 GHz | >= 9 dB | >= 13.5 dB | 16.73 dB | 13.31 dB | 10.72 dB | slow_hot, sample 8 |
| flatness, 4-8 GHz | <= 3 dB | <= 2 dB | 1.48 dB | 1.02 dB | 1.71 dB | slow_cold, sample 6 |
| s11: highest, 4-8 GHz | <= -5 dB | <= -8 dB | -10.89 dB | -13.32 dB | -12.79 dB | fast_cold, sample 6 |
| s22: highest, 4-8 GHz | <= -6 dB | <= -9 dB | -7.98 dB | -9.16 dB | -7.61 dB | slow_hot, sample 8 |
| mu: lowest, 0.1-20 GHz | > 1 | | 1.0008 | 1.0008 | 1.0006 | fast_cold, sample 1 |
| mu_high (project): lowest, 1-20 GHz | >= 1.2 | >= 1.2 | 1.361 | 1.357 | 1.283 | fast_cold, sample 3 |
| op1db at 6 GHz | >= 0 dBm | >= +1 dBm | +3.66 dBm | +2.83 dBm (R2) | +0.90 dBm (R2) | slow_hot, sample 8 |
| pulse_gain_typ | >= 9 dB | 15 dB | 16.83 dB | 14.00 dB | | typ only |
| pulse_gain | >= 9 dB | | 16.83 dB | 14.00 dB | 11.69 dB | slow_hot, sample 8 |
| power, idle, typ | <= 35 mW | <= 21 mW | 20.55 mW | 20.44 mW | 21.11 mW | typ, sample 3 |
| startup, least current after the ramp | >= 4 mA | | 16.35-17.52 mA (10 samples) | 16.51-17.59 mA (10 samples) | 15.30 mA | slow_cold, sample 8 |
| m3_current (project) | >= 9.5 mA | | 11.22 mA | 11.17 mA | 10.51 mA | slow_cold, sample 8 |
| m3_current_typ (project) | <= 12 mA | | 11.22 mA | 11.17 mA | | typ only |
| s12 (stretch) | <= -40 dB | | -47.57 dB | -44.83 dB | -42.92 dB | fast_hot_low_highres |
| op1db_stretch (stretch) | >= +3 dBm | | +3.66 dBm | +2.83 dBm (R2) | +0.64 dBm (R2), missed | fast_hot_low_highres |
| core_idle (project, C1) | 12-20 mA | | | 17.04 mA | 15.78-17.46 mA | slow_cold, fast_cold |
| model_agreement | <= 1 dB | | | 0.131 dB (R2) | 0.155 dB (R2) | fast_cold |
| model_table | 0 failures | | | 0 (R2) | | typ only |

Every binding row is met on the extraction at every corner and sample. Against the budget's
aims at typ, the extraction misses the S21 aim (13.31 against 13.5 dB), and at the worst
sample OP1dB misses the +1 dBm aim by 0.10 dB (R2; the row is 0 dBm). The power over the 10 typ
samples spans 19.81-21.11 mW around 20.44 mW nominal. mu's locked row is decided at 0.1 GHz,
where both ports are nearly lossless reactances and mu tends to 1/|S22|, so the project row
mu_high shows the margin from 1 GHz up. The S-parameter plot is doc/sparams.png (`make plots`,
the sp deck on the extraction at each corner, no mismatch), and the drawn core is
doc/layout.png (`make picture`).

### The real-number model

The command bench `model` runs sp, a stepped tone, the pulse and a supply ramp on the
extracted core at each corner, fits the model's parameters to them and runs the model on the
same pulse in Icarus. Its pulse peak is 0.131, 0.098, 0.123 and 0.155 dB above the
transistors' at typ, slow_hot, slow_cold and fast_cold (R2), against the specification's
1 dB. The command bench `modelbench` fits the model at typ and runs its own bench against
tests/cases/model_reference.csv: no output is more than 0.5 dB off, the largest being the
pulse peak at +0.131 dB (R2). Fault F2 (L3 entered ten times too small) makes 6 of its 8
outputs miss. The datasheet's model section gives every parameter, the spectra and the
linearity record.

### Duty-cycled operation

en and pd are CMOS inputs on the core's left edge and ports of `vanlume_core` and `vanlume`.
Every bench drives en from the supply and pd from vss through 1 kohm, so every row above runs
always on.

| state | pd | en | what runs | leaving it |
|---|---|---|---|---|
| power-down | 1 | x | nothing | standby 2 us after pd falls, the holds charged again |
| standby | 0 | 0 | the bias core and start-up; references off; vb1 and vb3 held | active when en rises 3.0 ns before the pulse's centre |
| active | 0 | 1 | everything, as always on | standby after en falls |

Three benches (benches/duty.spice, hold.spice and powerdown.spice, sharing window.spice)
run the circuit duty cycled and then always on, in the same run and mismatch draw, and
meas.duty compares the two pulses. S2 is `signoff sim signoff/vanlume.toml duty hold
powerdown --schematic --samples 0` at the four corners (the duty bench also at the nine crossings);
S3 is the same benches on the extraction of the drawn core, nominal.

| row (project) | limit | typ, schematic (S2) | worst, schematic (S2) | typ, extracted (S3) | worst, extracted (S3) |
|---|---|---|---|---|---|
| duty_gain_loss | within 0.5 dB | +0.005 dB | +0.277 dB, slow_hot | +0.771 dB, missed | +0.891 dB, fast_cold, missed |
| hold_gain_loss | within 0.5 dB | +0.005 dB | +0.277 dB, slow_hot | +0.774 dB, missed | +0.895 dB, fast_cold, missed |
| powerdown_gain_loss | within 0.5 dB | +0.008 dB | +0.283 dB, slow_hot | +0.775 dB, missed | +0.893 dB, fast_cold, missed |
| standby_current | at most 0.3 mA | 0.173 mA | 0.225 mA, slow_hot | 0.173 mA | 0.390 mA, slow_hot, missed |
| wake_glitch | at most -20 dB | -24.2 dB | -21.2 dB, fast_hot_low crossing | -19.0 dB, missed | -19.0 dB, fast_cold, missed |
| powerdown_current_typ | at most 2 uA | 0.056 uA | | 0.057 uA | |
| powerdown_current | at most 100 uA | 0.056 uA | 0.219 uA, slow_hot | 0.057 uA | 0.220 uA, slow_hot |
| energy_10mhz | at most 150 pJ | 140.0 pJ | | 144.4 pJ | |

On the schematic every row is met at the four corners. On the extraction the wake is late
and the gain-loss, glitch and duty standby rows are missed; they stand in signoff/pending
with the three attempts of the design notes ("On the drawn core"). The drawn core with
its enable cell passes DRC, LVS, its idle row (15.33 to 17.37 mA, en high) and fault F3
(C2, `signoff run signoff/vanlume_core.toml`). The whole sign-off of this design on the
extraction (R3, `.ci/run` on a clean clone, 39 min 46 s) meets every locked row of the
amplifier but ends SIGNOFF FAIL: besides the pending rows, M1's headroom rows are missed at
the low-R crossings and slow_hot, and the model's sp run found no operating point at
slow_cold (design notes 66). This design has not landed.

### Crossings

The crossings of the specification's ranges are project corners in signoff/vanlume.toml,
where the project rows and the stretch rows run. In R1 they run without mismatch, except
OP1dB at ff, 1.08 V, 105 C and M1's headroom at the two low-R crossings, which have under
1 dB or under 10 mV of margin. `make crossings` runs the whole grid under 10 samples.

| crossing | process, vdd, temp, passives | M1, M3 (mA, op, schematic) | S21 min (dB) | flatness (dB) | S22 (dB) | OP1dB (dBm) | headroom drop (%, limit) |
|---|---|---|---|---|---|---|---|
| slow_hot_lowres | ss, 1.08 V, 105 C, bcs | 4.97, 14.94 | 11.27 | 0.85 | -10.86 | +0.91 | 5.53 worst of 10 (5.6) |
| slow_cold_lowres | ss, 1.08 V, -40 C, bcs | 4.30, 14.16 | 13.74 | 0.95 | -11.10 | +2.09 | 4.75 worst of 10 (5.2) |
| fast_hot_low | ff, 1.08 V, 105 C, bcs | 4.79, 12.44 | 11.54 | 0.68 | -11.01 | +0.79 | 4.18 (4.6) |
| fast_hot_low_highres | ff, 1.08 V, 105 C, wcs | 3.62, 8.95 | 10.35 | 1.11 | -7.81 | +0.64 | 3.99 (4.6) |
| fast_cold_highres | ff, 1.32 V, -40 C, wcs | 3.64, 8.74 | 13.54 | 1.27 | -7.45 | +3.16 | 2.84 (3.6) |
| sf_cold_low | sf, 1.08 V, -40 C | 3.77, 12.06 | 13.51 | 1.23 | -9.46 | +2.25 | 4.24 (4.9) |
| sf_hot_high | sf, 1.32 V, 105 C | 5.13, 13.34 | 13.21 | 0.93 | -9.00 | +3.18 | 2.98 (3.6) |
| fs_cold_low | fs, 1.08 V, -40 C | 3.52, 10.38 | 12.75 | 1.09 | -9.26 | +2.07 | 4.00 (4.6) |
| fs_hot_high | fs, 1.32 V, 105 C | 4.86, 11.48 | 12.75 | 0.83 | -8.91 | +2.54 | 2.98 (3.6) |

Figures are R1's nominal runs on the extraction, except OP1dB (R2), the M1 and M3 currents
(`make op`, on the schematic) and the two headroom figures marked worst of 10. R1 and R2 give
the same figures to the last digit but OP1dB. Under 10 samples in R2, OP1dB is at least
+0.55 dBm at fast_hot_low_highres (sample 8; +0.58 dBm in R1).
`make crossings` (benches/grid.toml, all nine crossings under 10 samples, on the extraction,
run at p1db's earlier 2 ps step)
met every crossing row on all 90 runs: S21 at least 10.06 dB, flatness at most 1.34 dB and
OP1dB at least +0.58 dBm, each worst at fast_hot_low_highres (S21 and OP1dB, sample 8) or
fast_cold_highres (flatness, sample 3).

M1's headroom is read from core ports: the drop of the stack current (the current in L2) when
the supply falls by 50 mV. The bias itself moves 1.3-2.7% per 50 mV, so each group of corners
has the limit at which M1 keeps 50 mV of Vds - Vdsat there, found on the schematic by starving
the stack through a resistor in L2's path. `make op` gives Vds - Vdsat per device on the
schematic: M1 keeps 90 mV at slow_hot_lowres, its least, and 139 mV at slow_cold.

### Stage table (design review DR3)

Node-to-node voltage ratios printed by the sp deck at typ on the extraction (R1), against the
budget at 6 GHz. Their sum is the ac S21; the last row is the .sp analysis' S21 at the same
frequencies.

| step | budget at 6 GHz | 4 GHz | 6 GHz | 8 GHz |
|---|---|---|---|---|
| source (available) to g1 | +2.5 | +0.76 | +1.34 | +1.14 |
| g1 to g2 | +4 | +13.72 | +6.28 | +6.30 |
| g2 to d2 | +6.5 | -1.52 | +4.04 | +0.39 |
| d2 to g3 | -1 | -6.71 | -5.06 | -2.33 |
| g3 to d3 | +6.5 | +8.24 | +8.06 | +8.51 |
| d3 to rfout | -3.5 | -0.57 | -0.37 | -0.71 |
| sum | 15 | 13.93 | 14.28 | 13.30 |
| S21 from .sp | | 14.06 | 14.32 | 13.31 |

The sum, as the deck prints it, agrees with the .sp analysis within 0.13 dB. The tuned design departs from the
budget's split. The Cc-L3 series resonance steps M2's gate voltage up (g1 to g2), the
interstage loses 2-7 dB into Cgs3 and R3, and the output is a shunt-L, series-C high-pass to
50 ohm, so d3 to rfout is near 0 dB. g3 swings 0.19 V at OP1dB at typ (the budget asks under
0.25 V).

### Measured allowances (design review DR4)

The budget's allowances were estimates. Measured on S21's band minimum:

| allowance | budget | measured | from |
|---|---|---|---|
| extraction and leads, typ | -1 dB | -3.4 dB | S1 16.73 dB against R1 13.31 dB (S1 has no wire load at all) |
| corners, nominal | -1 dB | -2.4 dB at slow_hot, +1.3 dB at fast_cold | R1: 10.92 and 14.60 dB against 13.31 dB |
| worst of 10 samples | -0.7 dB | -0.2 dB (slow_hot), -0.23 dB (typ) | R1: 10.72 against 10.92 dB; 13.08 against 13.31 dB |
| left at the worst corner | 10.8 dB | 10.72 dB | R1 |

gm of M1, M2 and M3 (mS, `make op`, schematic): typ 34.0, 38.0, 68.5; slow_hot 28.5, 32.7,
57.6; slow_cold 31.5, 36.2, 69.9; fast_cold 39.0, 43.2, 75.2.

### Start-up ramps (design review DR8)

`make ramps` runs the startup deck on the extraction at the four corners with vdd present at
t = 0 from the zero state, and with 10 ns and 1 ms ramps. Every run lands on the operating
point: 17.03, 16.48, 15.77 and 17.45 mA at typ, slow_hot, slow_cold and fast_cold, within
5e-7 of the operating point's current and with ripple under 3e-5. With the start-up device's
gate tied to its source (fault F1), R1's startup row reads 0 mA on all 40 runs.

### Bench times (design review DR9)

Each run's time in R2 on the extraction (eight runs at a time on 8 cores, one ngspice thread
each), from its run folder, times its number of runs:

| bench | one run (median) | runs | core-minutes | architecture budget |
|---|---|---|---|---|
| sp | 3.6 s | 53 | 3.3 | 15 |
| p1db | 92 s | 73 | 111.0 | 80 |
| pulse | 22 s | 41 | 15.5 | 20 |
| startup | 5.9 s | 40, and 40 more for F1 | 8.2 | 30 with F1 |
| headroom | 10.9 s | 31 | 5.6 | |
| model | 86 s | 4 | 5.8 | |
| modelbench | 86 s | 1, and 1 more for F2 | 2.9 | |
| total | | | 152 | 190 with drc, lvs, pex |

p1db runs 92 s on the extraction against 15 s on the schematic, because Magic extracts each
finger of M1, M2 and M3 as a device of its own. Its largest time step went from 2 to 4 ps with
the model (114 s a run in R1), which moved OP1dB by at most 0.04 dB over all 73 runs (R1
against R2). It still takes 1.4 times its budget, and the whole run stays within the total.
In R2 the spec check took 1138 s and the faults 93 s; `.ci/run` took 1322 s in all, on a
clean clone with an empty HOME (22 min 2 s on 8 cores).

With the drawn enable cell the extraction holds 724 devices and 1709 capacitors (418 and 383
before), and every extracted bench runs about 2.5 times longer: a pulse run takes 66 s at
typ against 26 s, timed alone on an 8-core AMD EPYC machine at 2.45 GHz, where the
signed-off core's p1db run took 99 s against R2's 92 s median. p1db now stops after 7
plateaus of 2 ns, at -8 dBm available (`make p1db_plateaus` compares it with all 14). The
duty, hold and powerdown benches take 38, 42 and 68 s a run on the extraction (six runs at a
time). The whole sign-off is not yet within CI's 30 minutes (design notes, "On the drawn
core").

## Set-up and use

Tools the project needs and does not install: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk), KLayout, Magic and netgen, and `signoff`, the project's
sign-off command. Only the last line of a `signoff run`, SIGNOFF PASS, is signed off. While
rows stand in `signoff/pending`, the run ends SIGNOFF OPEN. The model runs in Icarus Verilog
(`iverilog -g2012`, versions 12 and 13 both here), which .ci/run installs from the
distribution where it is missing.

On a fresh machine, from the project's root:

    make setup sim     # builds .venv; draws the core; runs sp and pulse at typ and prints their table
    make setup test    # builds .venv; draws the core; runs pytest, signoff run on every configuration in signoff/, and prints signoff/pending

`make setup` puts numpy, scikit-rf, matplotlib and pytest in a virtual environment in the
project (.venv), because the system's python3 may be externally managed. Every Python call
of the Makefile and every post command in signoff/ runs from it.

Recorded runs, each writing its output to build/records/:

| target | what it runs |
|---|---|
| `make layout` | layout/core.py in KLayout: build/gds/vanlume_core.gds |
| `make cells` | the bias and enable cells alone: build/gds/vanlume_bias.gds and build/gds/vanlume_enable.gds |
| `make op` | the operating point with Vds - Vdsat and gm per device, every corner and crossing, on the schematic |
| `make ramps` | start-up with vdd present at t = 0, and from 10 ns and 1 ms ramps, at the four corners |
| `make crossings` | sp, p1db and headroom at every crossing under 10 samples (benches/grid.toml) |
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
typ`, and `signoff extract signoff/vanlume_core.toml vanlume_core` after a layout change.

## Files

- `ip/`: one block a file, the core, its LVS schematic, the top level and the inductor model.
- `layout/`: core.py (the core's top cell, the RF blocks and their wiring), bias.py and
  enable.py (the bias block and the enable cell, each from its netlist and a hand-written row
  plan), rows.py (the row placement and channel routing that they share), parts.py (PCell
  placement, via stacks, wires, pins).
- `benches/`: env.spice and one deck a bench (sp, p1db, pulse, startup, headroom, op, idle,
  duty, hold, powerdown, pdlegs; window.spice is the duty-cycled window the last three share);
  `benches/bias/` the bias block's own decks; benches/grid.toml, the crossing grid's rows.
- `model/`: the real-number model (vanlume.sv), its self-checking bench (vanlume_tb.sv),
  the pulse-train and linearity benches (train_tb.sv, sweep_tb.sv) and the parts they share
  (bench.svh: the instance, the pulse and the tone measurement), the stepped-tone deck
  (tone.spice), the fit (fit.py), the command benches `model` and `modelbench` (bench.py),
  the reference table's generator (reference.py) and the records' summaries (spectrum.py,
  linearity.py).
- `meas/`: the measurement code; `tests/`: its tests, the model's and the inductor model's;
  `tests/cases/` inputs written here and the model's reference table; `tests/faults/` the
  planted faults F1, F2 and F3.
- `signoff/`: the two locked limits files (copies), vanlume.toml, vanlume_core.toml, pending.
- `doc/datasheet.md` (the user guide and every figure), `doc/design-notes.md` (each design
  failure, its cause and fix), `doc/design_review.rst` (the review findings and the runs that
  cover them), and the plots: sparams.png, pulse.png and compression.png (generated by
  doc/plot_datasheet.py), duty.png (the same), layout.png (doc/plot_layout.py) and
  spectrum.png (model/spectrum.py).

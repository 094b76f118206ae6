# Vanlume

Vanlume is a 4.0-8.0 GHz ultra-wideband power amplifier IP in IHP SG13G2 for the
impulse-radio transmitter of a body-area-network chip: a Gaussian-modulated 6 GHz pulse in,
the same pulse at least 9 dB stronger out, into 50 ohm, from 1.08 to 1.32 V and -40 to
105 C. It is a current-reused two-stage amplifier: two common-source devices stacked on one
5 mA current (the upper one's source bypassed, the two coupled by a series LC), a series-LC
interstage, and a common-source output stage on about 11.6 mA, biased by a constant-gm
generator with start-up whose share for the output stage is temperature-compensated. Every
block is hand-written SPICE on the kit's devices (sg13_lv MOS, cap_cmim, rppd, rsil); the
seven inductors are the project's lumped model with a Q of 12 at 6 GHz, outside the core.

State: the whole amplifier works on transistors at every corner and under mismatch, on the
schematic. Not built yet: the drawn and extracted core, the real-number model and its bench,
and the planted faults (see `signoff/pending`).

## Block diagram

```
            vdd (bench: 1 nH + 0.1 ohm; core decoupling 4 pF with a damped 16 pF / 16 ohm leg)
             |                |        R2 (2 kohm, rppd) from vdd
            L4 ||Rd2         L6 ||Rd3  +-------------+
             |                |                      |
 rfin -C1-L1-g1  M1  d1 -L2- s2 ==C2+Rc2   g2 -------+
      inmatch    |    \--Cc-Rcc--L3-------/  M2  d2 -C3-L5- g3  M3  d3 -C4-L7- rfout
   R1 from vb1  vss     (series LC)   (source s2)  interstage  R3 from vb3
 bias (vanlume_bias): constant-gm core + start-up -> vb1 (M1's mirror),
                      constant-gm + threshold-referenced - supply shares -> vb3 (M3's mirror)
```

M1 and M2 stack on one current: vdd - L4 - M2 - s2 - L2 - M1 - vss. M1 sets it (a mirror of
vb1 through R1); M2's gate is fed from vdd through R2, so s2 settles at vdd - Vgs2.

## Blocks, budget lines, benches

| block | file | budget line (architecture) | bench | figure here (typ, schematic) |
|---|---|---|---|---|
| input match | ip/inmatch.spice | source to g1, +2.5 dB, S11 <= -8 dB | sp | +1.4 dB at 6 GHz; S11 -11.3 dB |
| current-reused stage | ip/reuse.spice | g1 to g2 +4 dB, g2 to d2 +6.5 dB, 5 mA | sp, op | +9.0 and +4.0 dB at 6 GHz; 5.10 mA |
| interstage | ip/interstage.spice | d2 to g3, -1 dB | sp | -5.6 dB at 6 GHz |
| output stage | ip/output.spice | g3 to d3 +6.5 dB, d3 to rfout -3.5 dB, 9-12 mA | sp, p1db | +8.0 and -0.4 dB; 11.27 mA |
| bias | ip/bias.spice | 0.6 mA | bias_dc, bias_startup, bias_temp (benches/bias/); startup | 0.52 mA; M3 11.68-12.31 mA from -40 to 105 C (bias_temp) |
| core, top, inductor, wires | ip/core.spice, ip/vanlume.spice, ip/ind_q12.spice, ip/wires.spice | | tests/test_ind_q12.py | Q 12.0 at 6 GHz |
| bench environment | benches/env.spice | | every deck | |

## Results

From `signoff run signoff/vanlume.toml` (2026-12-22, this design, every block from its SPICE
netlist: the schematic, with estimated wire loads and leads; no layout yet), which runs each
binding row at four corners with 10 fixed-seed mismatch samples each; and, for the typical
column, `signoff sim signoff/vanlume.toml BENCH --corner typ --samples 0`. Every figure is
from the schematic; none is from an extracted layout or from the model.

| row | limit | budget aim at typ | typ | worst over corners and samples | where |
|---|---|---|---|---|---|
| s21: lowest S21, 4-8 GHz | >= 9 dB | >= 13.5 dB | 16.31 dB | 12.88 dB | slow_cold, sample 2 |
| flatness, 4-8 GHz | <= 3 dB | <= 2 dB | 0.45 dB | 1.86 dB | slow_hot, sample 3 |
| s11: highest, 4-8 GHz | <= -5 dB | <= -8 dB | -11.32 dB | -10.74 dB | fast_cold, sample 1 |
| s22: highest, 4-8 GHz | <= -6 dB | <= -9 dB | -9.68 dB | -7.86 dB | slow_hot, sample 5 |
| mu: lowest, 0.1-20 GHz | >= 1 | >= 1.2 (fast_cold) | 1.0008 (at 0.1 GHz) | 1.0006 | fast_cold, sample 8 |
| op1db at 6 GHz | >= 0 dBm | >= +1 dBm | +3.36 dBm | +1.49 dBm | slow_hot, sample 5 |
| pulse_gain_typ | >= 9 dB | 15 dB | 16.15 dB | | typ only |
| pulse_gain | >= 9 dB | | 16.15 dB | 12.87 dB | slow_cold, sample 5 |
| power, idle, typ | <= 35 mW | <= 21 mW | 20.64 mW | 21.71 mW | typ, sample 4 |
| startup, least current after the ramp | >= 4 mA | | 17.20 mA | 12.98 mA | slow_cold, sample 5 |
| m3_current (project row: current in L6) | >= 9.5 mA | | 11.27 mA | 10.03 mA | fast_cold, sample 1 |
| m3_current_typ (project row) | <= 12 mA | | 11.27 mA | | typ only |
| s12 (stretch) | <= -40 dB | | -49.40 dB | -47.44 dB | slow_cold |
| op1db_stretch (stretch) | >= +3 dBm | | +3.36 dBm | +1.64 dBm, missed | slow_hot |
| model_agreement | <= 1 dB | | not built | | pending |
| model_table | 0 failures | | not built | | pending |

Against the budget at typ every aim is met but one: mu is 1.0008 at 0.1 GHz, where the
amplifier's gain is near -60 dB and both ports are almost purely reactive (mu tends to
1/|S22| there); mu is 1.39 or more from 1 GHz up at typ and 1.32 or more at fast_cold
(docs/design-notes.md). The datasheet's S-parameter page, docs/sparams.png, is made by
`make plots` (the sp deck at each corner, no mismatch).

### Stage table (design review DR3)

Node-to-node voltage ratios printed by the sp deck at typ (`signoff sim signoff/vanlume.toml
sp --corner typ --samples 0`), against the budget at 6 GHz. Their sum is the ac S21; the .sp
analysis' S21 at the same frequencies is in the last row.

| step | budget at 6 GHz | 4 GHz | 6 GHz | 8 GHz |
|---|---|---|---|---|
| source (available) to g1 | +2.5 | +0.89 | +1.41 | +1.57 |
| g1 to g2 | +4 | +16.36 | +9.04 | +6.83 |
| g2 to d2 | +6.5 | -1.68 | +4.00 | +3.86 |
| d2 to g3 | -1 | -6.83 | -5.58 | -3.74 |
| g3 to d3 | +6.5 | +8.26 | +8.03 | +8.52 |
| d3 to rfout | -3.5 | -0.56 | -0.39 | -0.75 |
| sum | 15 | 16.43 | 16.51 | 16.29 |
| S21 from .sp | | 16.59 | 16.57 | 16.31 |

The sum agrees with the .sp analysis within 0.16 dB. The tuned design departs from the
budget's split: the Cc-L3 series resonance steps M2's gate voltage up (g1 to g2), the
interstage loses 4-7 dB into Cgs3 and R3, and the output is a shunt-L, series-C high-pass
to 50 ohm rather than a step-down from 100 ohm, so d3 to rfout is near 0 dB; M3's current
(11.3 mA) and its load near the 50 ohm level set OP1dB, +3.4 dBm at typ, with g3 swinging
0.20 V at that point (DR6 asks under 0.25 V).

### Bench times (design review DR9)

Each bench timed once at typ on this machine (one ngspice thread), times its number of runs
in `signoff run` (4 corners x 10 samples; pulse once more at typ):

| bench | one run | runs | core-minutes | architecture budget |
|---|---|---|---|---|
| sp | 1.8 s | 40 | 1.2 | 15 |
| p1db | 15.0 s | 40 | 10.0 | 80 |
| pulse | 3.4 s | 41 | 2.3 | 20 |
| startup | 1.5 s | 40 | 1.0 | 30 |
| total | | | 14.5 | 190 with drc, lvs, pex |

The whole `signoff run signoff/vanlume.toml` took 2 min 31 s on 8 cores (18.6 core-minutes
of user time, tool overhead included). `.ci/run` prints its own wall time.

## Set-up and use

Tools the project needs, not installed by it: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only the last line of a
`signoff run`, SIGNOFF PASS, is signed off; while rows stand in `signoff/pending` the run
ends SIGNOFF OPEN.

On a fresh machine, from the project's root:

    make setup sim     # installs the Python packages; runs the main job (sp and pulse at typ) and prints its table
    make setup test    # installs them; runs pytest, signoff run on every configuration in signoff/, prints signoff/pending

Other targets: `make op` (the stack's operating point at every corner, DR5), `make dr2`
(sp with the down-bond at 0.2 nH and near zero, DR2), `make plots` (docs/sparams.png).
While designing: `signoff sim signoff/vanlume.toml BENCH --corner typ`.

## Files

- `ip/`: one block a file (above); `benches/`: env.spice and one deck a bench (sp, p1db,
  pulse, startup, op), `benches/bias/` the bias block's own decks (dc, startup, temp).
- `meas/`: the measurement code (Touchstone figures and mu, compression, pulse gain and idle
  power with the oscillation refusal, worst-case pick); `tests/`: its tests, the inductor
  model's test; `tests/cases/` inputs written here.
- `signoff/`: vanlume.limits.toml (the locked copy), vanlume.toml, pending.
- `docs/design-notes.md` (each design failure, cause and fix), `docs/design-review.md` (the
  review findings and the runs that answer them), `docs/sparams.png` (generated by
  docs/plot_sparams.py through `make plots`).

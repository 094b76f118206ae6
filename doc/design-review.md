# Vanlume design review: findings and the runs that answer them

The plan's review (findings DR1-DR9, by reading, before any circuit) and a second review of
the plan (cases R2.1 and R2.2, by reading the plan and the specification). Each row names
the run or test that answers it and its status. Runs are on the schematic at the date of
issue 2 (2026-12-22), as named; "issue 3" means the next step of the architecture's order
of work (corners closed, core drawn).

| id | finding, in short | run or test that answers it | status |
|---|---|---|---|
| DR1 | The drawn core is checked nowhere; leads to the inductors vanish with the wire estimates. | A permanent lead model (vanlume_lead: 0.5 pH and 0.12 fF per um, 60 um each) from every inductor pin in ip/vanlume.spice. The drawn core, signoff/vanlume_core.toml, and the check that vanlume_core shows no "simulated from the SPICE netlist" note are not built. | open: pending `vanlume_core` (issue 3) |
| DR2 | One shared ground lead carries both ports' returns; the supply bond rings against lossless decoupling. | benches/env.spice: each port returns to the chip's vss at its own pad; the down-bond carries the supply return only; vdd through 1 nH and 0.1 ohm into 4 pF with a 16 pF / 16 ohm rsil leg. `make dr2` (sp at typ, down-bond 0.2 nH against 1 fH): S21 minimum 16.310 against 16.309 dB, flatness 0.449 against 0.429 dB, S11 -11.318 against -11.316 dB, S22 -9.678 against -9.653 dB, S12 -49.40 against -49.42 dB, mu 1.00075 both: every figure moves under 0.03 dB. The swept common port-ground lead (0, 0.1, 0.2 nH) is not run yet. | answered at typ; the lead sweep open (issue 3) |
| DR3 | The gain budget did not add up and mixed units. | The sp deck prints six node-to-node ratios at 4, 6 and 8 GHz; the README's stage table adds to 16.51 dB at 6 GHz against .sp's 16.57 dB (within 0.16 dB at all three). | answered at typ |
| DR4 | Corner and mismatch allowances were round numbers. | Load-damping resistors are rppd; each device of the bias pair has 60 um2. `signoff run signoff/vanlume.toml` gives S21 over 4 corners x 10 samples: 12.88 dB worst (slow_cold), against 16.31 dB at typ. gm of M1-M3 per corner is not printed yet and the budget's allowances are not replaced by measured ones yet. | partly; issue 3 |
| DR5 | The stack could not be biased as planned. | g2 fed from vdd through R2; `make op` (op deck at each corner): v(s2) 0.504 / 0.367 / 0.388 / 0.641 V and M1's Vds - Vdsat 0.235 / 0.070 / 0.198 / 0.390 V at typ / slow_hot / slow_cold / fast_cold; M2's 0.47-0.54 V. slow_cold holds the 0.1 V margin; slow_hot has 0.07 V, recorded here. tests/test_ind_q12.py: Q 12.0 at 6 GHz, DC resistance half the 6 GHz loss. | answered at typ and slow_cold; slow_hot's 0.07 V open (issue 3) |
| DR6 | OP1dB budgeted on voltage alone, at typ only. | M3's current is temperature-compensated (R2.2). p1db prints M3's idle current, op1db, and the drain (vd3_pk_v) and gate (vg3_pk_v) swings at OP1dB; at typ +3.36 dBm with g3 at 0.20 V. `signoff run`: op1db at least +1.49 dBm on every sample at every corner; S22 at most -7.86 dB on the same netlist. The drain's RF power is printed as its swing, since M3's drain current is not probed in the deck. | answered on the schematic |
| DR7 | Nothing could see an oscillation. | sp runs 0.1-20 GHz on 10 MHz steps; meas.pulse refuses a record that rings or oscillates in its idle windows; tests/test_sparams.py has typed-in complex two-ports of known mu (one under 1), tests/test_pulse.py a record with a 12 GHz tone in its idle window and one with supply ripple, both refused. The kick target at fast_cold is not built. | answered (tests); the kick target open (issue 3) |
| DR8 | Start-up was one ramp read at one instant. | benches/startup.spice prints the least current over 11-12 us, and 0 when that is off the operating point by over 3% or ripples over 2%; `signoff run`: 12.98 mA at least, all 40 runs on their operating point. The bias holds its zero state by design; with the start-up device's gate tied to its source it stayed off at all four corners (benches/bias/startup.spice on a scratch copy of an earlier revision of the bias block, whose core and start-up are unchanged since). The 10 ns and 1 ms ramps, vdd present at t = 0, and F1 are not built. | answered for the deck; ramps and F1 open (issue 3) |
| DR9 | Sign-off run time had no budget. | Each bench timed once at typ (README: sp 1.8 s, p1db 15.0 s, pulse 3.4 s, startup 1.5 s, 14.5 core-minutes in all); the supply tank is damped; p1db steps coarsely far from compression and in 1 dB steps near it. The whole `signoff run` took 2 min 31 s on 8 cores; `.ci/run` prints its wall time. | answered for issue 2; the whole run with drc, lvs, pex in issue 3 |
| R2.1 | Compression and pulse measurements had no known-answer test: Vpk^2/50 for Vpk^2/100, or EMF for available voltage, would pass. | tests/test_compression.py and tests/test_pulse.py: synthetic records of known OP1dB, pulse gain and idle power, each checked within 0.1 dB or 1% (a factor of 2 in either slip fails them); missing, empty and garbled transient records refused. | fixed |
| R2.2 | A typical current raised to 12 mA cannot hold 9.5 mA in M3 at cold with a plain constant-gm bias. | The bias block sets M3's reference from constant-gm, threshold-referenced and supply shares (ip/bias.spice header). Project rows m3_current (at least 9.5 mA, every corner and sample) and m3_current_typ (at most 12 mA): 10.03 mA worst (fast_cold, sample 1), 11.27 mA at typ, as the current in L6. | fixed |

Vanlume design review
=====================

This table keeps the findings of the reviews of the plan and of the first cut. Each row gives
the failing case, its severity, the fix or the reason for none, the run or test that covers
it, and its status. Runs named R1 and C1 are the whole sign-off of this design on its
extracted core (``signoff run signoff/vanlume.toml`` and ``signoff run
signoff/vanlume_core.toml``, 2026-12-23). R2 is ``signoff run signoff/vanlume.toml`` in
``.ci/run`` on a clean clone, with the model. Every other run is named by its command. No limit of
the specification was eased for any finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run or test
     - status
   * - DR1
     - The drawn core was checked nowhere, so a core missing a via still got RF figures, and F3
       could not fail LVS in a models configuration.
     - serious
     - signoff/vanlume.toml lists vanlume_core with its layout and parasitics "c";
       signoff/vanlume_core.toml (kind analog) holds drc, lvs, pex, the core's idle row and F3.
       The leads from each core pin to its inductor take their lengths from the floor plan.
     - R1 (no "simulated from the SPICE netlist" note); C1: drc, lvs, F3 caught by lvs.
     - fixed
   * - DR2
     - One shared 0.2 nH ground lead carried both ports' returns; the supply bond rang against
       lossless decoupling.
     - serious
     - Each port returns at its own pad; the down-bond carries the supply return only; the
       decoupling has a damped rsil leg.
     - ``make dr2`` on the extraction (down-bond 0.2 nH against 1 fH). ``make ground_lead``
       sweeps a common port-ground lead from 0 to 0.2 nH at the four corners: every row holds
       up to 0.06 nH (fast_cold), mu falls to 0.85 at 0.07 nH and every corner fails at
       0.2 nH. The datasheet limits the integrating chip to 0.05 nH.
     - answered; the common lead fails above 0.06 nH, recorded
   * - DR3
     - The gain budget did not add up and mixed units.
     - serious
     - One unit: node-to-node contributions to S21, printed by the sp deck at 4, 6 and 8 GHz.
     - R1, sp at typ; the README's stage table.
     - answered
   * - DR4
     - Corner and mismatch allowances were round numbers.
     - minor
     - Load-damping resistors are rppd; the bias pair has 60 um2 a device; allowances measured.
     - R1 (S21 nominal and under 10 samples at each corner); ``make op`` (gm of M1 to M3 at
       every corner and crossing). The README gives the measured allowances.
     - answered
   * - DR5
     - The stack could not be biased as planned (g2 above the supply).
     - serious
     - g2 fed from vdd through R2; s2 settles at vdd - Vgs2.
     - ``make op`` (schematic): M1's Vds - Vdsat 0.139 V and M2's 0.544 V at slow_cold;
       tests/test_ind_q12.py.
     - answered
   * - DR6
     - OP1dB was budgeted on voltage alone, at typ only.
     - serious
     - M3's current is temperature-compensated and held by rows; the interstage steps d2 up so
       that M2's stage compresses later.
     - R1: op1db at least +0.92 dBm on every sample at every corner (the budget's +1 dBm is
       missed by 0.08 dB at slow_hot, sample 8); m3_current at least 10.5 mA; g3 swings
       0.19 V at OP1dB at typ.
     - row met; the +1 dBm aim missed at one sample
   * - DR7
     - Nothing could see an oscillation.
     - serious
     - 10 MHz grid from 0.1 to 20 GHz; meas.pulse refuses a ringing record; typed-in two-ports
       of known mu in the tests.
     - tests/test_sparams.py, tests/test_pulse.py, tests/test_ring.py. ``make kick`` at
       fast_cold: every ring after a kick of d2 or g3 decays, the slowest at 0.79 GHz with
       -20 dB/ns.
     - answered
   * - DR8
     - Start-up was one ramp read at one instant.
     - serious
     - The startup deck prints the least current of a window, and 0 off the operating point;
       the bias holds its zero state by design.
     - R1: startup at least 15.3 mA on all 40 runs; F1 fails startup on all 40 runs (0 mA);
       ``make ramps`` (vdd at t = 0, 10 ns and 1 ms ramps at the four corners, on the
       extraction).
     - fixed
   * - DR9
     - Sign-off run time had no budget.
     - minor
     - Per-bench budget; damped supply; p1db coarse far from compression.
     - The README's bench-time table, timed on the extraction; .ci/run prints its wall time.
     - answered
   * - R2.1
     - Compression and pulse measurements had no known-answer test.
     - serious
     - Synthetic records of known OP1dB, pulse gain and idle power.
     - tests/test_compression.py, tests/test_pulse.py
     - fixed
   * - R2.2
     - A typical current of 12 mA could not hold 9.5 mA in M3 at cold with a plain
       constant-gm bias.
     - serious
     - M3's reference sums constant-gm, threshold-referenced and supply shares.
     - R1: m3_current at least 10.5 mA over every corner and sample; 11.17 mA at typ.
     - fixed
   * - R3.1
     - M1's current followed the constant-gm core: 9 mV of Vds - Vdsat and flatness 2.67 dB
       at ss, 1.08 V, 105 C with low-R passives; OP1dB +0.84 dBm at ff, 1.08 V, 105 C.
     - serious
     - M1's reference sums constant-gm and threshold-referenced shares; crossings are project
       corners with rows (s21, flatness, op1db, M1's headroom).
     - R1: M1 3.4-5.1 mA, headroom rows met at all 13 corners, flatness at most 1.71 dB at the
       locked corners under mismatch and 1.27 dB at the crossings; ``make crossings``.
     - fixed
   * - R3.2
     - MR1 and MR3 were one finger each.
     - minor
     - Four separate one-finger instances each, at the bias block's edge toward their RF
       device. MR3 sits about 17 um from M3; MR1 is about 200 um from M1, since the
       bias block sits between the two stages.
     - ``signoff sim signoff/vanlume.toml op --schematic --corner typ --samples 10``: M3's
       sigma 0.56 to 0.26 mA; M1's 0.30 to 0.17 mA over 30 samples.
     - fixed
   * - R3.3
     - Faults patched only in ``ip/*.spice`` never reach the extraction.
     - serious
     - F1 patches ip/bias.spice and layout/bias.py, with ``build = "make layout"``. F2 enters
       L3 in ip/vanlume.spice ten times too small, outside the drawn core.
     - R1 and R2: F1 caught by startup on all 40 runs. R2: F2 fails model_table with 6 of 8
       outputs off at typ, while mu stays 1.0008 and
       the pulse record is read (pulse gain 13.17 dB, ``signoff sim ... modelbench pulse``
       on a patched copy).
     - fixed
   * - R3.4
     - The nodeset named inner bias nets, which the extraction flattens.
     - serious
     - vn and vp are core ports, drawn as labelled pins; the nodeset names them. The command
       benches model and modelbench exit non-zero when their idle current is more than 3% off
       a supply-ramp run's.
     - R1 (every bench on the extraction at every corner); C1 (idle row); model at the four
       corners: the idle current equals the ramp run's to 0.001 mA.
     - fixed
   * - R3.5
     - A row on device probes voids every run on the extraction.
     - serious
     - M1's headroom is read from the stack current at {vdd} and 50 mV below, with limits
       per group of corners; Vds - Vdsat per device stays in ``make op`` on the schematic.
     - R1: m1_headroom rows at every corner and crossing.
     - fixed
   * - R3.6
     - vanlume_core.toml needed a locked limits file of its own name.
     - serious
     - signoff/vanlume_core.limits.toml, an exact copy of the locked file.
     - C1: lock item passes.
     - fixed
   * - R3.7
     - The crossings under mismatch would push CI past 30 minutes.
     - serious
     - Crossings run without mismatch in CI, except OP1dB at ff, 1.08 V, 105 C and M1's
       headroom at the two low-R crossings; p1db's plateaus far from compression dropped.
     - ``make crossings`` (the whole grid under 10 samples); the README's bench times; CI's
       printed wall time.
     - fixed
   * - R3.8
     - ip/core.spice alone could not be the LVS schematic.
     - minor
     - ip/core_lvs.spice includes the five block files and the core, with no ideal element.
     - C1: lvs.
     - fixed
   * - R3.9
     - A deck of the core alone has no DC path for the stack.
     - minor
     - The idle deck loads the core with the top level's inductors and leads.
     - C1: core_idle row.
     - fixed
   * - R3.10
     - mu's row is decided at 0.1 GHz, so the in-band margin was invisible.
     - minor
     - A project row on mu from 1 to 20 GHz, at least 1.2.
     - R1: mu_high at least 1.283 (fast_cold, sample 3).
     - fixed
   * - R3.11
     - make setup stopped with "externally-managed-environment" on the system's python3.
     - serious
     - make setup builds .venv in the project; every Python call and post command uses it.
     - .ci/run on a clean clone under ``env -i`` with an empty HOME.
     - fixed
   * - R3.12
     - p1db's plateaus may be read before the bias settles.
     - minor
     - None needed if OP1dB moves by under 0.2 dB with plateaus four times longer.
     - ``make p1db_long`` at slow_hot on the extraction, at p1db's earlier 2 ps step: +0.9698
       dBm with the plateaus as they are, +0.9694 dBm with them four times as long.
     - answered
   * - R3.13
     - The review table had the wrong name and place; files opened with summaries.
     - minor
     - doc/ and this table; a style pass over the files touched.
     - Reading.
     - fixed
   * - coupling
     - Coupling between neighbouring inductors was left to the designers, with a recorded
       sensitivity run of k from 0.02 to 0.05.
     - minor
     - None needed: every row holds at typ with k of 0.05 on every neighbouring pair, in every
       choice of sign.
     - ``make coupling``: 128 runs, S21 at least 12.26 dB, flatness at most 2.38 dB, S22 at
       most -7.38 dB, mu unchanged at 1.0008.
     - answered

Duty-cycled operation
---------------------

The review of the signed-off design and of the plan for duty-cycled operation gave R4.1 to
R4.8. One reviewer who had no part in the plan then read the plan and the first cut of the
enable cell against the specification and found D1 to D11. S2 is ``signoff sim
signoff/vanlume.toml duty hold powerdown --schematic --samples 0`` at the four corners (duty
also at the nine crossings). S3 is the same three benches on the
extraction of the drawn core, nominal at the four corners. C2 is ``signoff run
signoff/vanlume_core.toml`` of the drawn core with its enable cell. The whole sign-off of
this design (R3) has not been run yet: on the extraction the duty-cycled rows are missed
(design notes, "On the drawn core"), and they stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run or test
     - status
   * - R4.1
     - Pulling g1 to vss in standby empties C1's plate through L1, and vb1 falls to 72% at
       wake.
     - serious
     - No gate's DC net is discharged. The stack stops at M2's gate feed (XSR2 cuts R2 from
       vdd, XPD2 holds g2 low); M3 stops on an island b3 behind R3, which Ck moves by 0.42 of
       k's swing, so b3 returns to exactly vb3 at wake. The charge-sharing estimate is beside
       the devices in ip/output.spice and ip/reuse.spice.
     - duty_gain_loss: met on the schematic (S2); 0.57 to 0.89 dB on the
       extraction (S3).
     - fixed on the schematic; open on the extraction
   * - R4.2
     - After power-down nothing charges the hold capacitors again.
     - serious
     - After pd falls the refresh ramp runs the references into the holds with the passes
       closed and the RF stages off, then an init of about 130 ns joins b3 to its hold.
     - powerdown_gain_loss: met on the schematic (S2); 0.57 to 0.89 dB on the extraction (S3),
       the same as duty, so the wake and not the recharge misses.
     - fixed on the schematic; open on the extraction
   * - R4.3
     - Power-down left RSD's and the start-up's legs on.
     - serious
     - XQSD cuts RSD, XQS1 cuts MS1's source, XQN and XQP stop the core, XQC and XQB the Ic
       loop, the drain switches the references. The datasheet lists each leg.
     - powerdown_current_typ and powerdown_current: S3 0.057 uA at typ, at most 0.22 uA at
       the four corners; ``make pdlegs``.
     - fixed
   * - R4.4
     - A 1 ns edge on M3's switch gate gives -20 dB of glitch at typ.
     - serious
     - M3's current is shaped through k, Ck and b3: a ramp of about 1.5 ns from a g3 held
       about 0.5 V under vb3, then a finisher path. The driver's gate resistor went from 3.1
       to 6.4 kohm for margin at fast_cold and at the hot crossings.
     - wake_glitch: S2 at the four corners and nine crossings, -21.2 dB or less; S3 -19.0 dB
       at typ and fast_cold.
     - fixed on the schematic; open on the extraction
   * - R4.5
     - A window moved on one clock edge costs 163 pJ at 10 MHz.
     - serious
     - The benches use the half-cycle window, en high from 3.0 ns before the pulse's centre
       to 2.0 ns after. The sequencer comes with the next issue.
     - energy_10mhz (typ): 140.0 pJ (S2), 144.4 pJ (S3).
     - fixed for the benches; the sequencer is pending
   * - R4.6
     - A common port-ground lead over 0.06 nH makes the amplifier unstable.
     - serious
     - Kept as the datasheet's integration limit; rerun after the RF stages changed.
     - ``make ground_lead`` on the extraction of the drawn core with its enable cell: every
       figure holds to 0.06 nH at every corner (0.08 nH at typ); mu from 1 GHz 1.261 at
       0.05 nH, fast_cold.
     - recorded
   * - R4.7
     - ``meas/*.py`` opened with usage and option summaries.
     - minor
     - Each file opens with a one-line title; usage is in argparse's help.
     - Reading.
     - fixed
   * - R4.8
     - layout/bias.py kept its own table of the bias devices' sizes.
     - minor
     - The layout scripts read each device's size and nets from ip/bias.spice and
       ip/enable.spice; the row plan stays in the script, and a device that no row places
       stops the script.
     - C2: lvs.
     - fixed
   * - D1
     - Gate leakage moves the held voltages within 0.3 to 0.6 ms at 105 C, inside a packet.
     - serious
     - A periodic refresh every 50 to 100 us while en is low.
     - hold (1 us) at the four corners; the refresh period from the ramp r's current.
     - fixed
   * - D2
     - Long-channel pull-downs on the holds leak more than short ones at ff, 105 C.
     - minor
     - Stacks of two 0.15/0.13 um devices.
     - S2: hold and powerdown at fast_hot_low.
     - fixed
   * - D3
     - The passes could open while SR3 still joined b3 to vb3, or the references stop
       before the passes open.
     - serious
     - The passes stay closed while SR3 is closed; the drain switches open a nanosecond after
       the passes (pass_cd).
     - hold_gain_loss and powerdown_gain_loss (S2; open on the extraction, S3).
     - fixed on the schematic
   * - D4
     - A refresh inside a long en could close the passes before the references settled.
     - serious
     - With en held, the references start after about 100 ns (el) and the passes close about
       100 ns later (elp).
     - Reading of ip/enable.spice; no bench holds en for over 5 ns.
     - fixed, not run
   * - D5
     - The wake glitch had under 1 dB of margin at fast_cold with low R and C.
     - serious
     - The driver's gate resistor at 6.4 kohm: -24.3 dB at fast_cold (S2).
     - wake_glitch: S2 met; S3 -19.0 dB at fast_cold.
     - fixed on the schematic; open on the extraction
   * - D6
     - Inverter delays spread about 2:1 over the corners, so the boost's width and SR3's
       timing move.
     - minor
     - The boost's width comes from an RC (5 kohm, 0.2 pF), and SR3's timing from ramps of
       the bias core's current.
     - duty_gain_loss at the four corners (S2, S3).
     - answered on the schematic
   * - D7
     - The energy budget left out the transitions' charge.
     - minor
     - The duty bench measures the window's energy from the supply.
     - energy_10mhz (S2, S3).
     - answered
   * - D8
     - The drain switches could eat the references' headroom at ss, 1.08 V.
     - minor
     - XSW1 20 um and XSW3 40 um, taken for 30 and 40 mV. With their sources at vr1 and vr3
       they dropped about 114 and 100 mV, so XSW1 is now 320 um, about 10 mV (R5.5).
     - R3: M1's headroom rows missed (7.02% against 5.6% at slow_hot_lowres). R4: met.
     - fixed (R5.5)
   * - D9
     - A MOS decoupling capacitor leaks at ff, 105 C.
     - minor
     - No MOS decoupling: it also spoiled mu above 1 GHz.
     - mu_high: S2 on the schematic; not yet run on the extraction of this design.
     - fixed
   * - D10
     - The supply's droop at wake reaches the kick driver.
     - minor
     - The kick's charge leaves the supply as a ramp (gate resistor on the driver).
     - duty droop_mv: 27 to 52 mV (S2), 20 to 42 mV (S3).
     - answered
   * - D11
     - The duty-cycled benches were slow enough to push CI past 30 minutes.
     - serious
     - A long maximum step in standby; no step comb; one circuit run twice. On the drawn
       core with its enable cell every extracted bench was about 2.5 times slower again, so
       the sign-off now runs on the merged netlist and the three windows share one deck
       (R5.2).
     - Design notes 69 and 72; R4 and the README's bench-time table.
     - fixed (R5.2)

The duty-cycled core as landed, and the plan that follows it
------------------------------------------------------------

The review of the duty-cycled core as landed, and of the plan that moves the enable cell's
slow timing to the sequencer, gave R5.1 to R5.13. R4 is ``.ci/run`` of the finger-form
design on a clean clone (``signoff run`` on both configurations, with the merged sign-off
netlist). S1 is ``signoff sim signoff/vanlume.toml sp p1db pulse headroom --schematic
--corner typ --samples 0`` of the finger-form schematic, with startup and pulse under 10
samples. R5 is ``.ci/run`` on a clean clone of the design with the static enable gates drawn
beside M2 and M3, C4 its ``signoff run signoff/vanlume_core.toml``, and S3 the duty deck on
that design's schematic (README, "Duty-cycled operation"). The rows that stay open are taken
by the sequencer's issue.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - run or test
     - status
   * - R5.1
     - The kit's card gives an ng = N instance one finger's gate fringe in all, so the
       schematic read 16.95 dB at 6 GHz where the drawn devices read 14.01 dB.
     - serious
     - Every multi-finger MOS in ip/ is one finger with m = N (w the finger's width, one
       finger's junctions); the layout scripts draw it as one PCell of N fingers, and LVS
       merges the fingers. Design note 61 corrected: m= on a kit MOS multiplies it.
     - S1: 13.12 dB at 6 GHz and 12.67 dB lowest, against 14.01 and 13.08 dB on the
       extraction; design notes 67 and 68.
     - fixed
   * - R5.2
     - CI took 339 core-minutes, about 170 minutes on 2 cores.
     - serious
     - Sign-off on Magic's extraction with each device's fingers merged (layout/merge.py in
       ``make layout``, the cell's extracted key in both configurations); one deck for the
       duty-cycled windows; pulse at 3 ps and headroom on 3 ns transients; 10 samples only
       where a project row's margin is thin.
     - ``make merged_check`` (typ and slow_hot: S equal within 1e-6 from 0.1 to 20 GHz, OP1dB
       +2.7326 against +2.7276 dBm); tests/test_merge.py; R4 and the README's bench-time
       table.
     - fixed
   * - R5.3
     - The enable cell has no unique DC state: the model's sp run at slow_cold found no
       operating point.
     - serious
     - The slow timing left the cell for the pins ref, pass and join. The gates that stay are
       static CMOS and RC shapers with one DC state, and benches/start.spice guesses only the
       bias's running state.
     - R5: model_agreement with a value at the four corners (0.100 to 0.149 dB); no run fell
       back to a transient operating point.
     - fixed
   * - R5.4
     - The wake is about 1 ns late on the extraction; gain loss 0.54 to 0.91 dB, glitch
       -19.0 dB.
     - serious
     - The stack drive beside M2 and the kick beside M3, en straight to both (boost_n 3.7 fF
       of wire against 124 fF). On the drawn core the kick's gate resistor is 4.8 kohm, the
       boost's release device 0.3/0.5 um and M3's stop resistor 840 ohm; Cm returns the
       charge that M1's gate gives vb1 at wake. The window stays 3.0 ns and 2.0 ns. Design
       notes 79-89.
     - R5: gain loss -0.158 to +0.162 dB over the duty, hold and powerdown windows at the four
       corners and 10 samples; glitch -20.57 dB at worst (fast_cold, sample 3); energy
       135.1-148.5 pJ at typ. On the schematic the glitch misses at fast_cold (-18.1 dB, S3 of
       the README). 1 ns before the pulse's centre k is still 195 and 232 mV short at slow_hot
       and slow_cold (design notes 90).
     - rows met on the extraction; the schematic's glitch at fast_cold and the kick's settling
       at the slow corners are listed
   * - R5.5
     - XSW1 took M1's headroom: 7.02% at slow_hot_lowres against 5.6%.
     - serious
     - XSW1 320 um, four units of 8 fingers in the bias block's pmos rows: 10 mV at its
       current, since its source sits at vr1. A near-ideal switch would read 5.35%, so the
       rest is the bias's own supply sensitivity.
     - R4: every m1_headroom row met at its corners and samples.
     - fixed
   * - R5.6
     - layout/rows.py is a general row placer and channel router.
     - minor
     - rows.py and the enable cell's script are gone. layout/bias.py places and wires the bias
       block's own devices, its common centroid, interleaved units and dummies written out in
       the script; layout/gates.py draws the enable gates with an inverter, NAND, NOR and AOI
       of its own and explicit wires, beside M2 and M3, from core.py.
     - Reading; C4: DRC zero, LVS match, F3 caught.
     - fixed
   * - R5.7
     - doc/layout.png showed the core without the enable cell.
     - minor
     - Redrawn by ``make picture`` from the drawn core.
     - Reading.
     - fixed
   * - R5.8
     - No refresh fits between windows at 10 MHz and above.
     - serious
     - ref is a pin that may span windows; pass and join are pins whose edges the sequencer
       keeps clear of windows. The core holds no timing of its own.
     - R5: hold with ref, pass and join in its standby. The sequencer's bench with the 1 ms
       packet and the in-the-loop deck come with the sequencer.
     - answered in the core; the sequencer's part open
   * - R5.9
     - The island b3 leaks and was charged only at the init.
     - serious
     - join closes SR3 in every refresh, and the kick is high while en is, or SR3 is closed,
       and pd is not, so b3 is joined to vb3 with k where a window puts it.
     - R5: hold_gain_loss -0.112 to +0.162 dB after a refresh with join, at the four corners
       and 10 samples.
     - fixed
   * - R5.10
     - The sequencer's own current was left out of the standby and energy rows.
     - serious
     - Taken by the sequencer's issue.
     - To come.
     - open
   * - R5.11
     - The whole circuit with its logic ran only at typ.
     - serious
     - Taken by the sequencer's issue: the in-the-loop deck at the four corners.
     - To come.
     - open
   * - R5.12
     - A configuration of kind block for the sequencer was asked for.
     - declined
     - The logic gets command benches with no_corners, as the sign-off rules give it.
     - None.
     - declined
   * - R5.13
     - A stopped clock leaves pd unknown; floating control inputs; the budget's samples.
     - minor
     - A weak pull on every control pin inside the core, pd to vdd and the others to vss
       (about 1 uA from a pin driven to its active level). The budget is counted with the
       locked samples (README's bench-time table). pd's asynchronous set comes with the
       sequencer.
     - P1 of the datasheet: power-down with the five pins open, 53 nA at typ and 2.51 uA at
       fast_hot_low on the schematic; R5 for the budget.
     - answered for the pulls and the budget; open for the sequencer
   * - datasheet
     - Windows inside pass, short joins, supply moves after a refresh, an abrupt change to
       always-on, 0.06 nH beside a separate supply bond, power-down under 1 uA everywhere.
     - serious
     - Datasheet and README corrected.
     - Reading; not rerun.
     - fixed

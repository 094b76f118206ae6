# Vanlume datasheet

Vanlume is a 4.0 to 8.0 GHz power amplifier for the impulse-radio transmitter of a
body-area-network chip, built in IHP SG13G2 with its sg13_lv MOS devices, MIM capacitors and
rppd and rsil resistors. You drive it with a Gaussian-modulated 6 GHz pulse from an on-chip
driver, and it delivers the same pulse at least 9 dB stronger into 50 ohm, from 1.08 to
1.32 V and -40 to 105 C. It draws 17 mA from 1.2 V while it is on. Five CMOS inputs let your
transmitter's sequencer wake it for each pulse (en), power it down between packets (pd) and
refresh its held gate biases (ref, pass and join).

The amplifier is a current-reused two-stage design. Two common-source devices, M1 and M2,
stack on one current of about 4.2 mA. M2's source is bypassed, and a series LC carries M1's
drain signal to M2's gate, so the stack gives the gain of two stages for the current of one.
A series-LC interstage feeds a common-source output stage, M3, which runs on about 11.2 mA
and is matched to 50 ohm by a shunt inductor and a series capacitor and inductor. A
constant-gm bias with a start-up circuit sets both currents and holds them over process and
temperature.

The IP is the subcircuit `vanlume rfin rfout vdd vss en pd ref pass join` in ip/vanlume.spice. It holds the
drawn core, `vanlume_core`, and seven inductors. The core holds every transistor, capacitor
and resistor, and passes the kit's DRC and LVS. The inductors are the project's lumped model
with a Q of 12 at 6 GHz and are not drawn, so the area given below is an estimate.

## Pins

| pin | direction | connects to |
|---|---|---|
| rfin | input | the pulse driver, a 50 ohm source, through at most about 20 fF of wire. It is DC-blocked inside by a 2.2 pF MIM capacitor. |
| rfout | output | the 50 ohm load at the output pad, with about 80 fF of pad and ESD capacitance. A 1.6 pF MIM capacitor blocks DC inside, with L7 in series. |
| vdd | supply | 1.08 to 1.32 V through the package. The core holds 4 pF of decoupling and a 16 pF leg damped by 16 ohm. |
| vss | ground | the chip's ground. Both RF ports and the supply return here, and it is the only ground. |
| en | input, CMOS | high to run the RF stages, low for standby. Weak pull to vss. |
| pd | input, CMOS | high for power-down, which overrides every other pin. Weak pull to vdd. |
| ref | input, CMOS | high to run the references. Weak pull to vss. |
| pass | input, CMOS | high to join the reference diodes to their hold capacitors. Weak pull to vss. |
| join | input, CMOS | high to join M3's gate island to its hold. Weak pull to vss. |

To keep the amplifier always on, tie en, ref, pass and join to vdd and pd to vss. To change
to always-on from standby, raise ref, then pass at least 100 ns later, then join and en, as
in the init, and send no pulse until 2 us after ref rises, as after power-down. Raising the
four together takes the pulse gain under the specification's 9 dB for a while at fast_cold.
An undriven core is powered down. "Duty-cycled operation" below gives the pins' order.

## Integrating the amplifier

Place the drawn core (build/gds/vanlume_core.gds, written by `make layout`) with rfin on the
left and rfout on the right. The terminals of L1 to L6 are pins on the core's top or bottom
edge, facing their inductors, and L7 sits beside rfout. The top level models each
connection as a 10 um wide TopMetal2 lead of the length that this floor plan gives (0.5 pH
and 0.12 fF per um). If your floor plan changes a lead's length, change it in
ip/vanlume.spice too and run the benches again.

You must supply the seven inductors with at least the model's Q of 12 at 6 GHz. The kit has
inductor cells but no SPICE model for them, so no drawn inductor has been simulated.

| inductor | value | between core pins | sets |
|---|---|---|---|
| L1 | 0.95 nH | n_in and g1 | the input's series resonance with the 2.2 pF DC block and M1's gate |
| L2 | 3.7 nH | d1 and s2 | M1's load and the stack's DC path, which set the band's low edge |
| L3 | 2.15 nH | x and g2 | with Cc, the series LC from M1's drain to M2's gate |
| L4 | 1.56 nH | vdd and d2 | M2's load, peaking near the top of the band |
| L5 | 0.91 nH | y and g3 | with C3, the series-LC interstage |
| L6 | 3.9 nH | vdd and d3 | M3's load and the shunt arm of the output match |
| L7 | 0.68 nH | rfout (core) and the output pad | the series arm to the pad, which absorbs the pad's capacitance |

The core also brings out the bias nodes vn and vp. Leave them unconnected on the chip. They
are pins only so that a simulation can hold the bias near its running state.

The bias has two other DC solutions besides the running one: a zero state and a point where
only the threshold-referenced share conducts. On silicon the start-up circuit leaves them
during the supply ramp, and the startup rows show this at every corner (below). In your own
simulations, note that ngspice's operating point can land on either of them. Start a
transient from a supply ramp, or set the nodesets that benches/start.spice gives (vn at
0.45 V and vp at vdd - 0.55 V), and take the idle current from a transient. The enable gates
are static, so they need no guess.

To simulate the IP on its own, run one of the project's benches, for example
`signoff sim signoff/vanlume.toml sp --corner typ`, which uses the extracted core. The
benches are plain ngspice decks in benches/, and each includes the bench environment below.

## Duty-cycled operation

An impulse-radio transmitter sends one pulse of about 1.5 ns a symbol, so you need the
amplifier on only around each pulse. Five CMOS inputs control it. en opens a window around
each pulse, pd powers the whole amplifier down between packets, and ref, pass and join let
your sequencer charge the held gate biases again from time to time. Hold all four of en,
ref, pass and join high, and pd low, to keep the amplifier always on. To change to always-on
from standby, raise ref, then pass at least 100 ns later, then join and en, as in the init,
and send no pulse until 2 us after ref rises, as after power-down. Raising the four together
takes the pulse gain under the specification's 9 dB for a while at fast_cold.

| pin | high means | weak pull inside | your sequencer drives it |
|---|---|---|---|
| en | the RF stages run | to vss | high 3.0 ns before each pulse's centre, low 2.0 ns after it |
| pd | power-down; it overrides every other pin | to vdd | high between packets, and in reset |
| ref | the references run, their drain switches closed | to vss | for the init after power-down and for each refresh. It may span windows |
| pass | the reference diodes join their hold capacitors | to vss | inside ref, rising at least 100 ns after ref and falling at least 1.0 ns before it. No window may open while pass is high; a window then is weaker and has a larger wake glitch. At 10 MHz and faster pass does not fit between two windows, so a refresh takes the place of one window at 10 MHz, and of more at higher rates |
| join | M3's gate island b3 joins its hold | to vss | inside pass, falling at least 1.0 ns before pass |

Each pin drives a few static gates inside the core and takes about 1 uA through its weak
pull when you drive it to its active level (0.6 to 2.1 uA over the corners; pd's pull-up
draws 0.3 to 1.1 uA from vdd while you hold pd low). The pulls put an undriven core in
power-down. Any logic output of your chip can drive a pin. The benches drive each through
1 kohm with 100 ps edges. The 1.0 ns above is half a cycle of 499.2 MHz.

| state | pd | en | ref, pass, join | what runs | supply current |
|---|---|---|---|---|---|
| power-down | 1 | x | x | nothing | under 2 uA at typ, at most 100 uA at every corner |
| standby | 0 | 0 | 0 | the bias core and its start-up; the references are off, and M1's and M3's gate biases are held on their 6.1 pF capacitors | at most 0.3 mA |
| refresh | 0 | 0 | as in the timing below | the references, and while join is high the whole amplifier | up to 17 mA while join is high |
| active | 0 | 1 | 0 | everything, as when always on | 17 mA |
| always on | 0 | 1 | 1 | everything | 17 mA |

### Timing

A window around one pulse, in half cycles of 499.2 MHz (1.0 ns):

```
              |<-- 3.0 ns -->|<-- 2.0 ns -->|
en   _________/------------------------------\__________
rfin  _______________________/\/\/\_____________________
                             ^ pulse centre
```

A refresh, whose ref may span windows but whose pass must not, at least every 50 us of
standby or packet:

```
ref   ____/--------------------------------------------\____
pass  ____________/-----------------------------------\______
join  _________________/----------------------\_____________
          |>=100 ns|      |                  |>=1 ns|>=1 ns|
```

After pd falls, run the same sequence as the init: ref, then pass at least 100 ns later,
then join, and keep pass and join closed until the holds are charged. The benches hold pass
for 1.4 us and join for 1.2 us, and send the first pulse 2 us after pd falls. Keep en low
until then. Hold join for at least 120 ns, as the hold bench does. A shorter join leaves the
holds low and every later pulse weaker until the next refresh.

When en rises, the stack (M1 and M2) starts at once and M3's current ramps up over about
1.5 ns, so that the supply's step and the output's glitch stay small. When en falls, M3 stops
first and the stack follows once M3 is nearly off. While join is high, M3's kick is held high
as it is in a window, so that its gate island is joined to the hold where the next window
will put it, and the whole amplifier runs. The holds leak, so refresh at least every 50 us.
The benches run one refresh inside 1 us of standby; a 50 us interval between refreshes has
not been simulated. The held biases keep the supply of the last refresh, so refresh after any
change of the supply before the next window. Without that refresh, a move from 1.32 to
1.08 V takes the pulse gain under the specification's 9 dB at slow_hot.

### Energy per pulse

The duty bench gives the supply energy of one window, from en rising to 5 ns after en falls,
less standby, and adds the standby power over the rest of the pulse period. On the
extraction at typ (D1, `make duty_plot`: the duty deck at typ without mismatch), and R5's 10
samples at 10 MHz:

| pulse rate | energy per pulse (D1) | over 10 samples (R5) | always on |
|---|---|---|---|
| 50 MHz | 125.0 pJ | | 0.41 nJ |
| 10 MHz | 142.0 pJ | 135.1 to 148.5 pJ | 2.04 nJ |
| 1 MHz | 332.9 pJ | | 20.4 nJ |

The plot below is D1's first window: en, the output against the always-on run's, and the
supply current. The current rises over about 1.5 ns as M3's kick ramps, and falls over about
4 ns after en falls, M3 first and the stack once M3 is nearly off.

![A duty-cycled pulse at typ on the extraction](duty.png)

These figures take the standby power from the duty stretch, 20 ns after the amplifier left
always-on (0.177 mA at typ). After a window the supply settles a little higher, about
0.2 mA, so a train of pulses costs a little more: 125.3, 144.0 and 365.1 pJ at 50, 10 and
1 MHz when D1's own record is integrated as a train (design notes 91).

A refresh every 50 us adds the energy of 120 ns at 17 mA, about 2.4 nJ, or about 5 pJ a pulse
at 10 MHz. Your sequencer's own supply current is not counted here.

### Power-down legs

`make pdlegs` prints each leg's current from vdd in power-down from the operating point, on
the schematic, with the five control pins left open, so that their pulls set power-down
(P1). Every leg from vdd is cut by a series device or has its gate driven off.

| leg | cut by | typ | slow_hot | fast_hot_low |
|---|---|---|---|---|
| bias core (MP1, MP2) | XQP lifts vp to vdd, XQN pulls vn to vss | 0.15 nA | 2.2 nA | 24 nA |
| start-up (MS1, MS2) | XQS1 in MS1's source | 0.10 nA | 0.74 nA | 16 nA |
| supply share (RSD) | XQSD in series | 0.05 nA | 0.13 nA | 6.8 nA |
| Ic loop (MP6, MP7, MP8) | XQC lifts pc, XQB empties sb | 0.09 nA | 1.3 nA | 15 nA |
| references (MP3, MP9, MP4, MP5) | vp and pc at vdd; drain switches open | 1.6 nA | 11.9 nA | 252 nA |
| stack (M2) and R2's feed | XSR2 open, g2 low | 0.79 nA | 2.7 nA | 113 nA |
| M3 | b3 pulled to vss | 4.3 nA | 12.8 nA | 505 nA |
| the control pins' weak pulls | each pin at its inactive level | 5.7 nA | 1.5 nA | 20 nA |
| the rest: the enable gates' leakage and the hold pull-downs | | 40 nA | 186 nA | 1.56 uA |
| total | | 53 nA | 220 nA | 2.51 uA |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 105 C |
| process | tt, ss, ff, sf and fs, with the resistors and capacitors at typical, low or high |
| source and load | 50 ohm |
| input | a Gaussian-modulated 6 GHz pulse. Its peak available power is -20 dBm in the pulse bench, and at typ the output compresses by 1 dB at -10.4 dBm available at 6 GHz. |

Every figure here was simulated in one bench environment, benches/env.spice, and your
integration must provide the same or better.

| item | value in the benches |
|---|---|
| rfin wiring | 20 fF to vss |
| rfout pad and ESD | 80 fF to vss (an estimate, since the kit's pad model has no capacitance) |
| supply feed | 1 nH in series with 0.1 ohm from the supply |
| ground | a 0.2 nH down-bond from vss that carries only the supply return |
| RF returns | each 50 ohm port returns to the chip's vss at its own pad |

The down-bond matters little. With it at nearly zero instead of 0.2 nH, the lowest S21 at typ
moved by less than 0.01 dB (`make dr2`, extracted core).

The RF returns matter a great deal. Keep the inductance that the input's and the output's
returns share to at most 0.05 nH. `make ground_lead` returns both ports and the supply
through one common lead on the extracted core at the four corners, and the margins below
hold for that lead. With the supply returned on its own bond, 0.06 nH fails the stability
row at fast_cold, so keep to 0.05 nH. Every row of the specification holds up to
0.06 nH at every corner (0.08 nH at typ), and mu from 1 GHz stays over 1.2 up to 0.05 nH.
At 0.07 nH mu falls to 0.85 near 9 GHz at fast_cold, and at 0.2 nH the amplifier is unstable
at every corner.

At fast_cold, with the supply's return on the common lead:

| common lead | lowest S21 | highest S11 | highest S22 | lowest mu | lowest mu from 1 GHz |
|---|---|---|---|---|---|
| 0 | 14.60 dB | -12.84 dB | -10.51 dB | 1.0006 | 1.29 |
| 0.05 nH | 14.37 dB | -11.09 dB | -8.00 dB | 1.0006 | 1.28 |
| 0.06 nH | 14.24 dB | -10.29 dB | -7.49 dB | 1.0006 | 1.05 |
| 0.07 nH | 14.11 dB | -9.52 dB | -6.95 dB | 0.85 | 0.85 |
| 0.1 nH | 13.75 dB | -7.43 dB | -5.22 dB | 0.45 | 0.45 |
| 0.2 nH | 12.78 dB | -2.01 dB | -0.36 dB | -0.10 | -0.10 |

Neighbouring inductors may couple. With k of 0.05 on each neighbouring pair, in every one of
the 64 choices of sign, every row still holds at typ (`make coupling`): the lowest S21 falls
by at most 1.05 dB to 12.26 dB, flatness rises to at most 2.38 dB and S22 to at most
-7.38 dB, and mu does not move. Keep the coupling of neighbouring inductors under 0.05.

A kick of 0.5 mA for 20 ps into d2 or g3 at fast_cold rings down at every node
(`make kick`). The slowest ring is at 0.79 GHz and falls by 20 dB each nanosecond.

## Results

These runs give the figures of this page.

- R5: `signoff run signoff/vanlume.toml` in `.ci/run` of this design, every row with the
  extracted core (capacitance only, each device's fingers merged into one instance) and the
  lumped inductors, each binding row at the four corners with 10 fixed-seed mismatch samples,
  and the project's crossing corners.
- C4: `signoff run signoff/vanlume_core.toml` in the same run, the core's DRC, LVS,
  extraction, area and idle current.
- R4 and C3: the same runs of the previous design, whose enable cell sat at the core's far
  end. The sections that still give their figures say so.
- S1: `signoff sim signoff/vanlume.toml sp p1db pulse headroom --schematic --corner typ`, the
  same rows on the schematic of the core, with no wire load, every multi-finger device
  written as one finger with m = N.
- R1, C1 and R2: the same runs on the earlier signed-off core, before the enable cell was
  drawn beside it and the references' drain switch widened. The sections that give their
  figures say so; the README tells what has moved since.

The four corners are typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 105 C, high-R and high-C
passives), slow_cold (ss, 1.08 V, -40 C, high-R and high-C) and fast_cold (ff, 1.32 V, -40 C,
low-R and low-C). The typ columns are the runs at typ without mismatch. The worst column is
the worst over the row's corners and samples, which is 40 runs (four corners, 10 samples
each) for most rows, and the margin is its distance from the specification's limit. Every
figure comes from the transistors, except the two model rows, which compare the model with
them.

| row | specification's limit | typ, schematic (S1) | typ, extracted (R5) | worst, extracted (R5) | where | margin |
|---|---|---|---|---|---|---|
| lowest S21, 4.0 to 8.0 GHz | at least 9 dB | 12.72 dB | 13.13 dB | 10.28 dB | slow_hot, sample 2 | 1.28 dB |
| gain flatness, peak to peak, 4.0 to 8.0 GHz | at most 3 dB | 1.00 dB | 0.95 dB | 1.63 dB | slow_cold, sample 4 | 1.37 dB |
| highest S11, 4.0 to 8.0 GHz | at most -5 dB | -13.22 dB | -13.62 dB | -13.08 dB | slow_hot, sample 6 | 8.08 dB |
| highest S22, 4.0 to 8.0 GHz | at most -6 dB | -10.16 dB | -9.26 dB | -7.68 dB | slow_hot, sample 2 | 1.68 dB |
| output 1 dB compression at 6 GHz | at least 0 dBm | +2.44 dBm | +2.72 dBm | +0.53 dBm | slow_hot, sample 2 | 0.53 dB |
| lowest stability factor mu, 0.1 to 20 GHz | above 1 | 1.0008 | 1.0008 | 1.0006 | fast_cold, sample 1 | 0.0006 |
| pulse gain at typ (peak output over peak available input) | at least 9 dB | 13.06 dB | 13.75 dB | | typ only | 4.75 dB |
| pulse gain at every corner | at least 9 dB | 12.80 to 13.24 dB over 10 samples | 13.19 to 14.47 dB over 10 samples | 11.11 dB | slow_hot, sample 2 | 2.11 dB |
| idle power at 1.2 V, 27 C, typical process | at most 35 mW | 20.46 mW | 20.35 mW | 21.28 mW | typ, sample 4 | 13.72 mW |
| start-up: least current after a 10 us supply ramp | at least 4 mA | 16.74 to 17.46 mA over 10 samples | 16.13 to 17.73 mA over 10 samples | 14.68 mA | slow_cold, sample 2 | 10.68 mA |
| stretch: highest S12, 4.0 to 8.0 GHz | at most -40 dB | -42.15 dB | -44.96 dB | -43.09 dB | fast_hot_low_highres | 3.09 dB |
| stretch: output 1 dB compression at 6 GHz | at least +3 dBm | +2.44 dBm | +2.72 dBm | +0.47 dBm | slow_hot_lowres | missed by 2.53 dB |
| model's pulse peak against the transistors' | within 1 dB | | 0.127 dB | 0.149 dB | fast_cold | 0.851 dB |
| model bench outputs more than 0.5 dB from its table | 0 | | 0 | | typ only | |

Every binding row is met on the extraction at every corner and sample. The stretch row for
compression is missed at 10 of its 13 corners, typ among them. Its lowest figure is +0.47 dBm
at ss, 1.08 V, 105 C with low-R passives. The two stretch rows run
without mismatch at the four corners and the nine crossings below, so their worst is at a
crossing. The start-up row runs only under mismatch, so its typ columns give the range of the 10
samples. The locked mu row is decided at 0.1 GHz, where both ports see nearly lossless
reactances and mu tends to 1/|S22|. From 1 GHz up, mu is at least 1.265 (fast_cold,
sample 4, R5).

The core's idle current, loaded by the top level's inductors, is 16.97 mA at typ and
15.40 to 17.42 mA over the four corners (C4, without mismatch), within the project's 12 to 20 mA.

### The whole supply and temperature range

The four corners do not cover every combination that the ranges allow, so the project runs
nine more corners, the crossings. They are ss at 1.08 V with low-R passives, hot and cold,
ff at 1.08 V and 105 C with low- and high-R passives, ff at 1.32 V and -40 C with high-R
passives, and sf and fs at 1.08 V and -40 C and at 1.32 V and 105 C. In R5 they run without
mismatch, except OP1dB at ss, 1.08 V, 105 C with low-R passives and at ff, 1.08 V, 105 C,
where its margin is under 1 dB. The recorded `make crossings` runs the sp and p1db decks at
all 13 corners with 10 samples each; it last ran on the earlier signed-off core (R1's
circuit).

| figure | specification's limit | worst at the crossings, extracted (R5) | worst of 13 corners and 10 samples, extracted (`make crossings`, earlier core) | where (R5) |
|---|---|---|---|---|
| lowest S21, 4.0 to 8.0 GHz | at least 9 dB | 10.16 dB | 10.06 dB | ff, 1.08 V, 105 C, high-R |
| gain flatness | at most 3 dB | 1.23 dB | 1.71 dB | ff, 1.32 V, -40 C, high-R |
| highest S11 | at most -5 dB | -12.69 dB | -12.17 dB | ss, 1.08 V, 105 C, low-R |
| highest S22 | at most -6 dB | -7.54 dB | -7.18 dB | ff, 1.32 V, -40 C, high-R |
| highest S12 (stretch) | at most -40 dB | -43.09 dB | -42.64 dB | ff, 1.08 V, 105 C, high-R |
| lowest mu, 0.1 to 20 GHz | above 1 | 1.0006 | 1.0006 | ss, 1.08 V, 105 C, low-R |
| lowest mu, 1 to 20 GHz | | 1.269 | 1.274 | ss, 1.08 V, -40 C, low-R |
| output 1 dB compression | at least 0 dBm | +0.34 dBm (sample 2) | +0.58 dBm (2 ps step) | ff, 1.08 V, 105 C, high-R |

Every figure stays within the specification's limits across the whole range. The pulse,
power and start-up rows were not run at the crossings.

## Budget against results

The gain budget was set at typ on the schematic, before sizing. The sp deck prints the
voltage ratio from node to node at 4, 6 and 8 GHz, with the source's available voltage (half
its EMF) as the first node and the 50 ohm load at rfout as the last, so the six steps add up
to the S21 of an ac run. The .sp analysis' S21 at the same frequency is given below it.
Figures are in dB, from the runs without mismatch.

At 6 GHz, against the budget:

| step | budget | typ, schematic (S1) | typ (R4) | slow_hot (R4) | slow_cold (R4) | fast_cold (R4) |
|---|---|---|---|---|---|---|
| source to g1 | +2.5 | +1.45 | +1.38 | +1.68 | +1.68 | +1.09 |
| g1 to g2 | +4 | +5.63 | +6.09 | +4.83 | +5.31 | +6.98 |
| g2 to d2 | +6.5 | +3.89 | +3.99 | +3.37 | +4.22 | +4.48 |
| d2 to g3 | -1 | -5.39 | -5.09 | -4.21 | -4.52 | -6.01 |
| g3 to d3 | +6.5 | +7.90 | +8.12 | +6.66 | +8.34 | +8.89 |
| d3 to rfout | -3.5 | -0.30 | -0.42 | -0.42 | -0.42 | -0.43 |
| sum, S21 of the ac run | +15 | +13.18 | +14.07 | +11.91 | +14.60 | +15.00 |
| S21 of the .sp run |  | +13.23 | +14.11 | +11.95 | +14.63 | +15.03 |

At 4 GHz:

| step | typ, schematic (S1) | typ (R4) | slow_hot (R4) | slow_cold (R4) | fast_cold (R4) |
|---|---|---|---|---|---|
| source to g1 | +0.56 | +0.76 | +1.24 | +1.05 | +0.23 |
| g1 to g2 | +14.17 | +13.48 | +11.91 | +12.68 | +14.67 |
| g2 to d2 | -1.75 | -1.45 | -2.43 | -1.56 | -0.61 |
| d2 to g3 | -7.12 | -6.74 | -5.82 | -6.23 | -7.69 |
| g3 to d3 | +8.22 | +8.32 | +6.72 | +8.38 | +9.27 |
| d3 to rfout | -0.51 | -0.61 | -0.52 | -0.51 | -0.73 |
| sum, S21 of the ac run | +13.58 | +13.76 | +11.11 | +13.82 | +15.13 |
| S21 of the .sp run | +13.72 | +13.88 | +11.26 | +13.92 | +15.23 |

At 8 GHz:

| step | typ, schematic (S1) | typ (R4) | slow_hot (R4) | slow_cold (R4) | fast_cold (R4) |
|---|---|---|---|---|---|
| source to g1 | +1.23 | +1.20 | +1.53 | +1.43 | +0.90 |
| g1 to g2 | +5.51 | +6.16 | +4.86 | +5.81 | +6.97 |
| g2 to d2 | +0.80 | +0.31 | -0.65 | -0.72 | +1.42 |
| d2 to g3 | -2.52 | -2.35 | -1.45 | -1.52 | -3.39 |
| g3 to d3 | +8.31 | +8.57 | +7.17 | +8.84 | +9.26 |
| d3 to rfout | -0.63 | -0.75 | -0.79 | -0.79 | -0.72 |
| sum, S21 of the ac run | +12.70 | +13.13 | +10.68 | +13.07 | +14.43 |
| S21 of the .sp run | +12.72 | +13.14 | +10.69 | +13.07 | +14.44 |

The ac sum and the .sp analysis agree within 0.15 dB. Across the band the budget asked for a
minimum of at least 13.5 dB with at most 2 dB peak to peak at typ. The schematic gives
12.72 dB and 1.00 dB, and the extraction 13.14 dB and 0.97 dB, 0.36 dB under the budget's
minimum.

The tuned design splits the gain differently from the budget. The Cc-L3 series resonance
steps M2's gate voltage up, so g1 to g2 gives far more than planned, most of all at 4 GHz.
The interstage loses 2 to 7 dB at typ into M3's gate capacitance and R3. The output match is
a shunt inductor and a series capacitor and inductor, so d3 to rfout is near 0 dB instead of
the planned 100 to 50 ohm step. Against the schematic, the extraction moves g1 to g2 most
(+0.5 dB at 6 GHz, -0.7 dB at 4 GHz), because the wiring capacitance at d1, s2 and g2 moves
the Cc-L3 resonance. At the 1 dB compression point, g3 swings 0.19 V at typ, under the 0.25 V
that the budget allows for M3's gate.

The budget's allowances were estimates. Measured on the band's lowest S21:

| allowance | budget | measured | from |
|---|---|---|---|
| extraction and leads, typ | -1 dB | +0.42 dB (+0.89 dB at 6 GHz) | S1 12.72 dB against R4 13.14 dB |
| the wiring's capacitance alone, typ | | -2.0 dB at 6 GHz | the extraction with and without its wiring capacitors |
| corners, without mismatch | -1 dB | -2.5 dB at slow_hot, +1.3 dB at fast_cold | R4 10.69 and 14.44 dB against 13.14 dB |
| worst of 10 samples | -0.7 dB | -0.25 dB at slow_hot, -0.38 dB at typ | R4 10.44 against 10.69 dB, 12.76 against 13.14 dB |
| left at the worst corner | 10.8 dB | 10.44 dB | R4 |

The schematic once read 3.4 dB more than the extraction, because each multi-finger device was
written with ng = N, which the kit's card gives one finger's gate fringe in all. Written as
one finger with m = N, as now, it reads a little under the extraction.

The current budget changed while sizing. M3 needs at least 9.5 mA at its lowest-current
corner for OP1dB, so its typical current was raised from the budget's 9 mA to 11.2 mA, within
the 12 mA cap that the budget allowed. The bias draws 1.41 mA instead of 0.6 mA, because M1's
and M3's mirror references are four separate devices each for matching. M1's current was
lowered from 5.1 to 4.2 mA to pay for it. The whole amplifier draws 20.35 mW at typ, over the
budget's planned 17.5 mW and within its 21 mW cap.

| share | budget | typ, schematic (S1) | typ, extracted |
|---|---|---|---|
| M1 and M2 stack | 5 mA | 4.17 mA (current in L2) | 4.15 mA (R4, current in L2) |
| M3 | 9 mA, at most 12 mA | 11.17 mA in L6 | 11.11 mA in L6 (R4) |
| bias, and Rd3 across L6 | 0.6 mA | 1.40 mA (bias_dc, without Rd3) | 1.71 mA (the rest of C3's 16.97 mA) |
| whole amplifier | 14.6 mA, 17.5 mW (at most 21 mW) | 20.46 mW | 16.97 mA (C3), 20.35 mW (R4) |

Over the four corners, without mismatch, the currents on the extraction are:

| corner | M1 and M2 stack (N1) | M3, in L6 (R4) | whole amplifier (C3) | supply power |
|---|---|---|---|---|
| typ, 1.2 V | 4.15 mA | 11.11 mA | 16.97 mA | 20.4 mW |
| slow_hot, 1.08 V | 3.80 mA | 10.73 mA | 16.16 mA | 17.4 mW |
| slow_cold, 1.08 V | 3.37 mA | 10.50 mA | 15.40 mA | 16.6 mW |
| fast_cold, 1.32 V | 4.58 mA | 11.05 mA | 17.41 mA | 23.0 mW |

The supply power at the corners is C3's current times the supply voltage. N1 is the headroom
deck without mismatch at every corner on this design's extraction (see the README).

## Area

The drawn core measures 498.3 by 150 um, 74,742 um2 (vanlume_core.area_um2, C4). That is
0.0747 mm2, 49% over the 0.05 mm2 that the plan aimed at. Its MIM capacitors alone take
0.033 mm2. The enable gates sit beside the devices they drive: the pin cell under Cdamp1,
the stack drive over R2's switches and M3's kick right of Ck.

The inductors are not drawn, so the amplifier's area is an estimate. The floor plan that sets
the lead lengths in ip/vanlume.spice places 150 um inductors on a 180 um pitch, 20 um off the
core's top and bottom edges. L1, L3 and L5 sit above the core, L2, L4 and L6 below it, and L7
beside rfout on the right.

| part | size | area | basis |
|---|---|---|---|
| drawn core | 498.3 x 150 um | 0.0747 mm2 | C4 |
| seven inductors | 150 x 150 um each | 0.158 mm2 | estimate |
| core and inductors | | 0.238 mm2 | sum of the footprints |
| floor-plan rectangle | about 705 x 490 um | 0.35 mm2 | estimate, with rows of three inductors 510 um long and the core with L7 about 705 um wide |

The estimate leaves out the pads and any keep-out that a drawn inductor may need.

## Plots

The S-parameters at the four corners, from the sp deck on the extracted core without mismatch
(`make plots`), are shown below. The black lines are the specification's limits in the band,
and the dashed grey lines are R4's worst over the four corners and 10 samples. The dashed
line of the mu plot is the project's 1.2 from 1 GHz up.

![S-parameters at the four corners](sparams.png)

The Gaussian pulse at typ, from the pulse deck on the extracted core (`make plots`), is shown
below against the available input voltage (half the source's EMF). Its peak gain is 13.78 dB.

![Gaussian pulse in and out at typ](pulse.png)

The compression curves at 6 GHz come from the p1db deck on the extracted core at the four
corners, without mismatch (`make plots`). Each point is one settled plateau of the stepped
tone, the dotted lines extend the small-signal gain, and the squares mark the 1 dB
compression points. The dashed grey line is R4's worst OP1dB over the four corners and 10
samples, +0.66 dBm.

![Output power against available input power at 6 GHz](compression.png)

The drawn core, as KLayout shows the GDS with the kit's layer colours, is shown below.

![Drawn core](layout.png)

`make plots` draws every plot. It runs the sp and p1db decks at the four corners and the
pulse deck at typ on the extraction, copies their records to build/plots/, and draws
doc/sparams.png, doc/pulse.png and doc/compression.png with doc/plot_datasheet.py, which
reads the last sign-off's spec/values.csv (R4's) for the worst-case lines. It also redraws doc/layout.png
(`make picture`).

## Comparison with a published design

The reference design is "A 3.8-8.4 GHz 0.13 um CMOS Power Amplifier for Ultra-Wideband
Applications" (International Journal of Advances in Engineering & Technology, December 2023).
It also pairs a current-reused first stage with a common-source output stage. Its figures were
simulated before and after layout, and Vanlume's are simulated on the extracted core with
lumped inductors, so neither column is measured silicon.

| figure | Vanlume, typ (R4) | Vanlume, worst (R4) | reference design |
|---|---|---|---|
| process | IHP SG13G2, MOS devices only | | 130 nm CMOS |
| band | 4.0 to 8.0 GHz | | 3.8 to 8.4 GHz |
| gain | 13.6 +/- 0.5 dB | at least 10.44 dB, 1.64 dB peak to peak | 12.7 +/- 0.5 dB |
| S11 | at most -13.6 dB | at most -13.0 dB | under -5 dB |
| S22 | at most -9.3 dB | at most -7.7 dB | under -6.6 dB |
| S12 | at most -44.9 dB | at most -43.1 dB | under -67 dB |
| supply power | 20.4 mW at 1.2 V | 20.8 mW at 1.2 V | 24.8 mW at 1.2 V |
| output 1 dB compression at 6 GHz | +2.74 dBm | +0.66 dBm | not compared |
| power-added efficiency at 6 GHz | 13.1% at most, at +5.6 dBm output (the stepped tone of `modelbench`, transistors, R2, the earlier core) | | 20.6% |
| area | 0.080 mm2 drawn core, about 0.24 to 0.35 mm2 with inductors (estimate) | | 0.40 mm2 |

## Real-number model

model/vanlume.sv is a SystemVerilog real-number model of the amplifier for your chip-level
simulations. It runs at a fixed step of 1 ps and holds the band-pass gain, the compression and
the supply current. It runs in Icarus Verilog (`iverilog -g2012`).

| port | type | what it carries |
|---|---|---|
| vin | input real | the available voltage of a 50 ohm source (half its EMF), V |
| vout | output real | the voltage on a 50 ohm load, V |
| idd | output real | the supply current, A |

Each time step, the model filters vin by a gain G and five biquads, H_k = (B2 u^2 + B1 u +
B0) / (u^2 + u / Q + 1) with u = s / (2 pi F), each turned into a digital section by the
bilinear transform prewarped at its own F. It then compresses each sample by Rapp's formula,
y = x / (1 + |x / VSAT|^(2P))^(1 / 2P), and sets idd to IDLE plus K_POUT times the output
power averaged over 0.5 ns. The model has no AM-PM, so its phase does not move with drive.

The default parameters are the fit at typ. For another corner, run `signoff sim
signoff/vanlume.toml model --corner C` and take fit.svh from its run folder
(build/signoff/vanlume.sim.model/spec/model/C/). The file is a parameter list, so you
instantiate the model as `vanlume #(`include "fit.svh") pa (.vin(vin), .vout(vout),
.idd(idd));`.

The command bench `model` fits the parameters at each corner to the extracted core at that
corner. It runs the sp deck (S21 from 1 to 14 GHz gives G and the biquads), a stepped tone at
6 GHz with eight plateaus from -25 to +3 dBm available (VSAT, P and K_POUT), the pulse deck
(the idle current IDLE and the transistors' pulse peak) and a 10 us supply ramp. It refuses to
fit when the idle current is more than 3% off the ramp run's, since the bias has other DC
solutions. It then runs the model on the same Gaussian pulse and prints peak_err_db, the
difference of the two pulse peaks.

| corner | pulse peak, model against transistors (R2) | S21 fit, 3 to 9 GHz | VSAT, P | IDLE, K_POUT |
|---|---|---|---|---|
| typ | +0.131 dB | within 0.011 dB | 0.526 V, 1.77 | 17.03 mA, 1.15 A/W |
| slow_hot | +0.098 dB | within 0.035 dB | 0.463 V, 1.50 | 16.48 mA, 0.88 A/W |
| slow_cold | +0.123 dB | within 0.010 dB | 0.530 V, 1.51 | 15.77 mA, 0.97 A/W |
| fast_cold | +0.155 dB | within 0.003 dB | 0.550 V, 1.88 | 17.45 mA, 1.37 A/W |

The specification's limit is 1 dB at each corner, so the worst margin is 0.85 dB.

The model's own bench, model/vanlume_tb.sv, measures eight outputs and compares each with
tests/cases/model_reference.csv, a table of the transistors' figures at typ on the extracted
core that model/reference.py writes (`make model_reference`). The command bench
`modelbench` fits the model at typ and runs that bench, which counts the outputs more than
0.5 dB from the table. Gains and output powers are compared in dB, and the pulse peak and the
currents as 20 log10 of their ratio to the table's, so 0.5 dB of current is 5.9%.

| output | table (transistors, typ) | model (R2) | difference |
|---|---|---|---|
| gain at 4 GHz | 14.062 dB | 14.057 dB | -0.006 dB |
| gain at 6 GHz | 14.321 dB | 14.308 dB | -0.013 dB |
| gain at 8 GHz | 13.310 dB | 13.293 dB | -0.017 dB |
| Gaussian pulse peak | 0.1584 V | 0.1609 V | +0.131 dB |
| output at 0 dBm drive, 6 GHz | +6.123 dBm | +6.173 dBm | +0.050 dB |
| output at +3 dBm drive, 6 GHz | +6.251 dBm | +6.345 dBm | +0.095 dB |
| supply current, idle | 17.03 mA | 17.03 mA | 0.000 dB |
| supply current at +3 dBm drive | 22.40 mA | 22.54 mA | +0.056 dB |

No output is more than 0.5 dB off (failures = 0, R2). With fault F2, L3 entered ten times too
small, six of the eight outputs miss, and the pulse record of the same copy is still read
(pulse gain 13.17 dB at typ, mu 1.0008).

### Records on the model

The pulse-train spectra run on the model only (`make spectra`). The train repeats the pulse
bench's pulse, -20 dBm peak available, for 2 us at each rate. The plot shows the highest
1 MHz of output power in each 250 MHz against the FCC indoor UWB limit (47 CFR Part 15,
section 15.517), which is an EIRP limit, so the comparison assumes a 0 dBi antenna.

| pulse rate | highest output in 1 MHz | at | mean output power | margin to the limit |
|---|---|---|---|---|
| 1 MHz | -71.7 dBm | 6.0 GHz | -40.3 dBm | 30.4 dB under |
| 10 MHz | -51.7 dBm | 6.0 GHz | -30.3 dBm | 10.4 dB under |
| 50 MHz | -37.7 dBm | 6.0 GHz | -23.3 dBm | 3.6 dB over |
| 200 MHz | -25.7 dBm | 6.0 GHz | -17.3 dBm | 15.6 dB over |

Each spectral line's power grows as the square of the rate, so at this drive you stay under
the limit up to a rate of about 33 MHz. For a faster rate, lower the drive by the margin shown.

![Pulse-train spectra on the model at typ](spectrum.png)

`make linearity` sweeps the model's gain and phase against input power from -30 to +6 dBm
at 4, 6 and 8 GHz (build/records/linearity_sweep.txt).

| frequency | small-signal gain | OP1dB | IP1dB | output at +6 dBm drive | phase change |
|---|---|---|---|---|---|
| 4 GHz | 14.06 dB | +2.92 dBm | -10.14 dBm | +6.42 dBm | 0 degrees |
| 6 GHz | 14.31 dB | +2.90 dBm | -10.41 dBm | +6.43 dBm | 0 degrees |
| 8 GHz | 13.30 dB | +2.90 dBm | -9.39 dBm | +6.41 dBm | 0 degrees |

At 6 GHz the model's OP1dB is within 0.1 dB of the p1db deck's +2.83 dBm (R2). The model
compresses its output alone, so its OP1dB is nearly the same at every frequency. The
transistors' compression was measured at 6 GHz only.

## Not built or not met

- On the schematic in finger form the wake glitch misses its row at fast_cold (-18.1 dB,
  S3 of the README). The rows are met on the extraction, where it reads -20.57 dB at worst.
- The enable sequencer that drives the five pins, and the model's en and pd, are not built yet.
  Your sequencer's own supply current is not in the standby and energy figures.

- The seven inductors are not drawn, and no inductor layout has been simulated. The area with
  inductors is an estimate.
- The stretch row for output compression (+3 dBm) is missed, at +0.47 dBm in the worst case (R5).
- Power-added efficiency comes from the model command's stepped tone at typ only, not from a
  row. The tone's plateaus are 3 dB apart, so its peak may lie between them.
- The model has no AM-PM term, and its compression was fitted at 6 GHz only.
- No noise figure is claimed.
- The bias draws 1.40 mA against the budget's 0.6 mA, and the core is 0.0747 mm2 against the
  plan's 0.05 mm2.

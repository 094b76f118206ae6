# Test inputs written by the project (for meas/)

| file | what | used by |
|---|---|---|
| pi_network.cir | ngspice deck: asymmetric resistive pi (75 ohm shunt, 33 ohm series, 150 ohm shunt) between two 50 ohm ports, `.sp` 0.1-20 GHz on 10 MHz steps, `wrs2p` | tests/test_sparams.py (run in a temporary folder, one thread) |
| garbled.s2p | deliberately garbled: ngspice `wrs2p` output of pi_network.cir on a 100 MHz grid, with the 5.6 GHz line cut inside a number and run into the next line (line 62); must be refused | tests/test_sparams.py, tests/test_records.py |
| garbled_record.txt | deliberately garbled: a short `wrdata` record (time emf rfout isup vsup) with line 15 broken inside a number; must be refused | tests/test_compression.py, tests/test_pulse.py |

Every other record (stepped tones, pulses, oscillating and rippling records) is
generated inside the tests by tests/synth.py with fixed seeds, or simulated by ngspice
in a temporary folder from a deck the test writes.

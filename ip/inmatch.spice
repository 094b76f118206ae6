* vanlume_inmatch: wideband input match of Vanlume.
* Ports: rfin (pad side), n_in (to L1), g1 (M1's gate, after L1), vb1 (bias, an RF ground), vss.
* rfin -C1- n_in -L1(top)- g1; R1 from g1 to vb1 terminates the input at 79 ohm,
* which with Cgs1 and L1 gives S11 near -10 dB across 4-8 GHz (architecture budget:
* source to g1 +2.5 dB, since g1 sees 2/3 of the EMF, 4/3 of the available voltage).
.subckt vanlume_inmatch rfin n_in g1 vb1 vss
* C1: 2.2 pF DC block, part of the input's series resonance with L1 (-j12 ohm at 6 GHz).
XC1 rfin n_in cap_cmim w=38.4u l=38.4u
* R1: 79 ohm input termination and gate feed of M1 from vb1; rppd ~ (260 l + 65)/w ohm,
* 4 um wide for current density and matching; carries no DC current.
XR1 g1 vb1 vss rppd w=4u l=0.97u b=0 m=1
.ends vanlume_inmatch

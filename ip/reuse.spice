* vanlume_reuse: the current-reused stage of Vanlume.
* Ports: g1 d1 s2 x g2 d2 vdd vss.
* M1 and M2 stack on one current: vdd -L4- d2 -M2- s2 -L2- d1 -M1- vss (L2, L4 in the top).
* M1 sets the current (mirror of vb1 through R1 in the input match). C2 grounds s2 at RF,
* so M2 is a second common-source stage; Cc here and L3 (top) carry M1's drain signal to
* M2's gate. g2 is fed from vdd through R2, so s2 settles at vdd - Vgs2 (design review DR5).
* Junctions: 2 um fingers, 0.4 um diffusion strips; perimeters leave out the gate edge.
.subckt vanlume_reuse g1 d1 s2 x g2 d2 vdd vss
* M1: 5 mA at ~46 uA/um; 108 um lowers Vdsat for headroom under s2 (~0.37 V at slow_hot)
* and holds the first stage out of compression before M3 (DR5, DR6).
XM1 d1 g1 vss vss sg13_lv_nmos w=108u l=0.13u ng=54 ad=21.6p as=22.4p pd=21.6u ps=26.4u
* M2: 160 um, ~31 uA/um, low Vgs2 so that s2 (= vdd - Vgs2) leaves M1 headroom.
XM2 d2 g2 s2 vss sg13_lv_nmos w=160u l=0.13u ng=80 ad=32p as=32.8p pd=32u ps=36.8u
* C2: 8 pF bypass of s2 (3.3 ohm at 6 GHz, 5 ohm at 4 GHz).
XC2 s2 s2c cap_cmim w=73u l=73u
* Rc2: 22 ohm in series with C2. A purely capacitive source gives M2's gate a negative
* resistance, -gm2 / (w^2 Cgs2 C2), about -40 ohm at 4 GHz, which made the Cc-L3-L2 loop
* oscillate near 4.3 GHz; Rc2 adds its own value to the gate's real part.
XRc2 s2c vss vss rppd w=9u l=0.5u b=0 m=1
* Cc: 0.98 pF coupling d1 to x, in series with L3 into Cgs2.
XCc d1 xc cap_cmim w=25.6u l=25.6u
* Rcc: 37 ohm in series with Cc: lowers the Q of the Cc-L3 resonance for flatness.
XRcc xc x vss rppd w=6u l=0.6u b=0 m=1
* R2: ~2 kohm gate feed of M2 from vdd; no DC current; high against Cgs2 at 4 GHz.
XR2 vdd g2 vss rppd w=1u l=7.4u b=0 m=1
* Rd2: 150 ohm damping across L4 (rppd, tracks the bias resistor: DR4).
XRd2 d2 vdd vss rppd w=2u l=0.91u b=0 m=1
.ends vanlume_reuse

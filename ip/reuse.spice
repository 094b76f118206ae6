* Vanlume current-reused stage
* M1 and M2 stack on one current: vdd, L4, d2, M2, s2, L2, d1, M1, vss (L2 and L4 are in the
* top level). C2 grounds s2 at RF, so M2 is a second common-source stage; Cc and L3 carry M1's
* drain signal to M2's gate, which R2 feeds from vdd, so s2 settles at vdd - Vgs2.
* Junctions: 2 um fingers, 0.4 um diffusion strips; perimeters leave out the gate edge.
.subckt vanlume_reuse g1 d1 s2 x g2 d2 vdd vss stack_n boost_n
XM1 d1 g1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=54 as=0.4148p ad=0.4p ps=0.4889u pd=0.4u $ 4.2 mA at typ; wide for a low Vdsat under s2; m = fingers, as ng = 54 would carry one finger's gate fringe
XM2 d2 g2 s2 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=80 as=0.41p ad=0.4p ps=0.46u pd=0.4u    $ low Vgs2, so that s2 leaves M1 headroom
XC2 s2 s2c cap_cmim w=73u l=73u                 $ 8 pF bypass of s2 (3.3 ohm at 6 GHz)
XRc2 s2c vss vss rppd w=9u l=0.5u b=0 m=1       $ 22 ohm in series with C2, see below
XCc d1 xc cap_cmim w=25.6u l=25.6u              $ 0.98 pF from d1, in series with L3 into Cgs2
XRcc xc x vss rppd w=6u l=0.6u b=0 m=1          $ 37 ohm: lowers the Q of the Cc-L3 resonance for flatness
XR2 r2 g2 vss rppd w=1u l=7.4u b=0 m=1          $ 2 kohm gate feed of M2 from vdd; high against Cgs2 at 4 GHz
XRd2 d2 vdd vss rppd w=2u l=0.91u b=0 m=1       $ 150 ohm across L4; rppd, so gain tracks the bias resistor
* A purely capacitive source gives M2's gate a real part of -gm2 / (w^2 Cgs2 C2), about
* -40 ohm at 4 GHz, which made the Cc-L3-L2 loop oscillate near 4.3 GHz. Rc2 adds its own
* value to that real part.

* stack switches
* The stack stops at M2's gate, never at g1: g1's DC net (R1, Cgs1, and C1's 2.2 pF plate
* through L1) stays at vb1 throughout, so the 6.1 pF hold shares no charge with it. g2's net
* (Cgs2, Cc's plate through L3, about 1.4 pF) is fed from vdd, not from a hold.
XSR2 r2 stack_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ cuts R2 from vdd while g2 is held low
XPD2 g2 stack_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ holds M2 off
XBST g2 boost_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u     $ lifts g2's 1.4 pF at wake, then R2 holds it
.ends vanlume_reuse

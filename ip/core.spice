* Vanlume core
.subckt vanlume_core rfin n_in g1 d1 s2 x g2 d2 y g3 d3 rfout vn vp vdd vss en pd ref pass join
Xin   rfin n_in g1 vb1 vss         vanlume_inmatch
Xreu  g1 d1 s2 x g2 d2 vdd vss stack_n boost_n vanlume_reuse
Xis   d2 y                         vanlume_interstage
Xout  g3 d3 rfout vb3 vdd vss sr3_n k pd_i vanlume_output
Xbias vb1 vb3 vn vp vdd vss pd_i pd_b refs_n pass_n vanlume_bias
Xen   en pd ref pass join pd_i pd_b refs_n pass_n sr3_n vdd vss vanlume_enable
Xsd   en pd_b kk stack_n boost_n vb1 vdd vss vanlume_stack_drive
Xkick en sr3_n pd_b k kk vdd vss vanlume_kick

* supply decoupling
* The damping leg (16 pF and about 16 ohm, near sqrt(1 nH / 4 pF)) holds the supply bond's
* resonance with Cdec to a Q near 1. The kit's MIM stops at 8 pF, so it is two capacitors.
XCdec   vdd vss cap_cmim w=51.6u l=51.6u       $ 4 pF at the core
XCdamp1 vdd vdamp cap_cmim w=73u l=73u         $ 8 pF, half of the damping leg
XCdamp2 vdd vdamp cap_cmim w=73u l=73u         $ 8 pF, the other half
XRdamp  vdamp vss vss rsil w=4u l=8u b=0 m=1   $ 16 ohm of rsil
.ends vanlume_core

* vanlume_core: the drawn core of Vanlume, every device but the inductors.
* Ports: every net an inductor touches, and the supplies.
*   rfin n_in g1 d1 s2 x g2 d2 y g3 d3 rfout vdd vss
* Blocks: input match, current-reused stage, interstage, output stage, bias; and the
* supply decoupling, damped against the 1 nH supply bond by an rsil leg.
.subckt vanlume_core rfin n_in g1 d1 s2 x g2 d2 y g3 d3 rfout vn vp vdd vss
Xin   rfin n_in g1 vb1 vss         vanlume_inmatch
Xreu  g1 d1 s2 x g2 d2 vdd vss     vanlume_reuse
Xis   d2 y                         vanlume_interstage
Xout  g3 d3 rfout vb3 vdd vss      vanlume_output
Xbias vb1 vb3 vn vp vdd vss        vanlume_bias
* Cdec: 4 pF plain decoupling of vdd at the core.
XCdec vdd vss cap_cmim w=51.6u l=51.6u
* Damping leg: 16 pF in series with ~16 ohm of rsil, near sqrt(1 nH / 4 pF), so the supply
* bond's resonance with Cdec has a Q near 1 instead of 45-140 (design review DR2).
XCdamp1 vdd vdamp cap_cmim w=73u l=73u
XCdamp2 vdd vdamp cap_cmim w=73u l=73u
XRdamp vdamp vss vss rsil w=4u l=8u b=0 m=1
.ends vanlume_core

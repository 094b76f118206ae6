* vanlume: the whole Vanlume amplifier. Ports: rfin rfout vdd vss (one ground).
* The drawn core and the seven lumped inductors (ind_q12, Q 12 at 6 GHz), each inductor pin
* reached from its core pin by a lead of top metal (vanlume_lead). The inductor values and
* lead lengths are parameters so that benches can probe them; the defaults are the design.
*   L1 n_in-g1   input series inductor, cancels Cgs1 against R1
*   L2 d1-s2     M1's load and the stack's DC path; sets the low band edge
*   L3 x-g2      with Cc, the series LC from M1's drain to M2's gate
*   L4 vdd-d2    M2's load, peaking near the band's top
*   L5 y-g3      with C3, the series LC interstage
*   L6 vdd-d3    M3's load and the shunt arm of the output L-C match
*   L7 rfout     series inductor from the core's rfout to the pad, absorbs the pad capacitance
.subckt vanlume rfin rfout vdd vss l1=0.95n l2=3.7n l3=2.15n l4=1.56n l5=0.91n l6=3.9n l7=0.68n lead=60
Xcore rfin n_in g1c d1 s2 x g2c d2 y g3c d3 rfo vn vp vdd vss vanlume_core
Xwire rfin n_in g1c d1 s2 x g2c d2 y g3c d3 rfo vdd vss vanlume_wires
* leads from the core pins to the inductors, {lead} um each
Xa1 n_in n_inL vss vanlume_lead len={lead}
Xb1 g1c  g1L   vss vanlume_lead len={lead}
Xa2 d1   d1L   vss vanlume_lead len={lead}
Xb2 s2   s2L   vss vanlume_lead len={lead}
Xa3 x    xL    vss vanlume_lead len={lead}
Xb3 g2c  g2L   vss vanlume_lead len={lead}
Xa4 vdd  vdd4L vss vanlume_lead len={lead}
Xb4 d2   d2L   vss vanlume_lead len={lead}
Xa5 y    yL    vss vanlume_lead len={lead}
Xb5 g3c  g3L   vss vanlume_lead len={lead}
Xa6 vdd  vdd6L vss vanlume_lead len={lead}
Xb6 d3   d3L   vss vanlume_lead len={lead}
Xa7 rfo  rfoL  vss vanlume_lead len={lead}
XL1 n_inL g1L   ind_q12 l={l1}
XL2 d1L   s2L   ind_q12 l={l2}
XL3 xL    g2L   ind_q12 l={l3}
XL4 vdd4L d2L   ind_q12 l={l4}
XL5 yL    g3L   ind_q12 l={l5}
XL6 vdd6L d3L   ind_q12 l={l6}
XL7 rfoL  rfout ind_q12 l={l7}
.ends vanlume

* vanlume_lead: estimated top-metal lead from a core pin to an inductor, per um of length:
* 0.5 pH series and 0.12 fF to vss (a 10 um wide TopMetal2 line over the substrate),
* as a pi section. An estimate until the floor plan is drawn (design review DR1).
.subckt vanlume_lead a b vss len=60
C1 a vss {0.06f*len}
Lw a b {0.5p*len}
C2 b vss {0.06f*len}
.ends vanlume_lead

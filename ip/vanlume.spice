* Vanlume top level
.subckt vanlume rfin rfout vdd vss en pd ref pass join l1=0.95n l2=3.7n l3=2.15n l4=1.56n l5=0.91n l6=3.9n l7=0.68n
Xcore rfin n_in g1c d1 s2 x g2c d2 y g3c d3 rfo vn vp vdd vss en pd ref pass join vanlume_core

* leads from the core's pins to the inductors
* Lengths in um follow the drawn floor plan: 150 um inductors on a 180 um pitch, 20 um off
* the core's top and bottom edges, both terminals facing the core. L5's pins are 277 um
* apart on the core's top edge, so its y lead is the longest.
Xa1 n_in  n_inL  vss vanlume_lead len=136
Xb1 g1c   g1L    vss vanlume_lead len=93
Xa2 d1    d1L    vss vanlume_lead len=93
Xb2 s2    s2L    vss vanlume_lead len=68
Xa3 x     xL     vss vanlume_lead len=20
Xb3 g2c   g2L    vss vanlume_lead len=61
Xa4 vdd   vdd4L  vss vanlume_lead len=88
Xb4 d2    d2L    vss vanlume_lead len=47
Xa5 y     yL     vss vanlume_lead len=198
Xb5 g3c   g3L    vss vanlume_lead len=70
Xa6 vdd   vdd6L  vss vanlume_lead len=20
Xb6 d3    d3L    vss vanlume_lead len=48
Xa7 rfo   rfoL   vss vanlume_lead len=20

* inductors, Q 12 at 6 GHz
XL1 n_inL g1L   ind_q12 l={l1}    $ input series L, cancels Cgs1 against R1
XL2 d1L   s2L   ind_q12 l={l2}    $ M1's load and the stack's DC path, sets the low band edge
XL3 xL    g2L   ind_q12 l={l3}    $ with Cc, the series LC from M1's drain to M2's gate
XL4 vdd4L d2L   ind_q12 l={l4}    $ M2's load, peaking near the band's top
XL5 yL    g3L   ind_q12 l={l5}    $ with C3, the series LC interstage
XL6 vdd6L d3L   ind_q12 l={l6}    $ M3's load and the shunt arm of the output match
XL7 rfoL  rfout ind_q12 l={l7}    $ series L to the pad, absorbs the pad's capacitance
.ends vanlume

* Top-metal lead
* A 10 um wide TopMetal2 line over the substrate: 0.5 pH and 0.12 fF per um, as a pi section.
.subckt vanlume_lead a b vss len=60
C1 a vss {0.06f*len}
Lw a b {0.5p*len}
C2 b vss {0.06f*len}
.ends vanlume_lead

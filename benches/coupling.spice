Vanlume inductor coupling
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

.param k13=0 k35=0 k24=0 k46=0 k57=0 k67=0

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
V1 p1 ret dc 0 ac 1 portnum 1 z0 50
V2 p2 ret dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

* couple neighbouring inductors
* L1, L3 and L5 stand in a row above the core and L2, L4 and L6 in a row below it, on a 180 um
* pitch; L7 stands off the core's right edge, next to the ends of both rows. ngspice takes the
* flattened names of the inductors inside the ind_q12 instances.
K13 l.xenv.xpa.xl1.lmain l.xenv.xpa.xl3.lmain {k13}
K35 l.xenv.xpa.xl3.lmain l.xenv.xpa.xl5.lmain {k35}
K24 l.xenv.xpa.xl2.lmain l.xenv.xpa.xl4.lmain {k24}
K46 l.xenv.xpa.xl4.lmain l.xenv.xpa.xl6.lmain {k46}
K57 l.xenv.xpa.xl5.lmain l.xenv.xpa.xl7.lmain {k57}
K67 l.xenv.xpa.xl6.lmain l.xenv.xpa.xl7.lmain {k67}

.control
sp lin 1991 0.1e9 20e9 0
wrs2p sp.s2p
.endc
.end

* Vanlume bench environment
* Each 50 ohm port of a deck returns to the chip's vss (ret) at its own pad. The rfin wire is
* 20 fF, the rfout pad and ESD 80 fF. The down-bond {lgnd} carries only the supply return.
.param lgnd=0.2n
.subckt vanlume_env p1 p2 ret vsup en pd ref pass join
Xpa p1 p2 vddc ret enc pdc refc passc joinc vanlume
Ren en enc 1k
Rpd pd pdc 1k
Rref ref refc 1k
Rpass pass passc 1k
Rjoin join joinc 1k
Cwin p1 ret 20f
Cpad p2 ret 80f
Rbond vsup vb 0.1
Lbond vb vddc 1n
Lgnd ret 0 {lgnd}

* start the operating point
* start.spice names its nets below xpa, so it is read inside this subcircuit.
.include start.spice
.ends vanlume_env

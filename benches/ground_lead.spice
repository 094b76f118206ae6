Vanlume common port-ground lead
* Both ports return to the bench's ground, so the down-bond {lgnd} from the chip's vss is one
* lead shared by the input, the output and the supply.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
sp lin 1991 0.1e9 20e9 0
wrs2p sp.s2p
.endc
.end

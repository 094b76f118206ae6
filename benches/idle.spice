Vanlume core idle current
* The core alone has no DC path for the stack or M3, so the top level's inductors and leads
* load it. The ports see 50 ohm.
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

* start the operating point beside xpa
.include start.spice

Xpa p1 p2 vdd 0 en pd ref pass join vanlume
Ren en vdd 1k
Rpd pd 0 1k
Rref ref vdd 1k
Rpass pass vdd 1k
Rjoin join vdd 1k
Vdd vdd 0 {vdd}
R1 p1 0 50
R2 p2 0 50

.save i(vdd)
.options method=gear reltol=1e-4
.control
tran 10p 20n 0 50p
let isup = -i(vdd)
meas tran isup_avg avg isup from=10n to=20n
let idd_ma = isup_avg * 1000
print idd_ma
.endc
.end

Vanlume startup: bias start-up of the whole amplifier from a 10 us supply ramp
* vdd rises from 0 to {vdd} in 10 us from rest (every node at 0 V, uic). The figure idd_ma
* is the least supply current over the microsecond that ends 2 us after the ramp, and it is
* printed as 0 when that window's mean is off the operating point's current by over 3% or
* its current ripples by over 2% (design review DR8). The operating point is solved first
* with the supply at {vdd}, and is the one that every RF bench starts from.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice
.include ../ip/wires.spice

Xenv p1 p2 ret vsup vanlume_env
* dc value for the operating point; the ramp for the transient
Vsup vsup 0 dc {vdd} PWL(0 0 10u {vdd})
Rsrc p1 ret 50
Rload p2 ret 50

.save i(vsup)
.options method=gear reltol=1e-4
.control
op
let iop = -i(vsup)
tran 5n 12u 0 20n uic
let isup = -i(vsup)
meas tran imin min isup from=11u to=12u
meas tran imax max isup from=11u to=12u
meas tran iavg avg isup from=11u to=12u
let iop_ma = op1.iop * 1000
let off_op = abs(iavg - op1.iop) / op1.iop
let ripple = (imax - imin) / iavg
let idd_ma = imin * 1000
if off_op > 0.03
  let idd_ma = 0
end
if ripple > 0.02
  let idd_ma = 0
end
print iop_ma off_op ripple idd_ma
.endc
.end

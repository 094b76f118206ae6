Vanlume start-up
* vdd rises from 0 to {vdd} in {ramp} (10 us for the row) from rest, every node at 0 V (uic),
* and with ramp=0 it is at {vdd} from t = 0. idd_ma is the least supply current over the
* microsecond that ends 2 us after the ramp, or 0 where that window's mean is off the
* operating point's current by over 3% or ripples by over 2%, or where the operating point
* draws under 1 mA.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

.param ramp=10u

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
* dc value for the operating point; the ramp for the transient
Vsup vsup 0 dc {vdd} PWL(0 {vdd*(1-sgn(ramp))} {max(ramp, 1n)} {vdd})
Rsrc p1 ret 50
Rload p2 ret 50

* the ramp's length, read back by the control block
Vramp ramp_len 0 {ramp}
Rramp ramp_len 0 1meg

.save i(vsup) v(ramp_len)
.options method=gear reltol=1e-4
.control
op
let iop = -i(vsup)
let ramp = v(ramp_len)
let tstop = ramp + 2u
let ta = ramp + 1u
* Take 20 ns steps at most, and ramp/20000 on a ramp over 400 us.
let tmax = 20n
if ramp > 400u
  let tmax = ramp / 20000
end
set window_start = $&ta
set window_end = $&tstop
tran 5n $&tstop 0 $&tmax uic
let isup = -i(vsup)
meas tran isup_min min isup from=$window_start to=$window_end
meas tran isup_max max isup from=$window_start to=$window_end
meas tran isup_avg avg isup from=$window_start to=$window_end
let iop_ma = op1.iop * 1000
let off_op = abs(isup_avg - op1.iop) / op1.iop
let ripple = (isup_max - isup_min) / isup_avg
let idd_ma = isup_min * 1000
if off_op > 0.03
  let idd_ma = 0
end
if ripple > 0.02
  let idd_ma = 0
end
* An operating point under 1 mA is a failed one or the zero state, so nothing it is compared
* with can pass: at slow_cold one mismatch sample's failed point read -33 pA.
if op1.iop < 1e-3
  let idd_ma = 0
end
print iop_ma off_op ripple idd_ma
.endc
.end

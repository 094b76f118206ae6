Vanlume duty-cycled pulses
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

* window centres and pd's rise
* The first window follows 20 ns of standby, the second 1 us, and the third 2 us after pd
* has been high for 1.1 us. The always-on run moves the first pulse to 8 ns; the others
* then lie past its end.
.param on=0
.param tp1=24n tp2=1029n tpd=1041n tp3=4144n

Xenv p1 p2 ret vsup en pd vanlume_env
Vsup vsup 0 {vdd}

* en and pd, 100 ps edges through the environment's 1 kohm
Ven en ret PWL(0 {vdd} 0.95n {vdd} 1.05n {on*vdd}
+ {tp1-3.05n} {on*vdd} {tp1-2.95n} {vdd} {tp1+1.95n} {vdd} {tp1+2.05n} {on*vdd}
+ {tp2-3.05n} {on*vdd} {tp2-2.95n} {vdd} {tp2+1.95n} {vdd} {tp2+2.05n} {on*vdd}
+ {tp3-3.05n} {on*vdd} {tp3-2.95n} {vdd} {tp3+1.95n} {vdd} {tp3+2.05n} {on*vdd})
Vpd pd ret PWL(0 0 {tpd-0.05n} 0 {tpd+0.05n} {(1-on)*vdd} {tpd+1099.95n} {(1-on)*vdd} {tpd+1100.05n} 0)

* the pulse bench's Gaussian pulse, once a window
* Clip the exponent, since exp(-7200) at the operating point stalls it.
.func burst(tc) {0.06325 * exp(-0.5*min(((time-tc)/0.2n)^2, 400)) * cos(2*3.14159265358979*6e9*(time-tc))}
Bsrc emf ret V = burst(tp1) + burst(tp2) + burst(tp3)
Rsrc emf p1 50
Rload p2 ret 50

.save v(emf) v(p2) v(ret) v(en) v(pd) v(vsup) i(vsup) v(xenv.vddc)
.options method=gear reltol=1e-4 noopiter

.control
set wr_singlescale
set wr_vecnames

* duty cycled
tran 10p 4154n 0 5n
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
let en = v(en) - v(ret)
let pd = v(pd) - v(ret)
let isup = -i(vsup)
let vsup = v(vsup)
let vcore = v(xenv.vddc) - v(ret)
wrdata duty.txt emf rfout en pd isup vsup vcore

* always on
* Reset the same circuit, which keeps its mismatch draw, so that the gain loss is the duty
* cycling's alone.
alterparam on=1
alterparam tp1=8n
reset
tran 10p 14n 0 1n
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
wrdata duty_on.txt emf rfout
.endc
.end

Vanlume held bias
* The amplifier starts always on, spends 1 us in standby on its held bias, and wakes for the
* pulse with en high from 3.0 ns before its centre to 2.0 ns after.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

.param tp=1004n
.include window.spice

* en and pd, 100 ps edges through the environment's 1 kohm
Ven en ret PWL(0 {vdd} 0.95n {vdd} 1.05n {on*vdd} {tp-3.05n} {on*vdd} {tp-2.95n} {vdd} {tp+1.95n} {vdd} {tp+2.05n} {on*vdd})
Vpd pd ret 0

.control
set wr_singlescale
set wr_vecnames

* duty cycled
tran 10p 1014n 0 5n
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
let en = v(en) - v(ret)
let isup = -i(vsup)
let vsup = v(vsup)
let vcore = v(xenv.vddc) - v(ret)
wrdata hold.txt emf rfout en isup vsup vcore

* always on
alterparam on=1
alterparam tp=8n
reset
tran 10p 14n 0 1n
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
wrdata hold_on.txt emf rfout
.endc
.end

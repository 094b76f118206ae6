Vanlume held bias
* The duty-cycled copy starts always on, spends 1 us in standby on its held bias, and wakes
* for the pulse with en high from 3.0 ns before its centre to 2.0 ns after.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

.param tp=1004n
.include window.spice

* en and pd, 100 ps edges through the environment's 1 kohm
Ven en ret PWL(0 {vdd} 0.95n {vdd} 1.05n 0 {tp-3.05n} 0 {tp-2.95n} {vdd} {tp+1.95n} {vdd} {tp+2.05n} 0)
Vpd pd ret 0

.control
set wr_singlescale
set wr_vecnames
tran 10p 1014n 0 200p
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
let rfout_on = v(q2) - v(rq)
let en = v(en) - v(ret)
let isup = -i(vsup)
let vsup = v(vsup)
let vcore = v(xenv.vddc) - v(ret)
wrdata hold.txt emf rfout rfout_on en isup vsup vcore
.endc
.end

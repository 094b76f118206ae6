Vanlume stepped tone for the model
* Eight plateaus of 2 ns at 6 GHz after 0.1 ns ramps, from -25 to +3 dBm available. The
* model's fit takes the fundamental and the supply current over the last half of each.
.include ../benches/env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
* EMF amplitude in volts at each plateau (dBm available):
*   -25 0.03557  -14 0.12619  -11 0.17825  -8 0.25179  -5 0.35566  -2 0.50238
*     0 0.63246   +3 0.89337
Bamp amp 0 V = pwl(time, 0n, 0, 1n, 0, 1.1n, 0.03557, 3n, 0.03557, 3.1n, 0.12619,
+ 5n, 0.12619, 5.1n, 0.17825, 7n, 0.17825, 7.1n, 0.25179, 9n, 0.25179, 9.1n, 0.35566,
+ 11n, 0.35566, 11.1n, 0.50238, 13n, 0.50238, 13.1n, 0.63246, 15n, 0.63246, 15.1n, 0.89337,
+ 17n, 0.89337)
Bsrc emf ret V = v(amp) * sin(2*3.14159265358979*6e9*time)
Rsrc emf p1 50
Rload p2 ret 50

.save v(emf) v(p2) v(ret) v(vsup) i(vsup)
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 1p 17n 0 4p
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
let isup = -i(vsup)
let vsup = v(vsup)
wrdata tone.txt emf rfout isup vsup
.endc
.end

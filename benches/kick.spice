Vanlume kick
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

.param kick=0.5m

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
Rsrc p1 ret 50
Rload p2 ret 50

* kick d2, then g3
* Each kick is a 20 ps triangle of {kick} peak, flat in spectrum to about 20 GHz, so it excites
* every mode. It is a PWL because a PULSE of zero width holds its peak to the end of the run.
Id2 ret xenv.xpa.d2 PWL(0 0 1n 0 1.01n {kick} 1.02n 0)
Ig3 ret xenv.xpa.g3c PWL(0 0 11n 0 11.01n {kick} 11.02n 0)

.save v(ret) v(p2) v(vsup) v(xenv.xpa.d2) v(xenv.xpa.g3c) i(vsup) @id2[current] @ig3[current]
.options method=gear reltol=1e-4
.tran 1p 21n 0 2p
.control
set wr_singlescale
set wr_vecnames
run
let kick_d2 = @id2[current]
let kick_g3 = @ig3[current]
let d2 = v(xenv.xpa.d2) - v(ret)
let g3 = v(xenv.xpa.g3c) - v(ret)
let rfout = v(p2) - v(ret)
let isup = -i(vsup)
let vsup = v(vsup)
wrdata kick.txt kick_d2 kick_g3 d2 g3 rfout isup vsup
.endc
.end

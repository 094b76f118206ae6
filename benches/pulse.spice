Vanlume pulse gain
* EMF = A exp(-(t-t0)^2 / (2 sigma^2)) cos(2 pi 6 GHz (t-t0)) behind 50 ohm, sigma 0.2 ns,
* t0 3 ns, A = 63.25 mV for -20 dBm of peak available power. meas.pulse takes the idle
* power before the pulse and refuses a record that rings after it.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
* the bench's signal source, behind 50 ohm, returning at the chip's vss pad
Bsrc emf ret V = 0.06325 * exp(-0.5*((time-3n)/0.2n)^2) * cos(2*3.14159265358979*6e9*(time-3n))
Rsrc emf p1 50
Rload p2 ret 50

.save v(emf) v(p2) v(ret) v(vsup) i(vsup)
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
* Take steps of 3 ps at most, 55 a carrier cycle: against 2 ps the gain moves by 0.02 dB
* at typ, and a run takes two thirds of the time.
tran 1p 10n 0 3p
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
let isup = -i(vsup)
let vsup = v(vsup)
wrdata pulse.txt emf rfout isup vsup
.endc
.end

Vanlume output compression
* Plateaus of 2 ns (12 cycles) after 0.1 ns ramps, scaled by {stretch}; meas.compression
* takes the fundamental over the last half of each. M3's idle current is the current in L6
* over the first nanosecond, which leaves out the 0.3 mA that Rd3 takes across L6.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
* EMF amplitude in volts at each plateau (dBm available):
*   -25 0.03557  -13 0.14159  -12 0.15887  -11 0.17825  -10 0.20000   -9 0.22440
*    -8 0.25179   -7 0.28251   -6 0.31698   -4 0.39905   -2 0.50238    0 0.63246
*    +2 0.79621   +5 1.12468
Bamp amp 0 V = pwl(time/{stretch}, 0n, 0, 1n, 0, 1.1n, 0.03557, 3n, 0.03557, 3.1n, 0.14159,
+ 5n, 0.14159, 5.1n, 0.15887, 7n, 0.15887, 7.1n, 0.17825, 9n, 0.17825, 9.1n, 0.20000,
+ 11n, 0.20000, 11.1n, 0.22440, 13n, 0.22440, 13.1n, 0.25179, 15n, 0.25179, 15.1n, 0.28251,
+ 17n, 0.28251, 17.1n, 0.31698, 19n, 0.31698, 19.1n, 0.39905, 21n, 0.39905, 21.1n, 0.50238,
+ 23n, 0.50238, 23.1n, 0.63246, 25n, 0.63246, 25.1n, 0.79621, 27n, 0.79621, 27.1n, 1.12468,
+ 29n, 1.12468)
* the bench's signal source: EMF = amplitude x 6 GHz sine, behind 50 ohm, returning at ret
Bsrc emf ret V = v(amp) * sin(2*3.14159265358979*6e9*time)
Rsrc emf p1 50
Rload p2 ret 50

.save v(emf) v(p1) v(p2) v(ret) v(xenv.xpa.d3) v(xenv.xpa.g3c) v(xenv.xpa.xl6.m) v(xenv.xpa.d3l)
.options method=gear reltol=1e-4
.param stretch=1
* Stop after seven plateaus, at -8 dBm, because the strong plateaus cost the most and the 1 dB
* point lies between -12.2 and -9.6 dBm available at every corner and sample. Set plateaus=14
* for the whole curve up to +5 dBm.
.param plateaus=7
.tran 1p {(1n + 2n*plateaus)*stretch} 0 4p
.control
set wr_singlescale
set wr_vecnames
run
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
let vd3 = v(xenv.xpa.d3) - v(ret)
let vg3 = v(xenv.xpa.g3c) - v(ret)
* current in L6 from the voltage across its series loss resistor, w0 L6 / 24
let i_l6 = (v(xenv.xpa.xl6.m) - v(xenv.xpa.d3l)) / (2*3.14159265*6e9*@l.xenv.xpa.xl6.lmain[inductance]/24)
meas tran m3_idle_a avg i_l6 from=0.2n to=1n
let m3_idle_ma = m3_idle_a * 1000
print m3_idle_ma
wrdata p1db.txt emf rfout vd3 vg3
.endc
.end

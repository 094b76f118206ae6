* Vanlume bias start-up
* vdd ramps from 0 in 10 us from the zero state (uic); the drains of M1 and M3 ramp with it.
.include ../../ip/bias.spice

.param vdd=1.2

Vdd  vdd 0 pwl(0 0 10u {vdd})       $ the block's supply
Vd1  d1 0 pwl(0 0 10u 0.45)         $ M1 drain, where the stack holds it
Vd3  d3 0 pwl(0 0 10u {vdd})        $ M3 drain, at vdd through its choke

Xbias vb1 vb3 vn vp vdd 0 0 vdd 0 0 vanlume_bias

XR1  vb1 g1 0 rppd w=2u l=0.6u b=0   $ 100 ohm gate feed of M1
XM1  d1 g1 0 0 sg13_lv_nmos w=108u l=0.13u ng=54 ad=21.6p as=22.4p pd=21.6u ps=26.4u
XR3  vb3 g3 0 rppd w=1u l=1u b=0     $ ~300 ohm gate feed of M3
XM3  d3 g3 0 0 sg13_lv_nmos w=136u l=0.13u ng=68 ad=27.2p as=28p pd=27.2u ps=32u

.save i(Vdd) i(Vd1) i(Vd3)

.control
tran 10n 12u 0 20n uic
* source currents are negative when delivered: the least delivered current is the max
meas tran im1_least max i(Vd1) from=11u to=12u
meas tran im3_least max i(Vd3) from=11u to=12u
meas tran im3_most  min i(Vd3) from=11u to=12u
meas tran ibias_least max i(Vdd) from=11u to=12u
let i_m1_ma = -1e3*im1_least
let i_m3_ma = -1e3*im3_least
let i_bias_ma = -1e3*ibias_least
let i_m3_ripple_ma = 1e3*(im3_least - im3_most)
print i_m1_ma i_m3_ma i_bias_ma i_m3_ripple_ma
.endc
.end

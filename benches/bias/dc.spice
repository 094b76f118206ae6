* Vanlume bias operating point
* M1's drain is held at 0.45 V, where the stack holds it; M3's drain is at vdd. Currents are
* averaged at the end of a 5 us transient, so a failed .op cannot pass unseen.
.include ../../ip/bias.spice

.param vdd=1.2

Vdd  vdd 0 {vdd}                    $ the block's own supply
Vd1  d1 0 0.45                      $ M1 drain, where the stack holds it
Vd3  d3 0 {vdd}                     $ M3 drain at vdd, through its choke

Xbias vb1 vb3 vn vp vdd 0 0 vdd 0 0 vanlume_bias

XR1  vb1 g1 0 rppd w=2u l=0.6u b=0   $ 100 ohm gate feed of M1
XM1  d1 g1 0 0 sg13_lv_nmos w=108u l=0.13u ng=54 ad=21.6p as=22.4p pd=21.6u ps=26.4u
XR3  vb3 g3 0 rppd w=1u l=1u b=0     $ ~300 ohm gate feed of M3
XM3  d3 g3 0 0 sg13_lv_nmos w=136u l=0.13u ng=68 ad=27.2p as=28p pd=27.2u ps=32u

.save i(Vdd) i(Vd1) i(Vd3) v(vb1) v(vb3)

.control
tran 10n 5u
meas tran im1 avg i(Vd1) from=4.5u to=5u
meas tran im3 avg i(Vd3) from=4.5u to=5u
meas tran ibias avg i(Vdd) from=4.5u to=5u
meas tran vb1_avg avg v(vb1) from=4.5u to=5u
meas tran vb3_avg avg v(vb3) from=4.5u to=5u
let i_m1_ma = -1e3*im1
let i_m3_ma = -1e3*im3
let i_bias_ma = -1e3*ibias
let vb1 = vb1_avg
let vb3 = vb3_avg
print i_m1_ma i_m3_ma i_bias_ma vb1 vb3
.endc
.end

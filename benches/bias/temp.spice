* Vanlume bias over temperature
* A DC sweep cannot run the start-up, and the zero state is a DC solution by design, so the
* nodeset puts the first point on the running state.
.include ../../ip/bias.spice

.param vdd=1.2

Vdd  vdd 0 {vdd}                    $ the block's own supply
Vd1  d1 0 0.45                      $ M1 drain, where the stack holds it
Vd3  d3 0 {vdd}                     $ M3 drain at vdd

Xbias vb1 vb3 vn vp vdd 0 0 vdd 0 0 vanlume_bias

XR1  vb1 g1 0 rppd w=2u l=0.6u b=0   $ 100 ohm gate feed of M1
XM1  d1 g1 0 0 sg13_lv_nmos w=108u l=0.13u ng=54 ad=21.6p as=22.4p pd=21.6u ps=26.4u
XR3  vb3 g3 0 rppd w=1u l=1u b=0     $ ~300 ohm gate feed of M3
XM3  d3 g3 0 0 sg13_lv_nmos w=136u l=0.13u ng=68 ad=27.2p as=28p pd=27.2u ps=32u

.nodeset v(xbias.vn)=0.45 v(xbias.vp)=0.65 v(xbias.su)=1 v(xbias.ns)=0.1 v(xbias.a)=0.25 v(xbias.sb)=0.6 v(xbias.pc)=0.6

.control
dc temp -40 105 5
let im1 = -1e3*i(Vd1)
let im3 = -1e3*i(Vd3)
let ib  = -1e3*i(Vdd)
let i_m1_min_ma = vecmin(im1)
let i_m1_max_ma = vecmax(im1)
let i_m3_min_ma = vecmin(im3)
let i_m3_max_ma = vecmax(im3)
let i_bias_max_ma = vecmax(ib)
let i_m3_at_m40_ma = im3[0]
let i_m3_at_105_ma = im3[29]
print i_m1_min_ma i_m1_max_ma i_m3_min_ma i_m3_max_ma i_bias_max_ma i_m3_at_m40_ma i_m3_at_105_ma
.endc
.end

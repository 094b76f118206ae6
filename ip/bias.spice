* vanlume_bias: constant-gm bias with start-up for Vanlume (IHP SG13G2, sg13_lv)
*
* Ports: vb1 (gate bias of M1, fed through R1), vb3 (gate bias of M3, fed through R3), vdd, vss.
*
* Core: a self-biased constant-gm loop (beta multiplier), MN1 : MN2a-d = 1 : 4 with RS in
* the common source of the four, pmos mirror MP1/MP2 1:1. Its current I0 (about 55 uA at
* typ) goes as 1/(mu Cox RS^2), so a device fed a copy has gm ~ 1/RS (rppd), and gains set
* by rppd loads track it (DR4). I0 alone sets M1's current (vb1).
*
* M3's current (vb3) is set by three shares summed in its reference MR3 (DR6):
*   PTAT-like:  MP4, a copy of I0 (falls to ~0.5x at slow_cold);
*   CTAT-like:  MP5, a copy of Vgs(MV)/RC from a loop slaved to the core; MV sits near weak
*               inversion, so its Vgs follows Vth: it rises when cold and at the ss corner;
*   supply:     MSS takes (vdd - Vgs)/RSD from MR3, so MR3 falls as vdd rises; it cancels
*               M3's own gain with vdd (M3's drain sits at vdd, MR3's at vb3: DIBL).
* The CTAT share carries about two thirds of MR3's net current; the mix holds M3 within
* about 2% over the four corners.
*
* Zero state: RPD holds vn at vss. Near zero the loop's gain is set by leakage, and RPD's
* conductance is sized against MN2's leakage at 105 C; the loop cannot leave zero by itself.
* Only the start-up device MS1 leaves it: it feeds vn while su is low, i.e. while the core
* is off; once the core runs, MS2 (a copy of I0) lifts su and MS1 is off (Vsg = 0).
* The slaved CTAT loop has no start-up of its own: MZ holds it off unless the core feeds it.

.subckt vanlume_bias vb1 vb3 vn vp vdd vss

* --- constant-gm core ---
XMN1  vn vn vss vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ 60 um2 (DR4 >= 55); W/L=2.4: headroom at 1.08 V, -40 C, and low leakage at 105 C
XMN2a vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ unit 1 of 4 (K=4), each as MN1: separate mismatch draws
XMN2b vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ unit 2 of 4
XMN2c vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ unit 3 of 4
XMN2d vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u   $ unit 4 of 4
XRS   ns vss vss rppd w=1u l=10u b=0                                                    $ 2.6k: I0 = 2(1-1/sqrt4)^2/(beta RS^2), ~55 uA at typ
XMP1  vp vp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u    $ mirror diode; the unit pmos: 10u fingers (~14 uA each), l=1u for output resistance
XMP2  vn vp vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u    $ 1:1 with MP1, feeds MN1
XRPD  vn vss vss rppd w=0.5u l=120u b=0                                                 $ 62k: holds the zero state (8 uA at the op); 50k-90k hold and run at all corners, 62k balances the two

* --- start-up ---
XMS1  vn su vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ START-UP DEVICE: feeds vn while su is low (core off); W/L=2 lifts vn past RPD at slow_cold
XMS2  su vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u     $ senses the core: one unit finger (I0/4) lifts su, turning MS1 off
XMS3  su vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-down of su (<1 uA), the only start-up current once running

* --- M1 mirror: vb1 ---
XMP3  vb1 vp vdd vdd sg13_lv_pmos w=76u l=1u ng=8 as=15.47p ad=15.47p ps=86u pd=86u       $ 7.6/4 x I0 into MR1: M1 at 5 mA
XMR1  vb1 vb1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one finger of M1 (2u/0.13u): M1 is 54 of these
XC1   vb1 vss cap_cmim w=64u l=64u                                                       $ 6.1 pF: under 7 ohm at 4 GHz, RF ground for R1

* --- M3 mirror: vb3 ---
XMP4  vb3 vp vdd vdd sg13_lv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u        $ PTAT share: 5/4 x I0
XMP5  vb3 pc vdd vdd sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ CTAT share: 16/3 x Vgs(MV)/RC
XMSS  vb3 nd vss vss sg13_lv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u   $ supply share, taken from MR3: 4 x MSD; l=2u for a steady ratio at Vds = vb3
XMR3  vb3 vb3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one finger of M3 (2u/0.13u): M3 is 68 of these
XC3   vb3 vss cap_cmim w=64u l=64u                                                       $ 6.1 pF: RF ground for R3
XMSD  nd nd vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ diode of the supply share: (vdd - Vgs)/RSD, ~15 uA
XRSD  vdd nd vss rppd w=0.5u l=103u b=0                                                 $ 53k: sets the supply share (passive: also pulls vb3 down while the core is off)

* --- CTAT share: Vgs(MV)/RC, a loop slaved to the core ---
XMP6  sb vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u     $ I0/4 bias for MV: low gm(MV), so the loop needs less compensation
XMV   sb a vss vss sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u    $ wide, near weak inversion: its Vgs follows Vth (CTAT) more than I0
XMZ   sb vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ always-on weak pull-down (<1 uA): holds the slaved loop off while the core is off
XCB   sb vss cap_cmim w=52u l=52u                                                         $ 4 pF: dominant pole of the slaved loop (0.6 pF oscillated at typ and fast_cold)
XMF   pc sb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ loop driver; its high Vov lowers the loop gain
XMP7  pc pc vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u     $ diode of the CTAT mirror
XMP8  a pc vdd vdd sg13_lv_pmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u      $ 1:1 with MP7, into RC
XRC   a vss vss rppd w=1u l=28u b=0                                                      $ 7.2k: Vgs(MV)/RC ~ 30 uA

.ends vanlume_bias

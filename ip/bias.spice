* Vanlume bias: constant-gm core, start-up and the M1 and M3 references
*
* I0 (the core, about 56 uA at typ) rises with temperature as 1/(mu Cox RS^2); Ic = Vgs(MV)/RC
* falls with it. Each RF reference sums copies of both, which holds M1 within 3.4-5.1 mA and
* M3 within a few percent over process and temperature. Both still rise with low-R passives
* (about R^-1.4), so M1 is sized for 50 mV of Vds - Vdsat at ss, 105 C, 1.08 V with bcs.
* MSS takes a supply share from M3's reference, which cancels M3's drain at vdd against its
* reference's at vb3.
*
* Zero state: RPD holds vn at vss against leakage up to 105 C, so the core cannot leave zero by
* itself. Only MS1 starts it, while su is low. MZ holds the slaved Ic loop off meanwhile.

.subckt vanlume_bias vb1 vb3 vn vp vdd vss pd_i pd_b refs_n pass_n

* constant-gm core
XMN1  vn vn vss vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u           $ 60 um2 for matching; W/L 2.4 for headroom at -40 C and low leakage at 105 C
XMN2a vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u           $ unit 1 of 4 (K = 4), as MN1, separate draws
XMN2b vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u           $ unit 2 of 4
XMN2c vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u           $ unit 3 of 4
XMN2d vp vn ns  vss sg13_lv_nmos w=12u l=5u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u           $ unit 4 of 4
XRS   ns vss vss rppd w=1u l=10u b=0                                                             $ 2.6k: I0 = 2(1-1/sqrt4)^2/(beta RS^2), ~56 uA at typ
XMP1  vp vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=8 as=2.275p ad=1.9p ps=12.95u pd=10.38u       $ diode; 10u unit fingers at I0/8: low Vov keeps MN2 saturated at ss, 105 C, 1.08 V; m = fingers, as ng = 8 would carry one finger's gate fringe
XMP2  vn vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=8 as=2.275p ad=1.9p ps=12.95u pd=10.38u       $ 1:1 with MP1, feeds MN1
XRPD  vn vss vss rppd w=0.5u l=120u b=0                                                          $ 62k holds the zero state at 105 C; 50k-90k hold and run at every corner

* start-up
XMS1  vn su s1 vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ start-up device: feeds vn while su is low; W/L 2 lifts vn past RPD at slow_cold
XMS2  su vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=1.9p ps=20.68u pd=10.38u         $ I0/4 lifts su once the core runs, turning MS1 off
XMS3  su vdd vss vss sg13_lv_nmos w=0.15u l=6u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ 2-7 uA pull-down of su: outweighs MS2's leakage during the ramp at 105 C

* M1 reference (vb1)
XMP3  ir1 vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=19 as=1.979p ad=1.979p ps=10.92u pd=10.92u   $ I0 share: 19/8 x I0
XMP9  ir1 pc vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=21 as=1.971p ad=1.971p ps=10.87u pd=10.87u   $ Ic share: 7 x Ic; the mix of the two flattens M1 over process and temperature
XMR1a vr1 vr1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ one finger of M1 each (54:4): four draws for a smaller spread
XMR1b vr1 vr1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR1c vr1 vr1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR1d vr1 vr1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1   vb1 vss cap_cmim w=64u l=64u                                                               $ 6.1 pF: under 7 ohm at 4 GHz, RF ground for R1

* M3 reference (vb3)
XMP4  ir3 vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=39 as=1.938p ad=1.938p ps=10.64u pd=10.64u   $ I0 share: 39/8 x I0
XMP5  ir3 pc vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=63 as=1.924p ad=1.924p ps=10.54u pd=10.54u   $ Ic share: 21 x Ic
XMSS  vr3 nd vss vss sg13_lv_nmos w=4u l=2u ng=1 m=16 as=0.835p ad=0.76p ps=4.918u pd=4.38u      $ supply share: 16 x MSD taken from MR3; l=2u for a steady ratio at Vds = vb3
XMR3a vr3 vr3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ one finger of M3 each (68:4): four draws for a smaller spread
XMR3b vr3 vr3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR3c vr3 vr3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR3d vr3 vr3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3   vb3 vss cap_cmim w=64u l=64u                                                               $ 6.1 pF: RF ground for R3
XMSD  nd nd vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              $ diode of the supply share, (vdd - Vgs)/RSD ~ 15 uA
XRSD  sd nd vss rppd w=0.5u l=103u b=0                                                          $ 53k sets the supply share; also pulls vb3 down while the core is off

* Ic = Vgs(MV)/RC, a loop slaved to the core
XMP6  sb vp vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=1.9p ps=20.68u pd=10.38u         $ I0/4 for MV: low gm(MV), so the loop needs less compensation
XMV   sb a vss vss sg13_lv_nmos w=10u l=1u ng=1 m=4 as=2.65p ad=1.9p ps=15.53u pd=10.38u         $ wide, near weak inversion: its Vgs follows Vth rather than I0
XMZ   sb vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ weak pull-down (<1 uA): holds the loop off while the core is off
XCB   sb vss cap_cmim w=52u l=52u                                                                $ 4 pF: dominant pole of the loop (0.6 pF oscillated at typ and fast_cold)
XMF   pc sb vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ loop driver; its high Vov lowers the loop gain
XMP7  pc pc vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=3 as=2.4p ad=2.4p ps=13.81u pd=13.81u         $ diode of the Ic mirror, 10u unit fingers
XMP8  a pc vdd vdd sg13_lv_pmos w=10u l=1u ng=1 m=3 as=2.4p ad=2.4p ps=13.81u pd=13.81u          $ 1:1 with MP7, into RC
XRC   a vss vss rppd w=1u l=28u b=0                                                              $ 7.2k: Ic ~ 30 uA at typ


* reference switches
* The references are switched at their PMOS drains, where a switch needs only headroom, and
* their diodes are parted from the hold capacitors by PMOS passes, since an NMOS pass would
* not reach 0.83 V from a 1.08 V gate at ss, -40 C.
XSW1  vr1 refs_n ir1 vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=32 as=2.275p ad=1.9p ps=12.95u pd=10.38u $ 320 um: with its source at vr1 it still drops 10 mV, so MP3 and MP9 keep 75 mV over Vdsat at ss, 105 C, 1.03 V
XSW3  vr3 refs_n ir3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=20 as=0.42p ad=0.4p ps=2.84u pd=2.4u $ 0.9 mA for about 100 mV, its source being at vr3
XP1   vb1 pass_n vr1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=5 as=0.44p ad=0.4p ps=2.88u pd=2.4u   $ about 600 ohm; a wider pass puts more charge on the hold as it opens
XP3   vb3 pass_n vr3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=5 as=0.44p ad=0.4p ps=2.88u pd=2.4u   $ about 600 ohm

* power-down
XQS1  s1 pd_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ cuts MS1, which su low would leave on against XQN
XQSD  sd pd_i vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ cuts RSD's 15 uA
XQN   vn pd_i vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ core to its zero state
XQP   vp pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQC   pc pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQB   sb pd_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The hold pull-downs are stacks of two short devices: at ff, 105 C two 0.15u/1u leak 4.3 nA
* and two 0.15u/0.13u 0.3 nA, since the long devices leak more in this kit.
XQ1a  vb1 pd_i q1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ1b  q1 pd_i vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ3a  vb3 pd_i q3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XQ3b  q3 pd_i vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends vanlume_bias

* Vanlume enable logic

.subckt vanlume_enable en pd vp pd_i pd_b refs_n pass_n stack_n boost_n sr3_n k vdd vss

* power-down buffers
XNi3 pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi3 pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi4 pd_i pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ drives every power-down switch
XPi4 pd_i pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* on: en and not pd, one gate from the pin
XNa1 on_n en na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNa2 na1 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa1 on_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa2 on_n pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNo  on on_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ on drives eight gates and the stack's pull-down
XPo  on on_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2 as=0.44p ad=0.4p ps=2.88u pd=2.4u        $ m = fingers, as ng = 2 would carry one finger's gate fringe

* on delayed by about 1 ns
XNd1 dn on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ strong, so that the resistor sets the delay
XPd1 dn on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=2 as=0.44p ad=0.4p ps=2.88u pd=2.4u
XRd  dn dr vss rppd w=0.5u l=9.6u b=0                                                                 $ 5 kohm
XCd  dr vss cap_cmim w=11.5u l=11.5u                                                                  $ 0.2 pF: RC 1 ns
XNd2 dly dr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd2 dly dr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNd3 dly_n dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd3 dly_n dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost: on and not yet dly
XNb1 boost_n on nb1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb2 nb1 dly_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb1 boost_n on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb2 boost_n dly_n vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ weak: the boost lets go of g2 over about a nanosecond

* stack: on, or k still above its middle
* The stack stops only once M3 is nearly off, so that its transients do not reach rfout.
XNs3 kk_n k vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPs3 kk_n k vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNs4 kk kk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPs4 kk kk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNs1 stack_n on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ stack_n runs 0.15 pF of wire to R2's feed: the stack starts within 0.2 ns
XNs2 stack_n kk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPs1 stack_n on ps1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPs2 ps1 kk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* refresh ramp w: restarts after pd falls and at every periodic trip
* Each ramp runs from the bias core's vp, so none starts before the core runs.
XNw1 w pd_i vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNw2 w rtrip vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPw  w vp vdd vdd sg13_lv_pmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ about I0/96, 0.6 uA
XCw  w vss cap_cmim w=23.1u l=23.1u                                                                 $ 0.8 pF: t1 about 0.8 us, so the core and Ic have settled at ss, 105 C
* tp trips low on w, t1 in the middle: the pass switches close 150-200 ns after the references start.
XNp1 tp_n w vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPp1 tp_n w vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNp2 tp tp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPp2 tp tp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt1 t1_n w vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ long, for little crowbar current on the ramp
XPt1 t1_n w vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNt2 t1 t1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPt2 t1 t1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* init ramp w2: M3's gate island joins its hold for about 130 ns after t1
XNu  w2 t1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPu  w2 vp pu vdd sg13_lv_pmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu2 pu t1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCu  w2 vss cap_cmim w=10u l=10u                                                                    $ 0.15 pF: init about 130 ns, so b3 and the hold settle at ss, 105 C
XNu1 t2_n w2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPu1 t2_n w2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn1 init_n t1 nn1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNn2 nn1 t2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPn1 init_n t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPn2 init_n t2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNn3 init init_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPn3 init init_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* en-held ramp e: the references after about 100 ns of en, the pass switches 100 ns later
XNe  e on_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ empties Ce within 0.5 ns at ss, 105 C, so the holds part at once
XPe  e vp pe vdd sg13_lv_pmos w=1u l=1.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPe2 pe on_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCe  e vss cap_cmim w=11.5u l=11.5u                                                                 $ 0.2 pF
XNl1 el_n e vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ trips low on e
XPl1 el_n e vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNl2 el el_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPl2 el el_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNh1 elp_n e vss vss sg13_lv_nmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u               $ trips high on e
XPh1 elp_n e vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNh2 elp elp_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPh2 elp elp_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* periodic ramp r: a refresh every 50-100 us, held off while en is held and during a refresh
XNr1 r t2_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u             $ slow to empty r, so that rtrip holds w down until it is empty
XNr2 r el vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNr3 r pd_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XPr  r vp vdd vdd sg13_lv_pmos w=0.15u l=18u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u           $ about 6 nA
XCr  r vss cap_cmim w=18u l=18u                                                                     $ 0.5 pF
XNq1 rt_n r vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          $ long and narrow: r takes microseconds through the trip
XPq1 rt_n r vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNq2 rtrip rt_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPq2 rtrip rt_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* init: t1 and not t2; SR3 closed: init or elp
XNc1 sr3_n init vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNc2 sr3_n elp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPc1 sr3_n init pc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPc2 pc1 elp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNc3 sr3c sr3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPc3 sr3c sr3_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass switches: not pd and (tp and not t2, or elp, or SR3 closed)
* They open only after SR3 has, and the drain switches only after they have.
XNg1 ga_n tp ng1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNg2 ng1 t2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg1 ga_n tp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPg2 ga_n t2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg3 ga ga_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg3 ga ga_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg4 gy pd_b ng4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg5 ng4 ga vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg6 ng4 elp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg7 ng4 sr3c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPg4 gy pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPg5 gy ga pg5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPg6 pg5 elp pg6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPg7 pg6 sr3c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNg8 pass_c gy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPg8 pass_c gy vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNg9 pass_n pass_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPg9 pass_n pass_c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* passes closed, held 1 ns longer
* The drain switches wait a nanosecond after the passes open, since a pass opens only at the
* top of its gate's edge and the diode node falls as soon as its current stops.
XNe1 pcd_n pass_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPe1 pcd_n pass_c vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRe  pcd_n pcr vss rppd w=0.5u l=9.6u b=0                                                            $ 5 kohm
XCe2 pcr vss cap_cmim w=11.5u l=11.5u                                                                $ 0.2 pF
XNe2 pass_cd pcr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPe2x pass_cd pcr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* drain switches: not pd and (not t2, or el, or the passes closed)
XNf1 fy t2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf2 fy el vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf3 fy pass_cd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf1 fy t2_n pf1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPf2 pf1 el pf2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPf3 pf2 pass_cd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* refs_n = pd_i or fy
XNf4 fo fy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNf5 fo pd_i vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPf4 fo fy pf4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPf5 pf4 pd_i vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNf6 refs_n fo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPf6 refs_n fo vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kick: high while en and not pd, or SR3 closed
* k falls only once SR3 has opened, so that none of the kick reaches the hold. The gate
* takes en from the pin and drives the kick driver itself, one stage in all.
XNk1 kh_n en nk1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XNk2 nk1 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XNk6 kh_n sr3c vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPk1 pk1 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XPk2 pk1 pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XPk6 kh_n sr3c pk1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u

* kick driver and its shaper
XNk3 kf kh_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.44p ad=0.4p ps=2.88u pd=2.4u         $ the fall goes through Rkf
XRkf kd kf vss rppd w=1u l=4.6u b=0                                                                   $ 1.26 kohm: M3 stops over about 2 ns
* The driver's gate comes through Rgk, so that it opens over a few hundred ps and the kick's
* charge leaves the supply as a ramp, not a step.
XRgk kh_n khg vss rppd w=0.5u l=12u b=0                                                                $ 6.4 kohm into the driver's 0.1 pF gate: 3.1 kohm left 0.02 dB of glitch margin at fast_cold
XPk3 kd khg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=24 as=0.4p ad=0.4p ps=1.6u pd=1.6u          $ strong once open, so that the resistors set the rise
XRk1 kd k1 vss rppd w=2u l=0.79u b=0                                                                 $ 135 ohm
XCk1 k1 vss cap_cmim w=14.1u l=14.1u                                                                $ 0.3 pF
XRk2 k1 k vss rppd w=6u l=0.81u b=0                                                                  $ 46 ohm into k's 2 pF: with Rk1, M3 wakes over about 1 ns
* After dly a second path takes k1 the last few percent, so M3 has settled by the pulse at
* ss, 1.08 V, while the first path alone sets the ramp.
XNfa fa_n on nfa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfb nfa dly vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfa fa_n on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfb fa_n dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfc kg fa_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XRfc kg k1 vss rppd w=4u l=0.86u b=0                                                                  $ 72 ohm
* Once k is under its middle, M3 is nearly off and k1 may fall fast, so that M3's leakage
* settles within the standby time.
XNkr1 k1 kh_n nkr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNkr2 nkr kk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends vanlume_enable

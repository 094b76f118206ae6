* Vanlume enable gates

* Control pins
* Each pin has a weak pull to its inactive level, so an undriven core powers down.
.subckt vanlume_enable en pd ref pass join pd_i pd_b refs_n pass_n sr3_n vdd vss

* weak pulls
XWen en vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u         $ about 1 uA from a pin driven high (0.6-2.1 uA over the corners)
XWref ref vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWpass pass vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWjoin join vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XWpd pd vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u           $ holds pd high; 0.6 uA from vdd while pd is driven low

* power-down buffers
XNi3 pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPi3 pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNi4 pd_i pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ drives every power-down switch
XPi4 pd_i pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* drain switches: ref and not pd
XNr1 refs_n ref nr1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ 0.6 pF of switch gates: edges under 2 ns
XNr2 nr1 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPr1 refs_n ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPr2 refs_n pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pass switches: pass and not pd
XNp1 pass_n pass np1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNp2 np1 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPp1 pass_n pass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPp2 pass_n pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* b3 joined to its hold: join and not pd
XNj1 sr3_n join nj1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNj2 nj1 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPj1 sr3_n join vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPj2 sr3_n pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends vanlume_enable

* Stack switch drive, beside M2
.subckt vanlume_stack_drive en pd_b kk stack_n boost_n vb1 vdd vss

* on: en and not pd
XNa1 on_n en na1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNa2 na1 pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa1 on_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPa2 on_n pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNo on on_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPo on on_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* on delayed by about 1 ns
XNd1 dn on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPd1 dn on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRd dn dr vss rppd w=0.5u l=9.6u b=0                                                                $ 5 kohm
XCd dr vss cap_cmim w=11.5u l=11.5u                                                                 $ 0.2 pF: RC 1 ns
XNd2 dly dr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd2 dly dr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNd3 dly_n dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPd3 dly_n dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost: on and not yet dly
XNb1 boost_n on nb1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNb2 nb1 dly_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb1 boost_n on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb2 boost_n dly_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ lets go of g2 over a few hundred ps, once s2 has charged; l=1u still held g2 through the pulse at slow_cold

* stack: on, or k still above its middle
* The stack stops only once M3 is nearly off, so that its transients do not reach rfout.
XNs1 stack_n on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNs2 stack_n kk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPs1 stack_n on ps1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPs2 ps1 kk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vb1's charge at wake
* When the stack starts, d1 rises and M1's gate charge lifts g1's floating net, vb1 with it,
* by 4-7 mV; a refresh with the stack stopped left every later pulse about 0.3 dB loud at
* fast_cold. Cm takes the same charge back as on rises, and gives it again as on falls.
XNm cm on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPm cm on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCm vb1 cm cap_cmim w=4.5u l=4.5u                                                                   $ 30 fF against vb1's 8.5 pF: 4.3 mV for 1.2 V
.ends vanlume_stack_drive

* M3's kick, beside M3
* k is high while en or join is, and pd is not, so that b3 is joined to its hold with k
* where the window puts it.
.subckt vanlume_kick en sr3_n pd_b k kk vdd vss

* kick: en and not pd, or SR3 closed
* k falls only once SR3 has opened, so that none of the kick reaches the hold.
XNc1 sr3c sr3_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPc1 sr3c sr3_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNk1 kh_n en nk1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XNk2 nk1 pd_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XNk6 kh_n sr3c vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPk1 pk1 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XPk2 pk1 pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XPk6 kh_n sr3c pk1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u

* kick driver and its shaper
XNk3 kf kh_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.44p ad=0.4p ps=2.88u pd=2.4u         $ the fall goes through Rkf
XRkf kd kf vss rppd w=1.5u l=4.6u b=0                                                                 $ 840 ohm: M3 stops over about 1.5 ns; 630 ohm brought the sleep glitch to -20.1 dB at fast_cold
* The driver's gate comes through Rgk, so that it opens over about a nanosecond and the kick's
* charge leaves the supply as a ramp, not a step.
XRgk kh_n khg vss rppd w=0.5u l=9u b=0                                                                 $ 4.8 kohm into the driver's 0.2 pF gate: 3.2 kohm gave -19.2 dB of wake glitch at typ on the drawn core
XPk3 kd khg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=48 as=0.4p ad=0.4p ps=1.6u pd=1.6u          $ strong once open at every corner, so that the resistors set the rise
XRk1 kd k1 vss rppd w=2u l=0.79u b=0                                                                 $ 135 ohm
XCk1 k1 vss cap_cmim w=14.1u l=14.1u                                                                $ 0.3 pF
XRk2 k1 k vss rppd w=6u l=0.81u b=0                                                                  $ 46 ohm into k's 3.4 pF: with Rk1, M3 wakes over about 1 ns

* kick delayed by about 1 ns
XNe1 kon kh_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPe1 kon kh_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNe2 kdn kon vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPe2 kdn kon vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRe kdn kdr vss rppd w=0.5u l=9.6u b=0                                                                $ 5 kohm
XCe kdr vss cap_cmim w=11.5u l=11.5u                                                                 $ 0.2 pF: RC 1 ns
XNe3 kdly kdr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPe3 kdly kdr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* finisher
* After the delay a second path takes k1 the last few percent, so that k is within about 30 mV
* of the supply at the pulse's centre at ss, 1.08 V, while the first path alone sets the ramp.
XNfa fa_n kon nfa vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNfb nfa kdly vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfa fa_n kon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfb fa_n kdly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPfc kg fa_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=4 as=0.4p ad=0.4p ps=1.6u pd=1.6u
XRfc kg k1 vss rppd w=4u l=0.86u b=0                                                                  $ 72 ohm

* k above its middle
XNs3 kk_n k vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPs3 kk_n k vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNs4 kk kk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPs4 kk kk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Once k is under its middle, M3 is nearly off and k1 may fall fast, so that M3's leakage
* settles within the standby time.
XNkr1 k1 kh_n nkr vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNkr2 nkr kk_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vanlume_kick

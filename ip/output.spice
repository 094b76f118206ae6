* Vanlume output stage
.subckt vanlume_output g3 d3 rfout vb3 vdd vss sr3_n k pd_i
XM3 d3 g3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=68 as=0.4118p ad=0.4p ps=0.4706u pd=0.4u $ 11.2 mA at ~85 uA/um; its current-limited load line sets OP1dB; m = fingers, as ng = 68 would carry one finger's gate fringe
XR3 g3 b3 vss rppd w=2u l=1.83u b=0 m=1       $ 270 ohm gate feed from b3, also the real part that damps the interstage
XC4 d3 rfout cap_cmim w=32.8u l=32.8u         $ 1.6 pF series arm to rfout (-j16 ohm at 6 GHz); with L7 it absorbs the pad's 80 fF
XRd3 d3 vdd vss rppd w=2u l=1.44u b=0 m=1     $ 220 ohm across L6: with M3's rds it sets S22, and leaves M3's load line near 70 ohm

* M3's wake
* b3 floats in standby and k moves it: low, b3 sits about 0.5 V under vb3 and M3 is off;
* high, b3 returns to exactly vb3, so waking takes no charge from the hold.
* Charge sharing: b3's net holds Cr (4 pF), Ck (3.4 pF), C3's plate through L5 (0.29 pF) and
* Cgs3 (about 0.3 pF), 8 pF in all. SR3 is open whenever k moves, so b3 trades charge with Ck
* alone; at wake it returns to the voltage it had when SR3 opened, and the 6.1 pF hold gives
* none of it.
XSR3 b3 sr3_n vb3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=5 as=0.44p ad=0.4p ps=2.88u pd=2.4u     $ joins b3 to the hold while always on and for the init
XCr  b3 vss cap_cmim w=51.6u l=51.6u                                                            $ 4 pF: R3's RF ground; with less, mu from 1 GHz falls to 1.2
XCk  b3 k cap_cmim w=47.6u l=47.6u                                                              $ 3.4 pF: with b3's other 4.6 pF, b3 moves by 0.42 of k's swing
XQBa b3 pd_i qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ holds M3 off in pd
XQBb qb pd_i vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends vanlume_output

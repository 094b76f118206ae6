* vanlume_output: common-source output stage of Vanlume.
* Ports: g3 d3 rfout vb3 vdd vss.
* M3 is loaded by L6 (top) from vdd; C4 with L6 (and the optional L7 in the top) matches
* 50 ohm at rfout to about 100 ohm at d3. R3 feeds M3's gate from vb3.
.subckt vanlume_output g3 d3 rfout vb3 vdd vss
* M3: 11.6 mA typical (at least 9.5 mA at every corner: DR6) at ~85 uA/um; its current-limited
* load line sets OP1dB, +1.6 dBm at slow_hot.
XM3 d3 g3 vss vss sg13_lv_nmos w=136u l=0.13u ng=68 ad=27.2p as=28p pd=27.2u ps=32u
* R3: 270 ohm gate feed from vb3, also the real part that damps the interstage.
XR3 g3 vb3 vss rppd w=2u l=1.83u b=0 m=1
* C4: 1.6 pF series arm to rfout (-j16 ohm at 6 GHz); with L7 it absorbs the pad's 80 fF.
XC4 d3 rfout cap_cmim w=32.8u l=32.8u
* Rd3: 220 ohm damping across L6 from d3 to vdd; with M3's rds it sets the output's real
* part near 100 ohm (S22) and keeps M3's load line near 70 ohm for compression (DR6).
XRd3 d3 vdd vss rppd w=2u l=1.44u b=0 m=1
.ends vanlume_output

* Vanlume output stage
.subckt vanlume_output g3 d3 rfout vb3 vdd vss
XM3 d3 g3 vss vss sg13_lv_nmos w=136u l=0.13u ng=68 ad=27.2p as=28p pd=27.2u ps=32u   $ 11.2 mA at ~85 uA/um; its current-limited load line sets OP1dB
XR3 g3 vb3 vss rppd w=2u l=1.83u b=0 m=1      $ 270 ohm gate feed from vb3, also the real part that damps the interstage
XC4 d3 rfout cap_cmim w=32.8u l=32.8u         $ 1.6 pF series arm to rfout (-j16 ohm at 6 GHz); with L7 it absorbs the pad's 80 fF
XRd3 d3 vdd vss rppd w=2u l=1.44u b=0 m=1     $ 220 ohm across L6: with M3's rds it sets S22, and leaves M3's load line near 70 ohm
.ends vanlume_output

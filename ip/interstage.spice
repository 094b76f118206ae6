* Vanlume interstage
.subckt vanlume_interstage d2 y
XC3 d2 y cap_cmim w=14u l=14u    $ 294 fF DC block from M2's drain (vdd) to g3 (vb3); with L5 it steps d2 up into Cgs3 and R3, so M2 swings less at M3's compression
.ends vanlume_interstage

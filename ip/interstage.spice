* vanlume_interstage: the series-LC interstage of Vanlume, between M2's drain and M3's gate.
* Ports: d2 y.   d2 -C3- y -L5(top)- g3.
* C3 with L5 resonates against Cgs3 and R3 a little below the band's top, tilting the
* response up by about 1 dB to offset the output stage's roll-off.
.subckt vanlume_interstage d2 y
* C3: 250 fF series capacitor (DC block between M2's drain at vdd and g3 at vb3); with
* L5 (0.91 nH) it resonates near 6 GHz against Cgs3.
XC3 d2 y cap_cmim w=12.9u l=12.9u
.ends vanlume_interstage

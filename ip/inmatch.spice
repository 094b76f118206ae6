* Vanlume input match
.subckt vanlume_inmatch rfin n_in g1 vb1 vss
XC1 rfin n_in cap_cmim w=38.4u l=38.4u       $ 2.2 pF DC block, in series resonance with L1 (-j12 ohm at 6 GHz)
XR1 g1 vb1 vss rppd w=4u l=0.97u b=0 m=1     $ 79 ohm: terminates the input and feeds M1's gate from vb1; 4 um wide for matching, no DC current
.ends vanlume_inmatch

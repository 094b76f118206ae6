* Inductor with a Q of 12
* The kit has no inductor model. The loss at 6 GHz is split evenly between a parallel and a
* series resistance, so Q stays 11 to 12 across 4-8 GHz and the DC resistance is half the
* 6 GHz loss (w0 = 2 pi 6 GHz).
.subckt ind_q12 a b l=1n
Lmain a m {l}
Rpar a m {24*2*3.14159265*6e9*l}
Rser m b {2*3.14159265*6e9*l/24}
.ends ind_q12

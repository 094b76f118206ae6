* ind_q12: the project's lumped inductor model (the kit has none).
* Ports a b; parameter l (henry).
* Q is 12 at 6 GHz, split evenly between two losses so that Q stays 11 to 12
* across 4-8 GHz and the DC resistance is half the 6 GHz loss:
*   Rpar = 24 w0 L across L   (shunt loss, Q 24 at w0, rises below w0)
*   Rser = w0 L / 24 in series (series loss, Q 24 at w0, rises above w0)
* with w0 = 2 pi 6 GHz; 1/Q = 1/24 + 1/24 at w0.
.subckt ind_q12 a b l=1n
Lmain a m {l}
Rpar a m {24*2*3.14159265*6e9*l}
Rser m b {2*3.14159265*6e9*l/24}
.ends ind_q12

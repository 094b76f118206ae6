* Vanlume duty-cycled and always-on copies
* Each copy has its own supply and its own copy of the pulse bench's Gaussian pulse,
* centred at {tp}. The deck that includes this file drives en and pd.

* duty-cycled copy
Xenv p1 p2 ret vsup en pd vanlume_env
Vsup vsup 0 {vdd}
* The exponent is clipped, since exp(-7200) at the operating point stalls it.
Bsrc emf ret V = 0.06325 * exp(-0.5*min(((time-tp)/0.2n)^2, 400)) * cos(2*3.14159265358979*6e9*(time-tp))
Rsrc emf p1 50
Rload p2 ret 50

* always-on copy
Xon q1 q2 rq vsq vsq rq vanlume_env
Vsq vsq 0 {vdd}
Bsrq emq rq V = 0.06325 * exp(-0.5*min(((time-tp)/0.2n)^2, 400)) * cos(2*3.14159265358979*6e9*(time-tp))
Rsrq emq q1 50
Rloq q2 rq 50
.nodeset v(xon.xpa.vn)=0.45 v(xon.xpa.vp)={vdd-0.55}

* time steps
* A comb of 10 ps steps over the window holds the carrier to 16 points a cycle there, so the
* rest of the run may take long steps.
Vcomb comb 0 PULSE(0 1 {tp-4n} 1p 1p 9p 20p 500)
Rcomb comb 0 1k

.save v(emf) v(p2) v(ret) v(q2) v(rq) v(en) v(pd) v(vsup) i(vsup) v(xenv.vddc)
.options method=gear reltol=1e-4 noopiter

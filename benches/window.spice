* Vanlume duty-cycled window
* The deck that includes this file drives en and pd, and runs the same circuit twice: duty
* cycled, then always on with on=1 (en high and pd low throughout) and its pulse at 8 ns.
* One circuit keeps one mismatch draw for both runs, so the gain loss is the duty cycling's
* alone.
.param on=0
Xenv p1 p2 ret vsup en pd vanlume_env
Vsup vsup 0 {vdd}

* the pulse bench's Gaussian pulse, centred at {tp}
* The exponent is clipped, since exp(-7200) at the operating point stalls it.
Bsrc emf ret V = 0.06325 * exp(-0.5*min(((time-tp)/0.2n)^2, 400)) * cos(2*3.14159265358979*6e9*(time-tp))
Rsrc emf p1 50
Rload p2 ret 50

.save v(emf) v(p2) v(ret) v(en) v(pd) v(vsup) i(vsup) v(xenv.vddc)
.options method=gear reltol=1e-4 noopiter

* Vanlume operating-point start

* bias running
* The bias has a zero state and a threshold point that are DC solutions too. vn and vp are
* core ports, so this holds on the extraction; the startup deck shows that a ramp lands here.
.nodeset v(xpa.vn)=0.45 v(xpa.vp)={vdd-0.55}

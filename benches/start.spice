* Vanlume operating-point start

* bias running
* The bias has a zero state and a threshold point that are DC solutions too. vn and vp are
* core ports, so this holds on the extraction; the startup deck shows that a ramp lands here.
.nodeset v(xpa.vn)=0.45 v(xpa.vp)={vdd-0.55}

* enable cell always on
* With en high and pd low the ramps w, w2 and e charge to the supply and el holds r at 0.
* Without this guess, gmin and source stepping failed at slow_cold on the drawn core and
* ngspice fell back to a transient operating point. Guess only these four, because a guess at
* every enable net failed more often than none.
* The extraction names these nets xen_NAME and the schematic xen.NAME. ngspice warns of the
* other view's four and ignores them. The values are plain numbers because ngspice stops on an
* expression for a node that does not exist. 1.08 V is the lowest supply, which keeps each
* guess within the rail.
.nodeset v(xpa.xcore.xen_w)=1.08 v(xpa.xcore.xen_w2)=1.08 v(xpa.xcore.xen_e)=1.08 v(xpa.xcore.xen_r)=0
.nodeset v(xpa.xcore.xen.w)=1.08 v(xpa.xcore.xen.w2)=1.08 v(xpa.xcore.xen.e)=1.08 v(xpa.xcore.xen.r)=0

* vanlume_env: the one bench environment of Vanlume (architecture, "Corners, mismatch and
* the bench environment"; design review DR2). Ports: p1 (rfin pad), p2 (rfout pad), ret (the
* chip's vss, where each 50 ohm port of a deck returns at its own pad), vsup (the supply
* source of the deck, from bench ground).
* 20 fF of wire at rfin (the input comes from an on-chip driver); 80 fF of pad and ESD
* estimate at rfout; vdd from vsup through 1 nH and 0.1 ohm; the chip's vss to the bench
* ground through a {lgnd} down-bond that carries only the supply return.
.param lgnd=0.2n
.subckt vanlume_env p1 p2 ret vsup
Xpa p1 p2 vddc ret vanlume
Cwin p1 ret 20f
Cpad p2 ret 80f
Rbond vsup vb 0.1
Lbond vb vddc 1n
Lgnd ret 0 {lgnd}
.ends vanlume_env

* The self-biased bias has a zero state and a threshold point that are DC solutions too
* (design notes); a deck's operating point could land on either. This nodeset starts the
* DC solution near the running state (typical values; the solver moves on from them). vp is
* set below the supply, since a fixed 0.65 V put the solution at fs, 1.08 V, -40 C on the
* threshold point. The start-up deck shows that the supply ramp reaches the same state. Decks
* name the environment Xenv.
.nodeset v(xenv.xpa.vn)=0.45 v(xenv.xpa.vp)={vdd-0.55}

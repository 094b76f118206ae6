Vanlume duty-cycled pulses
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

* window and pin times
* en rises lead before each pulse's centre and falls lag after it. The run leaves always-on
* at 1 ns, then makes three windows: after 20 ns of standby (duty), after 1 us of standby
* with a refresh in it (hold), and 2 us after 1.1 us of power-down (powerdown). The always-on
* run moves the first pulse to 8 ns; the others then lie past its end.
.param on=0 lead=3n lag=2n
.param tp1={24n+lead} tp2={tp1+lag+1000n+lead} tpd={tp2+lag+10n} tup={tpd+1100n} tp3={tup+2000n+lead}
* the hold window's refresh, ended 400 ns before en rises
.param tr={tp2-lead-700n}

Xenv p1 p2 ret vsup en pd ref pass join vanlume_env
Vsup vsup 0 {vdd}

* the five pins, 100 ps edges, in the sequencer's order
* Leaving always-on, join opens first, then pass, then ref, then en. A refresh is ref, pass
* 120 ns later, join inside pass, and ref 20 ns after pass. After power-down the same order
* runs as the init, with the holds charged for 1.2 us. The always-on run holds every pin at
* its always-on level.
Vjoin join ret PWL(0 {vdd} {1n-0.05n} {vdd} {1n+0.05n} {on*vdd} {tr+140n-0.05n} {on*vdd}
+ {tr+140n+0.05n} {vdd} {tr+260n-0.05n} {vdd} {tr+260n+0.05n} {on*vdd}
+ {tup+400n-0.05n} {on*vdd} {tup+400n+0.05n} {vdd} {tup+1600n-0.05n} {vdd}
+ {tup+1600n+0.05n} {on*vdd})
Vpass pass ret PWL(0 {vdd} {2n-0.05n} {vdd} {2n+0.05n} {on*vdd} {tr+120n-0.05n} {on*vdd}
+ {tr+120n+0.05n} {vdd} {tr+280n-0.05n} {vdd} {tr+280n+0.05n} {on*vdd}
+ {tup+300n-0.05n} {on*vdd} {tup+300n+0.05n} {vdd} {tup+1700n-0.05n} {vdd}
+ {tup+1700n+0.05n} {on*vdd})
Vref ref ret PWL(0 {vdd} {3n-0.05n} {vdd} {3n+0.05n} {on*vdd} {tr-0.05n} {on*vdd}
+ {tr+0.05n} {vdd} {tr+300n-0.05n} {vdd} {tr+300n+0.05n} {on*vdd} {tup+100n-0.05n} {on*vdd}
+ {tup+100n+0.05n} {vdd} {tup+1800n-0.05n} {vdd} {tup+1800n+0.05n} {on*vdd})
Ven en ret PWL(0 {vdd} {4n-0.05n} {vdd} {4n+0.05n} {on*vdd} {tp1-lead-0.05n} {on*vdd}
+ {tp1-lead+0.05n} {vdd} {tp1+lag-0.05n} {vdd} {tp1+lag+0.05n} {on*vdd}
+ {tp2-lead-0.05n} {on*vdd} {tp2-lead+0.05n} {vdd} {tp2+lag-0.05n} {vdd}
+ {tp2+lag+0.05n} {on*vdd} {tp3-lead-0.05n} {on*vdd} {tp3-lead+0.05n} {vdd}
+ {tp3+lag-0.05n} {vdd} {tp3+lag+0.05n} {on*vdd})
Vpd pd ret PWL(0 0 {tpd-0.05n} 0 {tpd+0.05n} {(1-on)*vdd} {tup-0.05n} {(1-on)*vdd}
+ {tup+0.05n} 0)

* the pulse bench's Gaussian pulse, once a window
* Clip the exponent, since exp(-7200) at the operating point stalls it.
.func burst(tc) {0.06325 * exp(-0.5*min(((time-tc)/0.2n)^2, 400)) * cos(2*3.14159265358979*6e9*(time-tc))}
Bsrc emf ret V = burst(tp1) + burst(tp2) + burst(tp3)
Rsrc emf p1 50
Rload p2 ret 50

.save v(emf) v(p2) v(ret) v(en) v(pd) v(ref) v(pass) v(join) v(vsup) i(vsup) v(xenv.vddc)
.options method=gear reltol=1e-4 noopiter

.control
set wr_singlescale
set wr_vecnames

* duty cycled
* The run ends 8 ns past the last window for any lead and lag that add up to 5 ns.
tran 10p 4160n 0 5n
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
let en = v(en) - v(ret)
let pd = v(pd) - v(ret)
let ref = v(ref) - v(ret)
let pass = v(pass) - v(ret)
let join = v(join) - v(ret)
let isup = -i(vsup)
let vsup = v(vsup)
let vcore = v(xenv.vddc) - v(ret)
wrdata duty.txt emf rfout en pd ref pass join isup vsup vcore

* always on
* Reset the same circuit, which keeps its mismatch draw, so that the gain loss is the duty
* cycling's alone.
alterparam on=1
alterparam tp1=8n
reset
tran 10p 14n 0 1n
let emf = v(emf) - v(ret)
let rfout = v(p2) - v(ret)
wrdata duty_on.txt emf rfout
.endc
.end

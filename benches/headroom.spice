Vanlume stack headroom
* The stack current is read across L2's series loss, so only core ports are needed. It falls
* steeply once M1 leaves saturation, so a limit on its drop stands for M1's least Vds - Vdsat.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
R1 p1 ret 50
R2 p2 ret 50

.save v(xenv.xpa.s2L) v(xenv.xpa.xl2.m)
.options method=gear reltol=1e-4
.control
* current in L2 from s2 down to M1's drain, from the voltage across its series loss
let rser = 2*3.14159265*6e9*@l.xenv.xpa.xl2.lmain[inductance]/24
let vhigh = @vsup[dc]
let vlow = vhigh - 0.05

* run at the nominal supply
* Each transient starts from its own operating point and stays there: 3 ns read the same to
* ten digits as 10 ns did, at a third of the time.
tran 10p 3n
let il2 = (v(xenv.xpa.s2L) - v(xenv.xpa.xl2.m)) / rser
meas tran stack_high_a avg il2 from=1n to=3n

* run 50 mV lower
alter vsup dc = vlow
tran 10p 3n
let il2 = (v(xenv.xpa.s2L) - v(xenv.xpa.xl2.m)) / rser
meas tran stack_low_a avg il2 from=1n to=3n

let m1_stack_ma = tran1.stack_high_a * 1000
let m1_stack_low_ma = tran2.stack_low_a * 1000
let m1_stack_drop_pct = 100 * (tran1.stack_high_a - tran2.stack_low_a) / tran1.stack_high_a
print m1_stack_ma m1_stack_low_ma m1_stack_drop_pct
.endc
.end

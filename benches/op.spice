Vanlume operating point
* Figures from .op alone, with device probes: run it on the schematic. The startup deck
* shows that a supply ramp reaches this operating point.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
R1 p1 ret 50
R2 p2 ret 50

.control
op
let s2_v = v(xenv.xpa.s2)
let g2_v = v(xenv.xpa.g2c)
let d1_v = v(xenv.xpa.d1)
let vb1_v = v(xenv.xpa.xcore.vb1)
let vb3_v = v(xenv.xpa.xcore.vb3)
let m1_ma = @n.xenv.xpa.xcore.xreu.xm1.nsg13_lv_nmos[ids]*1000
let m2_ma = @n.xenv.xpa.xcore.xreu.xm2.nsg13_lv_nmos[ids]*1000
let m3_ma = @n.xenv.xpa.xcore.xout.xm3.nsg13_lv_nmos[ids]*1000
let m1_vds_vdsat = @n.xenv.xpa.xcore.xreu.xm1.nsg13_lv_nmos[vds] - @n.xenv.xpa.xcore.xreu.xm1.nsg13_lv_nmos[vdss]
let m2_vds_vdsat = @n.xenv.xpa.xcore.xreu.xm2.nsg13_lv_nmos[vds] - @n.xenv.xpa.xcore.xreu.xm2.nsg13_lv_nmos[vdss]
let m3_vds_vdsat = @n.xenv.xpa.xcore.xout.xm3.nsg13_lv_nmos[vds] - @n.xenv.xpa.xcore.xout.xm3.nsg13_lv_nmos[vdss]
let m1_gm_ms = @n.xenv.xpa.xcore.xreu.xm1.nsg13_lv_nmos[gm]*1000
let m2_gm_ms = @n.xenv.xpa.xcore.xreu.xm2.nsg13_lv_nmos[gm]*1000
let m3_gm_ms = @n.xenv.xpa.xcore.xout.xm3.nsg13_lv_nmos[gm]*1000
let idd_ma = -i(vsup)*1000
print s2_v g2_v d1_v vb1_v vb3_v m1_ma m2_ma m3_ma m1_vds_vdsat m2_vds_vdsat m3_vds_vdsat m1_gm_ms m2_gm_ms m3_gm_ms idd_ma
.endc
.end

Vanlume power-down legs
* Each leg's current from vdd in power-down, from .op with device probes: run it on the
* schematic. The control pins are left open, so their weak pulls set power-down. The rest is
* the enable gates' leakage, the hold pull-downs and the RF devices.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup en pd ref pass join vanlume_env
Vsup vsup 0 {vdd}
R1 p1 ret 50
R2 p2 ret 50

.control
op
let core_ua = (abs(@n.xenv.xpa.xcore.xbias.xmp1.nsg13_lv_pmos[ids]) + abs(@n.xenv.xpa.xcore.xbias.xmp2.nsg13_lv_pmos[ids]))*1e6
let startup_ua = (abs(@n.xenv.xpa.xcore.xbias.xqs1.nsg13_lv_pmos[ids]) + abs(@n.xenv.xpa.xcore.xbias.xms2.nsg13_lv_pmos[ids]))*1e6
let rsd_ua = abs(@n.xenv.xpa.xcore.xbias.xqsd.nsg13_lv_pmos[ids])*1e6
let ic_loop_ua = (abs(@n.xenv.xpa.xcore.xbias.xmp6.nsg13_lv_pmos[ids]) + abs(@n.xenv.xpa.xcore.xbias.xmp7.nsg13_lv_pmos[ids]) + abs(@n.xenv.xpa.xcore.xbias.xmp8.nsg13_lv_pmos[ids]))*1e6
let refs_ua = (abs(@n.xenv.xpa.xcore.xbias.xmp3.nsg13_lv_pmos[ids]) + abs(@n.xenv.xpa.xcore.xbias.xmp9.nsg13_lv_pmos[ids]) + abs(@n.xenv.xpa.xcore.xbias.xmp4.nsg13_lv_pmos[ids]) + abs(@n.xenv.xpa.xcore.xbias.xmp5.nsg13_lv_pmos[ids]))*1e6
let stack_ua = abs(@n.xenv.xpa.xcore.xreu.xm2.nsg13_lv_nmos[ids])*1e6
let r2_feed_ua = abs(@n.xenv.xpa.xcore.xreu.xsr2.nsg13_lv_pmos[ids])*1e6
let m3_ua = abs(@n.xenv.xpa.xcore.xout.xm3.nsg13_lv_nmos[ids])*1e6
let pulls_ua = (abs(@n.xenv.xpa.xcore.xen.xwen.nsg13_lv_nmos[ids]) + abs(@n.xenv.xpa.xcore.xen.xwref.nsg13_lv_nmos[ids]) + abs(@n.xenv.xpa.xcore.xen.xwpass.nsg13_lv_nmos[ids]) + abs(@n.xenv.xpa.xcore.xen.xwjoin.nsg13_lv_nmos[ids]) + abs(@n.xenv.xpa.xcore.xen.xwpd.nsg13_lv_pmos[ids]))*1e6
let pd_v = v(xenv.pdc) - v(ret)
let total_ua = -i(vsup)*1e6
let rest_ua = total_ua - core_ua - startup_ua - rsd_ua - ic_loop_ua - refs_ua - stack_ua - r2_feed_ua - m3_ua - pulls_ua
print pd_v core_ua startup_ua rsd_ua ic_loop_ua refs_ua stack_ua r2_feed_ua m3_ua pulls_ua rest_ua total_ua
.endc
.end

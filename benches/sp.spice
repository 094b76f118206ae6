Vanlume S-parameters
* A linear 10 MHz grid, since a coarse one can step over a narrow resonance.
.include env.spice
.include ../ip/vanlume.spice
.include ../ip/core.spice
.include ../ip/ind_q12.spice

Xenv p1 p2 ret vsup vsup ret vsup vsup vsup vanlume_env
Vsup vsup 0 {vdd}
* 50 ohm ports, each returning to the chip's vss at its own pad
V1 p1 ret dc 0 ac 1 portnum 1 z0 50
V2 p2 ret dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
sp lin 1991 0.1e9 20e9 0
wrs2p sp.s2p
* Node ratios: with port 1 at EMF 1 V, the available voltage is 0.5 V; port 2 loads rfout
* with 50 ohm, so the product of the six ratios is S21.
ac lin 3 4e9 8e9
let src_g1 = db(v(xenv.xpa.g1c)/0.5)
let g1_g2 = db(v(xenv.xpa.g2c)/v(xenv.xpa.g1c))
let g2_d2 = db(v(xenv.xpa.d2)/v(xenv.xpa.g2c))
let d2_g3 = db(v(xenv.xpa.g3c)/v(xenv.xpa.d2))
let g3_d3 = db(v(xenv.xpa.d3)/v(xenv.xpa.g3c))
let d3_out = db(v(p2)/v(xenv.xpa.d3))
let s21_ac = db(v(p2)/0.5)
meas ac src_g1_db_4g find src_g1 at=4e9
meas ac src_g1_db_6g find src_g1 at=6e9
meas ac src_g1_db_8g find src_g1 at=8e9
meas ac g1_g2_db_4g find g1_g2 at=4e9
meas ac g1_g2_db_6g find g1_g2 at=6e9
meas ac g1_g2_db_8g find g1_g2 at=8e9
meas ac g2_d2_db_4g find g2_d2 at=4e9
meas ac g2_d2_db_6g find g2_d2 at=6e9
meas ac g2_d2_db_8g find g2_d2 at=8e9
meas ac d2_g3_db_4g find d2_g3 at=4e9
meas ac d2_g3_db_6g find d2_g3 at=6e9
meas ac d2_g3_db_8g find d2_g3 at=8e9
meas ac g3_d3_db_4g find g3_d3 at=4e9
meas ac g3_d3_db_6g find g3_d3 at=6e9
meas ac g3_d3_db_8g find g3_d3 at=8e9
meas ac d3_out_db_4g find d3_out at=4e9
meas ac d3_out_db_6g find d3_out at=6e9
meas ac d3_out_db_8g find d3_out at=8e9
meas ac s21_ac_db_4g find s21_ac at=4e9
meas ac s21_ac_db_6g find s21_ac at=6e9
meas ac s21_ac_db_8g find s21_ac at=8e9
.endc
.end

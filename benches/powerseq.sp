gastrimamp power sequence, one supply up long before the other
.include $ROOT/spice/gastrimamp.spice

.param vccd_first=0
.param t_vdda = {vccd_first * 60u + 1p}
.param t_vccd = {(1 - vccd_first) * 60u + 1p}

* At the foot of the first ramp most nodes float near 0 V, the trapezoidal rule rings and
* Newton fails, so at ff_3v6_105 the VCCD ramp took steps of a few ps. Gear integration damps
* it. The first supply leaves 0 V 1 ps after the start, because a repeated PWL time at 0 (or a
* lead-in at 0 V) brought the collapse back.
.option method=gear klu

* SUPPLIES, THE SECOND ONE 60 US LATER
Vdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + 10u} {vdd})
Vccd vccd 0 pwl(0 0 {t_vccd} 0 {t_vccd + 10u} {vccd})
Ibias 0 ibias pwl(0 0 {t_vdda} 0 {t_vdda + 10u} 10u)
Rbias ibias 0 10meg

* USER BUFFER AT 0.5 V FROM A 10 KOHM SOURCE
Vinp inp_src 0 dc 0.5
Rinp inp_src inp 10k
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref v1 v1 out gastrimamp_wired

* LOGIC HELD IN RESET (EN LOW), OUTPUTS THROUGH KIT BUFFERS
Vreset5 trim5_a 0 pwl(0 0 {t_vccd} 0 {t_vccd + 10u} {vccd})
xbt0 lo 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xbt1 lo 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbt2 lo 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbt3 lo 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xbt4 lo 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xbt5 trim5_a 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xbcal lo 0 0 vccd vccd cal sky130_fd_sc_hd__buf_2
xbdec lo 0 0 vccd vccd dec sky130_fd_sc_hd__buf_2
xbhalf lo 0 0 vccd vccd half sky130_fd_sc_hd__buf_2
xbg0 lo 0 0 vccd vccd gain0 sky130_fd_sc_hd__buf_2
xbg1 lo 0 0 vccd vccd gain1 sky130_fd_sc_hd__buf_2
xbg2 lo 0 0 vccd vccd gain2 sky130_fd_sc_hd__buf_2
Vlo lo 0 0
Vpgaref pga_ref 0 0.5

.control
save v(inp) v(out) v(vdda) v(xdut.dec) v(xdut.half) v(xdut.t0) v(xdut.t5) v(xdut.pga)
+ v(xdut.swin) v(xdut.xcal.sw_inn_n) v(xdut.xcal.sw_shp) v(xdut.xcal.sw_shn) v(xdut.xcal.sw_f)
tran 20n 100u 0 20n

* FROM 5 US AFTER VDDA IS UP TO THE END
meas tran vdda_end find v(vdda) at=99u
let vdda_up = 0.98 * vdda_end
meas tran t_vdda when v(vdda)=$&vdda_up rise=1
let t_up = t_vdda + 5u
let err = v(out) - v(inp)
meas tran inp_hi max v(inp) from=$&t_up to=100u
meas tran inp_lo min v(inp) from=$&t_up to=100u
meas tran err_hi max err from=$&t_up to=100u
meas tran err_lo min err from=$&t_up to=100u
meas tran dec_max max v(xdut.dec) from=$&t_up to=100u
meas tran half_max max v(xdut.half) from=$&t_up to=100u
meas tran t0_max max v(xdut.t0) from=$&t_up to=100u
meas tran t5_min min v(xdut.t5) from=$&t_up to=100u
meas tran pga_max max v(xdut.pga) from=$&t_up to=100u
meas tran swin_min min v(xdut.swin) from=$&t_up to=100u
meas tran swinn_min min v(xdut.xcal.sw_inn_n) from=$&t_up to=100u
meas tran shp_max max v(xdut.xcal.sw_shp) from=$&t_up to=100u
meas tran shn_max max v(xdut.xcal.sw_shn) from=$&t_up to=100u
meas tran f_max max v(xdut.xcal.sw_f) from=$&t_up to=100u

* LARGEST DEVIATIONS, max(a, b) = (a + b + |a - b|) / 2
let a = inp_hi - 0.5
let b = 0.5 - inp_lo
let inp_dist = 500 * (a + b + abs(a - b))
let a = err_hi
let b = -err_lo
let out_err = 500 * (a + b + abs(a - b))
let a = (dec_max + half_max + abs(dec_max - half_max)) / 2
let a = (a + t0_max + abs(a - t0_max)) / 2
let mode_max = (a + pga_max + abs(a - pga_max)) / 2
let t5_drop = vdda_end - t5_min
let a = (shp_max + shn_max + abs(shp_max - shn_max)) / 2
let switch_max = (a + f_max + abs(a - f_max)) / 2
let swin_drop = vdda_end - (swin_min + swinn_min - abs(swin_min - swinn_min)) / 2
echo "inp_dist_mv = $&inp_dist"
echo "out_err_mv = $&out_err"
echo "mode_max_v = $&mode_max"
echo "t5_drop_v = $&t5_drop"
echo "switch_max_v = $&switch_max"
echo "swin_drop_v = $&swin_drop"
rusage netloadtime netpreptime netparsetime time
.endc
.end

gastrimamp power-up with EN tied to VCCD, time from VDDA up to DONE and offset after that calibration
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES FROM ZERO
Vdda vdda 0 pwl(0 0 10u {vdd})
Vccd vccd 0 pwl(0 0 5u 0 15u {vccd})
Ibias 0 ibias pwl(0 0 10u 10u)
Rbias ibias 0 10meg

* CLOCK RUNNING, EN RISING WITH VCCD
Vclk clk_src 0 pulse(0 {vccd} 2u 2n 2n 498n 1u)
Rclk clk_src clk_pad 200
Ren vccd en_pad 200

* FOLLOWER AT 0.5 V INTO 100 PF || 25 KOHM
Vinp inp_src 0 dc 0.5
Rinp inp_src inp 1k
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.include $ROOT/benches/trim_logic.inc

* OP-AMP MODE, LADDER AT REST
Vgp0 gain_pad0 0 0
Vgp1 gain_pad1 0 0
Vgp2 gain_pad2 0 0
Rlg0 gain0_l gain0 1
Rlg1 gain1_l gain1 1
Rlg2 gain2_l gain2 1
Vpgaref pga_ref 0 0.5
Rl0 trim0_l trim0 1
Rl1 trim1_l trim1 1
Rl2 trim2_l trim2 1
Rl3 trim3_l trim3 1
Rl4 trim4_l trim4 1
Rl5 trim5_l trim5 1
Rlcal cal_l cal 1
Rldec dec_l dec 1
Rlhalf half_l half 1

.control
save v(out) v(inp) v(vdda) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 10n 48u 0 10n

* VDDA UP TO DONE
meas tran vdda_end find v(vdda) at=47u
let level = 0.9 * vdda_end
meas tran t_up when v(vdda)=$&level rise=1
meas tran t_done when v(done)=0.8 rise=1

* AFTER CALIBRATION
meas tran post_out avg v(out) from=44u to=48u
meas tran post_in avg v(inp) from=44u to=48u
meas tran b0 find v(trim0) at=47u
meas tran b1 find v(trim1) at=47u
meas tran b2 find v(trim2) at=47u
meas tran b3 find v(trim3) at=47u
meas tran b4 find v(trim4) at=47u
meas tran b5 find v(trim5) at=47u

let done_us = 1e6 * (t_done - t_up)
let offset_mv = 1000 * (post_out - post_in)
let trim_code = (b0 gt 0.8) + 2 * (b1 gt 0.8) + 4 * (b2 gt 0.8) + 8 * (b3 gt 0.8) + 16 * (b4 gt 0.8) + 32 * (b5 gt 0.8)
let done_at_us = 1e6 * t_done
echo "done_at_us = $&done_at_us"
echo "done_us = $&done_us"
echo "offset_mv = $&offset_mv"
echo "trim_code = $&trim_code"
rusage netloadtime netpreptime netparsetime time
.endc
.end

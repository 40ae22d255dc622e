gastrimamp PGA settling after the calibration exit at G = 64 with a live input, after a 20 mV step at G = 8 and after a gain change to G = 64
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES FROM ZERO
Vdda vdda 0 pwl(0 0 4u {vdd})
Vccd vccd 0 pwl(0 0 1u 0 4u {vccd})
Ibias 0 ibias pwl(0 0 4u 10u)
Rbias ibias 0 10meg

* CLOCK AND ENABLE THROUGH 200 OHM, 2 NS EDGES
Vclk clk_src 0 pulse(0 {vccd} 2u 2n 2n 498n 1u)
Rclk clk_src clk_pad 200
Ven en_src 0 pwl(0 0 10.3u 0 10.302u {vccd})
Ren en_src en_pad 200

* GAIN CODE 7 (G = 64), THEN 4 (G = 8) AT 100 US AND 7 AGAIN AT 135 US
Vgp0 gain_pad0 0 pwl(0 0 1u 0 4u {vccd} 100u {vccd} 100.002u 0 135u 0 135.002u {vccd})
Vgp1 gain_pad1 0 pwl(0 0 1u 0 4u {vccd} 100u {vccd} 100.002u 0 135u 0 135.002u {vccd})
Vgp2 gain_pad2 0 pwl(0 0 1u 0 4u {vccd})

* INP 10 MV ABOVE PGA_REF, STEPPED 20 MV UP AT 110 US AND BACK AT 125 US
* The calibration trims at PGA_REF, so as the ladder closes OUT moves about 0.64 V to
* PGA_REF + 64 x 10 mV, as it would with a live signal on INP.
Vpgaref pga_ref 0 0.5
Vinp inp_src 0 pwl(0 0.51 110u 0.51 110.005u 0.53 125u 0.53 125.005u 0.51)
Rinp inp_src inp 1k
Rinn inn 0 1g
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.include $ROOT/benches/trim_logic.inc

Rlg0 gain0_l gain0 1
Rlg1 gain1_l gain1 1
Rlg2 gain2_l gain2 1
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
option klu
save v(out) v(done) v(en_pad)
tran 10n 190u 0 40n

* CALIBRATION EXIT WITH A LIVE INPUT
* The band is 0.1 mV referred to the input, 6.4 mV at OUT.
meas tran t_en when v(en_pad)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1
meas tran out_done find v(out) when v(done)=0.8 rise=1
meas tran exit_final avg v(out) from=95u to=100u
let band = 64 * 0.1e-3
let outside = (abs(v(out) - exit_final) gt band) * (time gt t_done) * (time lt 100u)
let settle_exit = 1e6 * (vecmax(outside * time) - t_done)
let exit_move = 1e3 * (exit_final - out_done)
let cal_time = 1e6 * (t_done - t_en)
echo "cal_time_us = $&cal_time"
echo "exit_move_mv = $&exit_move"
echo "settle_exit_us = $&settle_exit"

* 20 MV STEP AT G = 8
meas tran before_step avg v(out) from=107u to=110u
meas tran after_step avg v(out) from=122u to=125u
let band = 1e-3 * abs(after_step - before_step)
let outside = (abs(v(out) - after_step) gt band) * (time gt 110u) * (time lt 125u)
let settle_step = 1e6 * (vecmax(outside * time) - 110u)
echo "settle_step_us = $&settle_step"

* GAIN CHANGE FROM G = 8 TO G = 64
meas tran before_gain avg v(out) from=132u to=135u
meas tran after_gain avg v(out) from=185u to=190u
let band = 1e-3 * abs(after_gain - before_gain)
let outside = (abs(v(out) - after_gain) gt band) * (time gt 135u)
let settle_gain = 1e6 * (vecmax(outside * time) - 135u)
echo "settle_gain_us = $&settle_gain"

* WAVEFORM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata pga_settle_wave.txt v(out) v(done)
rusage netloadtime netpreptime netparsetime time
.endc
.end

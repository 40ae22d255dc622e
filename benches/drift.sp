gastrimamp offset drift, one calibration at 27 C, then the code held at -40 C and 105 C
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES FROM ZERO
* The DC values serve the operating points after the calibration, the ramps the transient.
* EN waits 14 us for the trim unit's bias to settle after VDDA is up.
.param t_en = 14.3u
Vdda vdda 0 dc {vdd} pwl(0 0 2u {vdd})
Vccd vccd 0 dc {vccd} pwl(0 0 1u 0 3u {vccd})
Ibias 0 ibias dc 10u pwl(0 0 2u 10u)
Rbias ibias 0 10meg

* CLOCK AND ENABLE THROUGH 200 OHM, 2 NS EDGES
Vclk clk_src 0 dc 0 pulse(0 {vccd} 2u 2n 2n 498n 1u)
Rclk clk_src clk_pad 200
Ven en_src 0 dc 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vccd})
Ren en_src en_pad 200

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

* LINES FROM THE LOGIC, HANDED TO THE HOLD SOURCES AFTER THE CALIBRATION
Rl0 trim0_l trim0 1
Rl1 trim1_l trim1 1
Rl2 trim2_l trim2 1
Rl3 trim3_l trim3 1
Rl4 trim4_l trim4 1
Rl5 trim5_l trim5 1
Rlcal cal_l cal 1
Rldec dec_l dec 1
Rlhalf half_l half 1
Rh0 trim0 hold0 1e12
Rh1 trim1 hold1 1e12
Rh2 trim2 hold2 1e12
Rh3 trim3 hold3 1e12
Rh4 trim4 hold4 1e12
Rh5 trim5 hold5 1e12
Rhcal cal 0 1e12
Rhdec dec 0 1e12
Rhhalf half 0 1e12
Vh0 hold0 0 0
Vh1 hold1 0 0
Vh2 hold2 0 0
Vh3 hold3 0 0
Vh4 hold4 0 0
Vh5 hold5 0 0

* DONE comes at most 31.7 us after EN, and the offset is read 3 us after DONE.
.csparam t_stop = {t_en + 31.7u + 4.3u}

.option klu noopiter
.control
* ngspice cuts trtol from 7 to 1 for any circuit with XSPICE parts, which doubles the cost of
* the calibration. The analog parts need no more than the usual 7.
set xtrtol=7

* The corner's temperature is replaced by the bench's own.
option temp = 27

* CALIBRATION AT 27 C
save v(out) v(inp) v(vccd) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 40n $&t_stop 0 40n
meas tran t_done when v(done)=0.8 rise=1
let read_from = t_done + 3u
let read_to = t_done + 4u
let read_at = t_done + 3.5u
meas tran cal_out avg v(out) from=$&read_from to=$&read_to
meas tran cal_in avg v(inp) from=$&read_from to=$&read_to
meas tran high find v(vccd) at=$&read_at
meas tran b0 find v(trim0) at=$&read_at
meas tran b1 find v(trim1) at=$&read_at
meas tran b2 find v(trim2) at=$&read_at
meas tran b3 find v(trim3) at=$&read_at
meas tran b4 find v(trim4) at=$&read_at
meas tran b5 find v(trim5) at=$&read_at
let cal_offset = cal_out - cal_in
let code = (b0 gt 0.8) + 2 * (b1 gt 0.8) + 4 * (b2 gt 0.8) + 8 * (b3 gt 0.8) + 16 * (b4 gt 0.8) + 32 * (b5 gt 0.8)

* HOLD THE CODE
let level = high * (b0 gt 0.8)
alter vh0 dc = $&level
let level = high * (b1 gt 0.8)
alter vh1 dc = $&level
let level = high * (b2 gt 0.8)
alter vh2 dc = $&level
let level = high * (b3 gt 0.8)
alter vh3 dc = $&level
let level = high * (b4 gt 0.8)
alter vh4 dc = $&level
let level = high * (b5 gt 0.8)
alter vh5 dc = $&level
foreach line rh0 rh1 rh2 rh3 rh4 rh5 rhcal rhdec rhhalf
  alter $line = 1
end
foreach line rl0 rl1 rl2 rl3 rl4 rl5 rlcal rldec rlhalf
  alter $line = 1e12
end

* HELD CODE AT 27 C, -40 C AND 105 C
op
let offset = v(out) - v(inp)
option temp = -40
op
let offset = v(out) - v(inp)
option temp = 105
op
let offset = v(out) - v(inp)

* SLOPES FROM 27 C
let cold = 1e6 * (op1.offset - op2.offset) / 67
let hot = 1e6 * (op3.offset - op1.offset) / 78
let uv_per_c = (abs(cold) + abs(hot) + abs(abs(cold) - abs(hot))) / 2
let done_us = 1e6 * tran1.t_done
let cal_mv = 1000 * tran1.cal_offset
let hold_mv = 1000 * op1.offset
let hold_err_mv = hold_mv - cal_mv
let cold_mv = 1000 * op2.offset
let hot_mv = 1000 * op3.offset
let trim_code = tran1.code
echo "trim_code = $&trim_code"
echo "done_us = $&done_us"
echo "cal_mv = $&cal_mv"
echo "hold_mv = $&hold_mv"
echo "hold_err_mv = $&hold_err_mv"
echo "cold_mv = $&cold_mv"
echo "hot_mv = $&hot_mv"
echo "cold_uv_per_c = $&cold"
echo "hot_uv_per_c = $&hot"
echo "uv_per_c = $&uv_per_c"
rusage netloadtime netpreptime netparsetime time
.endc
.end

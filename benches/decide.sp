gastrimamp comparator decisions at a quarter step, after a trial at either rail
.include $ROOT/spice/gastrimamp.spice

.param ipos=0 ineg=0 iprobe=40n

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg

* USER BUFFER AT 0.5 V INTO 180 PF || 25 KOHM
Vinp inp_src 0 dc 0.5
Rinp inp_src inp 1k
Cload out 0 180p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref v1 v1 out gastrimamp_wired

* OP-AMP MODE, LADDER AT REST
Rgain0 gain0 0 1k
Rgain1 gain1 0 1k
Rgain2 gain2 0 1k
Vpgaref pga_ref 0 0.5

* RESIDUE INJECTION INTO V1
* The bench sets each trial's residue with a small current into V1, scaled by the
* follower measurements of the first run (step and V1 gain).
Iinj 0 v1 pwl(0 0 30u 0 30.001u {iprobe} 40u {iprobe} 40.001u 0
+ 44u 0 44.001u {ipos} 48u {ipos} 48.001u 0
+ 52u 0 52.001u {ineg} 56u {ineg} 56.001u 0
+ 60u 0 60.001u {ipos} 64u {ipos} 64.001u 0
+ 68u 0 68.001u {ineg} 72u {ineg} 72.001u 0)

* LOGIC LEVELS THROUGH KIT BUFFERS, 1 NS AFTER EACH CLOCK EDGE
* 10-40 us: reset phase held at codes 32, 33 and 32 with the probe current
* 40-72 us: rail trial, then a quarter-step trial, four times
Vcal cal_a 0 pwl(0 0 10.001u 0 10.002u {vccd} 72.001u {vccd} 72.002u 0)
Vhalf half_a 0 pwl(0 0 10.001u 0 10.002u {vccd} 72.001u {vccd} 72.002u 0)
Vdec dec_a 0 pwl(0 0
+ 42.001u 0 42.002u {vccd} 44.001u {vccd} 44.002u 0
+ 46.001u 0 46.002u {vccd} 48.001u {vccd} 48.002u 0
+ 50.001u 0 50.002u {vccd} 52.001u {vccd} 52.002u 0
+ 54.001u 0 54.002u {vccd} 56.001u {vccd} 56.002u 0
+ 58.001u 0 58.002u {vccd} 60.001u {vccd} 60.002u 0
+ 62.001u 0 62.002u {vccd} 64.001u {vccd} 64.002u 0
+ 66.001u 0 66.002u {vccd} 68.001u {vccd} 68.002u 0
+ 70.001u 0 70.002u {vccd} 72.001u {vccd} 72.002u 0)
Vt0 trim0_a 0 pwl(0 0 20.001u 0 20.002u {vccd} 30.001u {vccd} 30.002u 0
+ 40.001u 0 40.002u {vccd} 44.001u {vccd} 44.002u 0
+ 48.001u 0 48.002u {vccd} 52.001u {vccd} 52.002u 0)
Vt5 trim5_a 0 pwl(0 {vccd} 56.001u {vccd} 56.002u 0 60.001u 0 60.002u {vccd}
+ 64.001u {vccd} 64.002u 0 68.001u 0 68.002u {vccd})
Vt4 trim4_a 0 pwl(0 0 40.001u 0 40.002u {vccd} 44.001u {vccd} 44.002u 0
+ 48.001u 0 48.002u {vccd} 52.001u {vccd} 52.002u 0)
xbt0 trim0_a 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xbt1 trim1_a 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbt2 trim2_a 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbt3 trim3_a 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xbt4 trim4_a 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xbt5 trim5_a 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xbcal cal_a 0 0 vccd vccd cal sky130_fd_sc_hd__buf_2
xbdec dec_a 0 0 vccd vccd dec sky130_fd_sc_hd__buf_2
xbhalf half_a 0 0 vccd vccd half sky130_fd_sc_hd__buf_2
Vlo lo 0 0
Rt1 trim1_a lo 1
Rt2 trim2_a lo 1
Rt3 trim3_a lo 1

* COMPARATOR SAMPLED BY A KIT FLOP ON THE LOGIC'S CLOCK
Vclk clk 0 pulse(0 {vccd} 0 2n 2n 498n 1u)
xsample clk cmp 0 0 vccd vccd cmp_q sky130_fd_sc_hd__dfxtp_1

.control
save v(out) v(xdut.inp_i) v(cmp_q) v(vccd)

* RUN 1: STEP AND V1 GAIN IN THE RESET PHASE
tran 10n 40u 0 10n
meas tran res_32 avg v(out) from=19u to=20u
meas tran ref_32 avg v(xdut.inp_i) from=19u to=20u
meas tran res_33 avg v(out) from=29u to=30u
meas tran ref_33 avg v(xdut.inp_i) from=29u to=30u
meas tran res_probe avg v(out) from=39u to=40u
meas tran ref_probe avg v(xdut.inp_i) from=39u to=40u
let residue0 = res_32 - ref_32
let step = (res_33 - ref_33) - residue0
let volt_per_amp = ((res_probe - ref_probe) - residue0) / 40n
let quarter = abs(step) / 4
let ip = (quarter - residue0) / volt_per_amp
let in = (-quarter - residue0) / volt_per_amp
alterparam ipos = $&ip
alterparam ineg = $&in
reset

* RUN 2: RAIL TRIAL, THEN QUARTER-STEP TRIAL, FOUR TIMES
tran 10n 73u 0 10n
meas tran r1 find v(out) at=45.99u
meas tran f1 find v(xdut.inp_i) at=45.99u
meas tran r2 find v(out) at=53.99u
meas tran f2 find v(xdut.inp_i) at=53.99u
meas tran r3 find v(out) at=61.99u
meas tran f3 find v(xdut.inp_i) at=61.99u
meas tran r4 find v(out) at=69.99u
meas tran f4 find v(xdut.inp_i) at=69.99u
meas tran q1 find v(cmp_q) at=48.6u
meas tran q2 find v(cmp_q) at=56.6u
meas tran q3 find v(cmp_q) at=64.6u
meas tran q4 find v(cmp_q) at=72.6u
let half_vccd = 0.5 * v(vccd)[0]
let wrong = (q1 lt half_vccd) + (q2 gt half_vccd) + (q3 lt half_vccd) + (q4 gt half_vccd)
let step_mv = 1000 * tran1.step
let residue_mv = 1000 * tran1.quarter
let seen_pos_mv = 500 * ((r1 - f1) + (r3 - f3))
let seen_neg_mv = 500 * ((r2 - f2) + (r4 - f4))
echo "step_mv = $&step_mv"
echo "residue_mv = $&residue_mv"
echo "seen_pos_mv = $&seen_pos_mv"
echo "seen_neg_mv = $&seen_neg_mv"
echo "wrong = $&wrong"
rusage netloadtime netpreptime netparsetime time
.endc
.end

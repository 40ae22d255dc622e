gastrimamp comparator decisions at a quarter step, after a trial at either rail
.include $ROOT/spice/gastrimamp.spice

.param iprobe=40n
.option klu noopiter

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
* The probe current scales the residue in the reset phase. The trial currents are set at
* 17 us, while the run is paused, from the step and V1 gain measured before it.
Iprobe 0 v1 pwl(0 0 12u 0 12.001u {iprobe} 17u {iprobe} 17.001u 0)
Itrial 0 v1 pwl(0 0 21u 0 21.001u 0 25u 0 25.001u 0 29u 0 29.001u 0 33u 0 33.001u 0
+ 37u 0 37.001u 0 41u 0 41.001u 0 45u 0 45.001u 0 49u 0 49.001u 0)

* LOGIC LEVELS THROUGH KIT BUFFERS, 1 NS AFTER EACH CLOCK EDGE
* 2-17 us: reset phase held at codes 32, 33 and 32 with the probe current
* 17-49 us: rail trial, then a quarter-step trial, four times
Vcal cal_a 0 pwl(0 0 2.001u 0 2.002u {vccd} 49.001u {vccd} 49.002u 0)
Vhalf half_a 0 pwl(0 0 2.001u 0 2.002u {vccd} 49.001u {vccd} 49.002u 0)
Vdec dec_a 0 pwl(0 0
+ 19.001u 0 19.002u {vccd} 21.001u {vccd} 21.002u 0
+ 23.001u 0 23.002u {vccd} 25.001u {vccd} 25.002u 0
+ 27.001u 0 27.002u {vccd} 29.001u {vccd} 29.002u 0
+ 31.001u 0 31.002u {vccd} 33.001u {vccd} 33.002u 0
+ 35.001u 0 35.002u {vccd} 37.001u {vccd} 37.002u 0
+ 39.001u 0 39.002u {vccd} 41.001u {vccd} 41.002u 0
+ 43.001u 0 43.002u {vccd} 45.001u {vccd} 45.002u 0
+ 47.001u 0 47.002u {vccd} 49.001u {vccd} 49.002u 0)
Vt0 trim0_a 0 pwl(0 0 7.001u 0 7.002u {vccd} 12.001u {vccd} 12.002u 0
+ 17.001u 0 17.002u {vccd} 21.001u {vccd} 21.002u 0
+ 25.001u 0 25.002u {vccd} 29.001u {vccd} 29.002u 0)
Vt5 trim5_a 0 pwl(0 {vccd} 33.001u {vccd} 33.002u 0 37.001u 0 37.002u {vccd}
+ 41.001u {vccd} 41.002u 0 45.001u 0 45.002u {vccd})
Vt4 trim4_a 0 pwl(0 0 17.001u 0 17.002u {vccd} 21.001u {vccd} 21.002u 0
+ 25.001u 0 25.002u {vccd} 29.001u {vccd} 29.002u 0)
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

* STEP AND V1 GAIN IN THE RESET PHASE, THEN A PAUSE AT 17 US
* ngspice reports the pause with the operating point's last error text ("Too many iterations
* without convergence"), left over from gmin stepping. The run resumes normally.
stop when time > 17u
tran 10n 50u 0 10n
meas tran res_32 avg v(out) from=6u to=7u
meas tran ref_32 avg v(xdut.inp_i) from=6u to=7u
meas tran res_33 avg v(out) from=11u to=12u
meas tran ref_33 avg v(xdut.inp_i) from=11u to=12u
meas tran res_probe avg v(out) from=16u to=17u
meas tran ref_probe avg v(xdut.inp_i) from=16u to=17u
let residue0 = res_32 - ref_32
let step = (res_33 - ref_33) - residue0
let volt_per_amp = ((res_probe - ref_probe) - residue0) / 40n
let quarter = abs(step) / 4
let ip = (quarter - residue0) / volt_per_amp
let in = (-quarter - residue0) / volt_per_amp

* RAIL TRIAL, THEN QUARTER-STEP TRIAL, FOUR TIMES
alter @itrial[pwl] = [ 0 0 21u 0 21.001u $&ip 25u $&ip 25.001u 0 29u 0 29.001u $&in 33u $&in 33.001u 0 37u 0 37.001u $&ip 41u $&ip 41.001u 0 45u 0 45.001u $&in 49u $&in 49.001u 0 ]
delete all
resume
meas tran r1 find v(out) at=22.99u
meas tran f1 find v(xdut.inp_i) at=22.99u
meas tran r2 find v(out) at=30.99u
meas tran f2 find v(xdut.inp_i) at=30.99u
meas tran r3 find v(out) at=38.99u
meas tran f3 find v(xdut.inp_i) at=38.99u
meas tran r4 find v(out) at=46.99u
meas tran f4 find v(xdut.inp_i) at=46.99u
meas tran q1 find v(cmp_q) at=25.6u
meas tran q2 find v(cmp_q) at=33.6u
meas tran q3 find v(cmp_q) at=41.6u
meas tran q4 find v(cmp_q) at=49.6u
let half_vccd = 0.5 * v(vccd)[0]
let wrong = (q1 lt half_vccd) + (q2 gt half_vccd) + (q3 lt half_vccd) + (q4 gt half_vccd)
let step_mv = 1000 * step
let residue_mv = 1000 * quarter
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

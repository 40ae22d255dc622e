gastrimamp model bench, comparator threshold by bisection on the residue
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg

* USER BUFFER AT 0.5 V INTO 100 PF || 25 KOHM, PINS OPEN IN CALIBRATION
Vinp inp_src 0 dc 0.5
Rinp inp_src inp 1k
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref v1 v1 out gastrimamp_wired

* OP-AMP MODE, LADDER AT REST
Rgain0 gain0 0 1k
Rgain1 gain1 0 1k
Rgain2 gain2 0 1k
Vpgaref pga_ref 0 0.5

* RESIDUE INJECTION INTO V1
* A current into V1 moves the reset-phase residue by 1/gm1 per ampere, as an input offset would.
Iinj 0 v1 dc 0

* FIRST TRIAL: CODE 32 WITH THE HALF-STEP UNIT, RESET PHASE, THEN DECIDE FROM 0.2 US
* Each transient starts from the reset phase's operating point, so a longer reset phase
* would only repeat that point.
Vt0 trim0_a 0 0
Vt5 trim5_a 0 {vccd}
Vcal cal_a 0 {vccd}
Vhalf half_a 0 {vccd}
Vdec dec_a 0 pwl(0 0 0.2u 0 0.201u {vccd})
xbt0 trim0_a 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2
xbt1 trim0_a 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbt2 trim0_a 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbt3 trim0_a 0 0 vccd vccd trim3 sky130_fd_sc_hd__buf_2
xbt4 trim0_a 0 0 vccd vccd trim4 sky130_fd_sc_hd__buf_2
xbt5 trim5_a 0 0 vccd vccd trim5 sky130_fd_sc_hd__buf_2
xbcal cal_a 0 0 vccd vccd cal sky130_fd_sc_hd__buf_2
xbdec dec_a 0 0 vccd vccd dec sky130_fd_sc_hd__buf_2
xbhalf half_a 0 0 vccd vccd half sky130_fd_sc_hd__buf_2
xbcmp cmp 0 0 vccd vccd cmp_b sky130_fd_sc_hd__buf_2

* Keep the 5 ns step. At 20 ns one bisection step at ss_2v7_m40 decided the other way,
* 3 uV from the threshold.
.option klu noopiter
.control
save v(out) v(xdut.inp_i) v(cmp_b) v(vccd)

* RESIDUE AND ITS SCALE
op
set level = "$&v(vccd)"
let r = v(out) - v(xdut.inp_i)
set residue0 = "$&r"
let residue = 1000 * r
echo "residue_mv = $&residue"
alter iinj dc = 20n
op
let scale = (v(out) - v(xdut.inp_i) - $residue0) / 20n
set scale = "$&scale"
let gm1 = 1e6 / $scale
echo "gm1_us = $&gm1"
destroy all

* DECISION AT A RESIDUE
* The logic samples cmp 2 us after dec rises, at the clock edge that ends the trial.
define injection(target) (target - $residue0) / $scale

let i = injection(-0.4e-3)
alter iinj dc = $&i
tran 5n 2.2u 0 5n
meas tran low find v(cmp_b) at=2.19u
let low_high = low gt 0.5 * $level
set low_high = "$&low_high"
destroy all
let i = injection(0.4e-3)
alter iinj dc = $&i
tran 5n 2.2u 0 5n
meas tran high find v(cmp_b) at=2.19u
let high_high = high gt 0.5 * $level
set high_high = "$&high_high"
echo "decision_low = $low_high"
echo "decision_high = $high_high"
destroy all

* BISECTION, 4 UV FROM A 0.8 MV BRACKET
set lo = -0.4e-3
set hi = 0.4e-3
repeat 8
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  let i = injection($mid)
  alter iinj dc = $&i
  tran 5n 2.2u 0 5n
  meas tran sample find v(cmp_b) at=2.19u
  let same = (sample gt 0.5 * $level) eq $high_high
  if same
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  destroy all
end
let threshold = 500 * ($lo + $hi)
echo "threshold_mv = $&threshold"
rusage netloadtime netpreptime netparsetime time
.endc
.end

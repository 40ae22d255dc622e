gastrimamp offset error from the calibration common mode, vcm_cal against 0.5 V
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg

* RESET CODE, CALIBRATION MODE FIRST
Rlo0 trim0 0 1k
Rlo1 trim1 0 1k
Rlo2 trim2 0 1k
Rlo3 trim3 0 1k
Rlo4 trim4 0 1k
Rhi5 trim5 vccd 1k
Vcal cal 0 {vccd}
Rdec dec 0 1k
Rhalf half 0 1k

* FOLLOWER INTO 100 PF || 25 KOHM
Vinp inp_src 0 dc 0.5
Rinp inp_src inp 1k
Cload out 0 100p
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

* OP-AMP MODE, LADDER AT REST
Rgain0 gain0 0 1k
Rgain1 gain1 0 1k
Rgain2 gain2 0 1k
Vpgaref pga_ref 0 0.5

* Every operating point of this circuit needs gmin stepping, so the plain Newton pass is skipped.
.option klu noopiter
.control

* CALIBRATION LEVEL, RESET PHASE
op
let vcm_cal = v(xdut.xcore.xcal.vcm_cal)

* NORMAL MODE AT 0.5 V AND AT THAT LEVEL
alter vcal dc = 0
op
let offset_half = v(out) - v(inp)
alter vinp dc = $&op1.vcm_cal
op
let offset_cal = v(out) - v(inp)

let vcm_cal_v = op1.vcm_cal
let vcm_err_mv = 1000 * (offset_cal - op2.offset_half)
echo "vcm_cal_v = $&vcm_cal_v"
echo "vcm_err_mv = $&vcm_err_mv"
rusage netloadtime netpreptime netparsetime time
.endc
.end

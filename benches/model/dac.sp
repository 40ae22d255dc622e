gastrimamp model bench, follower offset at single-bit codes and in the reset phase
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg

* FOLLOWER AT 0.5 V INTO 100 PF || 25 KOHM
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

* CODE AND MODE FROM THE SOURCES BELOW, RESET CODE IN NORMAL MODE FIRST
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vccd}
Vcal cal 0 0
Vhalf half 0 0
Rdec dec 0 1k

.option klu noopiter
.control

* PRE-TRIM OFFSET, CODE 32
op
let mv = 1000 * (v(out) - v(inp))
echo "offset_32_mv = $&mv"

* CODE 0 AND EACH BIT ALONE
alter vt5 dc = 0
op
let mv = 1000 * (v(out) - v(inp))
echo "offset_0_mv = $&mv"
alter vt0 dc = $&v(vccd)
op
let mv = 1000 * (v(out) - v(inp))
echo "offset_1_mv = $&mv"
alter vt0 dc = 0
alter vt1 dc = $&v(vccd)
op
let mv = 1000 * (v(out) - v(inp))
echo "offset_2_mv = $&mv"
alter vt1 dc = 0
alter vt2 dc = $&v(vccd)
op
let mv = 1000 * (v(out) - v(inp))
echo "offset_4_mv = $&mv"
alter vt2 dc = 0
alter vt3 dc = $&v(vccd)
op
let mv = 1000 * (v(out) - v(inp))
echo "offset_8_mv = $&mv"
alter vt3 dc = 0
alter vt4 dc = $&v(vccd)
op
let mv = 1000 * (v(out) - v(inp))
echo "offset_16_mv = $&mv"

* RESET PHASE AT CODE 32, HALF-STEP UNIT OFF AND ON
* In the reset phase the pins are open and the follower holds inp_i at vcm_cal.
alter vt4 dc = 0
alter vt5 dc = $&v(vccd)
alter vcal dc = $&v(vccd)
op
let mv = 1000 * (v(out) - v(xdut.inp_i))
echo "reset_32_mv = $&mv"
alter vhalf dc = $&v(vccd)
op
let mv = 1000 * (v(out) - v(xdut.inp_i))
let vcm = v(xdut.inp_i)
echo "reset_32_half_mv = $&mv"
echo "vcm_cal_v = $&vcm"
rusage netloadtime netpreptime netparsetime time
.endc
.end

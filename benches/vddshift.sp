gastrimamp offset shift with VDDA after a calibration at 3.3 V, codes 0, 32 and 63
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES AND BIAS
Vdda vdda 0 3.3
Vccd vccd 0 {vccd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg

* NORMAL MODE, CODE SET BY THE SOURCES BELOW
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 0
Rcal cal 0 1k
Rdec dec 0 1k
Rhalf half 0 1k

* FOLLOWER AT 0.5 V INTO 100 PF || 25 KOHM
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

* CODE 0
op
let offset = v(out) - v(inp)
let high = v(vccd)
alter vdda dc = 2.7
op
let offset = v(out) - v(inp)
alter vdda dc = 3.6
op
let offset = v(out) - v(inp)

* CODE 32
alter vt5 dc = $&op1.high
alter vdda dc = 3.3
op
let offset = v(out) - v(inp)
alter vdda dc = 2.7
op
let offset = v(out) - v(inp)
alter vdda dc = 3.6
op
let offset = v(out) - v(inp)

* CODE 63
alter vt0 dc = $&op1.high
alter vt1 dc = $&op1.high
alter vt2 dc = $&op1.high
alter vt3 dc = $&op1.high
alter vt4 dc = $&op1.high
alter vdda dc = 3.3
op
let offset = v(out) - v(inp)
alter vdda dc = 2.7
op
let offset = v(out) - v(inp)
alter vdda dc = 3.6
op
let offset = v(out) - v(inp)

* LARGEST SHIFT FROM 3.3 V
let shifts = vector(6)
let shifts[0] = abs(op2.offset - op1.offset)
let shifts[1] = abs(op3.offset - op1.offset)
let shifts[2] = abs(op5.offset - op4.offset)
let shifts[3] = abs(op6.offset - op4.offset)
let shifts[4] = abs(op8.offset - op7.offset)
let shifts[5] = abs(op9.offset - op7.offset)
let shift_mv = 1000 * vecmax(shifts)
let offset_0_mv = 1000 * op1.offset
let offset_32_mv = 1000 * op4.offset
let offset_63_mv = 1000 * op7.offset
echo "offset_0_mv = $&offset_0_mv"
echo "offset_32_mv = $&offset_32_mv"
echo "offset_63_mv = $&offset_63_mv"
echo "shift_mv = $&shift_mv"
rusage netloadtime netpreptime netparsetime time
.endc
.end

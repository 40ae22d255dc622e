gastrimamp trim step, follower offset at codes 32 and 33 in normal mode
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg

* NORMAL MODE, CODE SET BY THE SOURCES BELOW
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vccd}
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
op
let offset_32 = v(out) - v(inp)
alter vt0 dc = $&v(vccd)
op
let offset_33 = v(out) - v(inp)
let step_mv = 1000 * (offset_33 - op1.offset_32)
echo "step_mv = $&step_mv"
rusage netloadtime netpreptime netparsetime time
.endc
.end

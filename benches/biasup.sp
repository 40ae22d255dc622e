gastrimamp bias start-up from zero supply, trim string voltage against its operating point
.include $ROOT/spice/gastrimamp.spice

* SUPPLIES AND IBIAS FROM ZERO
* The DC values serve the operating point, the ramps the transient.
Vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
Vccd vccd 0 dc {vccd} pwl(0 0 5u 0 15u {vccd})
Ibias 0 ibias dc 10u pwl(0 0 10u 10u)
Rbias ibias 0 10meg

* NORMAL MODE AT THE RESET CODE
Rlo0 trim0 0 1k
Rlo1 trim1 0 1k
Rlo2 trim2 0 1k
Rlo3 trim3 0 1k
Rlo4 trim4 0 1k
Rhi5 trim5 vccd 1k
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

.control

* OPERATING POINT AT FULL SUPPLY
op
let delta_op = v(xdut.xcore.xbias.vrh) - v(xdut.xcore.xbias.vrl)

* RAMP FROM ZERO
save v(xdut.xcore.xbias.vrh) v(xdut.xcore.xbias.vrl)
tran 20n 40u 0 20n
let delta = v(xdut.xcore.xbias.vrh) - v(xdut.xcore.xbias.vrl)
meas tran delta_end avg delta from=38u to=40u
let delta_99 = 0.99 * op1.delta_op
meas tran t_99 when delta=$&delta_99 rise=1
let up_err_pct = 100 * (delta_end - op1.delta_op) / op1.delta_op
let up_time_us = 1e6 * t_99
echo "up_err_pct = $&up_err_pct"
echo "up_time_us = $&up_time_us"
rusage netloadtime netpreptime netparsetime time
.endc
.end

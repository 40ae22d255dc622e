gastrimamp bandgap loop from a supply ramp with an offset on one bandgap OTA input
.include $ROOT/spice/gastrimamp.spice

.param bg_offset=0

* SUPPLIES AND IBIAS FROM ZERO
* A ramp of 200 us lets the loop follow its own equilibrium, which a 10 us ramp can overrun.
Vdda vdda 0 dc {vdd} pwl(0 0 200u {vdd})
Vccd vccd 0 dc {vccd} pwl(0 0 200u {vccd})
Ibias 0 ibias dc 10u pwl(0 0 200u 10u)
Rbias ibias 0 10meg

* NORMAL MODE, CODE 32 AND THEN 33
* trim0 rises 40 us after the ramp, so the step comes from the bias as the ramp left it.
Vt0 trim0_src 0 dc 0 pwl(0 0 240u 0 240.002u {vccd})
Rt0 trim0_src trim0 1k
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

.csparam offset_v = {bg_offset * 1e-3}

.option klu noopiter
.control

* OFFSET ON XBG_INA
* A Vth shift of the pMOS on bga is an input offset of the OTA. A positive shift asks for
* bga above bgb, the sense that the start-up must overcome.
let vth_kit = @m.xdut.xcore.xbias.xbg_ina.msky130_fd_pr__pfet_g5v0d10v5[delvto]
let vth_shifted = vth_kit + offset_v
alter @m.xdut.xcore.xbias.xbg_ina.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&vth_shifted

* RAMP FROM ZERO
save v(out) v(inp) v(xdut.xcore.xbias.bga) @m.xdut.xcore.xbias.xbg_pa.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 100n 248u 0 400n

* STATE OF THE LOOP, AND THE STEP
meas tran bga_low min v(xdut.xcore.xbias.bga) from=210u to=248u
meas tran bga_end find v(xdut.xcore.xbias.bga) at=240u
meas tran branch find @m.xdut.xcore.xbias.xbg_pa.msky130_fd_pr__pfet_g5v0d10v5[id] at=240u
meas tran out_32 avg v(out) from=238u to=240u
meas tran in_32 avg v(inp) from=238u to=240u
meas tran out_33 avg v(out) from=246u to=248u
meas tran in_33 avg v(inp) from=246u to=248u
let step_mv = 1000 * ((out_33 - in_33) - (out_32 - in_32))
let branch_ua = 1e6 * abs(branch)
let bga_v = bga_low
echo "bga_v = $&bga_v"
echo "bga_end_v = $&bga_end"
echo "branch_ua = $&branch_ua"
echo "step_mv = $&step_mv"
rusage netloadtime netpreptime netparsetime time
.endc
.end

gastrimamp PGA inverting gain -7, the slope between two levels of PGA_REF
.include $ROOT/spice/gastrimamp.spice

.include $ROOT/benches/pga_mode.inc

* G = 8 (code 4) WITH THE SIGNAL ON PGA_REF
* INP holds the reference, and OUT = 8 INP - 7 PGA_REF moves 0.1 V either side of mid-scale
* as PGA_REF steps from 0.5 V + 0.1 V / 7 to 0.5 V - 0.1 V / 7. PGA_REF's source is ideal, so its own resistance adds nothing to Rg.
Vpgaref pga_ref 0 pwl(0 0.5142857 10u 0.5142857 10.005u 0.4857143)
Vgain0 gain_src0 0 0
Vgain1 gain_src1 0 0
Vgain2 gain_src2 0 {vccd}
.param level = {(vdd / 2 + 7 * 0.5) / 8}
Vinp inp_src 0 dc {level}
Rinp inp_src inp 1k
Rinn inn 0 1g
Cload out 0 100p
Rload out 0 25k
xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control
* A staircase stands in for a DC sweep, because each operating point of this circuit needs
* gmin stepping and takes seconds. Each level holds for 20 time constants of the loop.
save v(out) v(pga_ref)
tran 0.5u 20u 0 0.5u
meas tran out1 find v(out) at=9.8u
meas tran ref1 find v(pga_ref) at=9.8u
meas tran out2 find v(out) at=19.8u
meas tran ref2 find v(pga_ref) at=19.8u
let slope = (out2 - out1) / (ref2 - ref1)
let inv_err = 100 * (slope / (-7) - 1)
echo "inv_err_pct = $&inv_err"
rusage netloadtime netpreptime netparsetime time
.endc
.end

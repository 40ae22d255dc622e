gastrimamp PGA settling after a gain change and after a 20 mV input step
.include $ROOT/spice/gastrimamp.spice

.param pga_ref=0.5
.include $ROOT/benches/pga_mode.inc
Vpgaref pga_ref 0 {pga_ref}

* G = 4 (code 3) TO G = 8 (code 4) AT 10 US, THEN A 20 MV STEP AT 60 US
* INP sits 0.1 V above PGA_REF, so OUT moves from 0.9 V to 1.3 V and then by 160 mV.
Vgain0 gain_src0 0 pwl(0 {vccd} 10u {vccd} 10.002u 0)
Vgain1 gain_src1 0 pwl(0 {vccd} 10u {vccd} 10.002u 0)
Vgain2 gain_src2 0 pwl(0 0 10u 0 10.002u {vccd})
Vinp inp_src 0 pwl(0 0.6 60u 0.6 60.005u 0.62)
Rinp inp_src inp 1k
Rinn inn 0 1g
Cload out 0 100p
Rload out 0 25k
xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control
save v(out)
tran 5n 110u 0 20n

* SETTLING TO 0.1 % OF EACH STEP
* The last instant after each event at which OUT is outside 0.1 % of the step from its final level.
meas tran before avg v(out) from=8u to=10u
meas tran after_gain avg v(out) from=56u to=60u
meas tran after_step avg v(out) from=106u to=110u
let band = 1e-3 * abs(after_gain - before)
let outside = (abs(v(out) - after_gain) gt band) * (time gt 10u) * (time lt 60u)
let settle_gain = 1e6 * (vecmax(outside * time) - 10u)
let band = 1e-3 * abs(after_step - after_gain)
let outside = (abs(v(out) - after_step) gt band) * (time gt 60u)
let settle_step = 1e6 * (vecmax(outside * time) - 60u)
echo "settle_gain_us = $&settle_gain"
echo "settle_step_us = $&settle_step"

* WAVEFORM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata pga_settle_wave.txt v(out)
.endc
.end

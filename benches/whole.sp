gastrimamp whole circuit, power-up and calibration, then unity-gain buffer
.include $ROOT/spice/gastrimamp.spice

.param vstart=0.5
.param gain_code=0
.param ref_end=0

* In PGA mode (gain_code 1 to 7) INP moves to PGA_REF, at 0.35 V or VDDA - 1.5 V, and the
* offset is referred to the input through the nominal gain.
.param code = {gain_code}
.param ref_high = {ref_end}
.param pga_ref = {code > 0 ? 0.35 + ref_high * (vdd - 1.85) : 0.5}
.param vin = {pga_ref}
.param gain = {code > 0 ? pow(2, code - 1) : 1}
Vgain gain_ref 0 {gain}
.include $ROOT/benches/whole_circuit.inc

.control
save v(out) v(inp) v(pga_ref) v(gain_ref) v(en_pad) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 10n 70u 0 10n

* BEFORE ENABLE, RESET CODE
meas tran pre_out avg v(out) from=17u to=20u
meas tran pre_in avg v(inp) from=17u to=20u

* CALIBRATION TIME
meas tran t_en when v(en_pad)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1

* AFTER CALIBRATION
meas tran post_out avg v(out) from=66u to=70u
meas tran post_in avg v(inp) from=66u to=70u
meas tran b0 find v(trim0) at=69u
meas tran b1 find v(trim1) at=69u
meas tran b2 find v(trim2) at=69u
meas tran b3 find v(trim3) at=69u
meas tran b4 find v(trim4) at=69u
meas tran b5 find v(trim5) at=69u

meas tran ref avg v(pga_ref) from=66u to=70u
meas tran gain find v(gain_ref) at=69u
let pretrim = 1000 * ((pre_out - ref) / gain - (pre_in - ref))
let offset = 1000 * ((post_out - ref) / gain - (post_in - ref))
let caltime = 1e6 * (t_done - t_en)
let code = (b0 gt 0.8) + 2 * (b1 gt 0.8) + 4 * (b2 gt 0.8) + 8 * (b3 gt 0.8) + 16 * (b4 gt 0.8) + 32 * (b5 gt 0.8)
* WAVEFORMS FOR THE DATASHEET PLOTS
set wr_singlescale
set wr_vecnames
wrdata whole_wave.txt v(out) v(inp) v(en_pad) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

echo "pretrim_mv = $&pretrim"
echo "offset_mv = $&offset"
echo "cal_time_us = $&caltime"
echo "trim_code = $&code"
.endc
.end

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

* RUN LENGTH BY MODE
* DONE comes at most 31.7 us after EN as a buffer and 38.7 us in PGA mode. The G = 64 loop
* settles with a time constant of up to 6.3 us, so the PGA reads OUT 10 us and 16 us after DONE,
* the buffer 1 us and 3 us after.
.param pga = {code > 0 ? 1 : 0}
.csparam pga_mode = {pga}
.csparam t_stop = {t_en + (pga ? 38.7u + 18.3u : 31.7u + 4.3u)}
.csparam read_a = {pga ? 10u : 1u}
.csparam read_b = {pga ? 16u : 3u}
.csparam read_length = {pga ? 2u : 1u}

.option klu noopiter
.control
* ngspice cuts trtol to 1 in a circuit with XSPICE parts, which about doubles the
* calibration's time steps. trtol goes back to 7 (doc/notes/bench-whole-reads.md).
set xtrtol=7
save v(out) v(inp) v(pga_ref) v(gain_ref) v(en_pad) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 40n $&t_stop 0 40n

* CALIBRATION TIME
meas tran t_en when v(en_pad)=0.8 rise=1
meas tran t_done when v(done)=0.8 rise=1
let caltime = 1e6 * (t_done - t_en)

* BEFORE ENABLE, RESET CODE
let pre_from = t_en - 1.05u
let pre_to = t_en - 0.05u
meas tran pre_out avg v(out) from=$&pre_from to=$&pre_to
meas tran pre_in avg v(inp) from=$&pre_from to=$&pre_to

* OUT AT DONE
meas tran done_out find v(out) at=$&t_done

* TWO READS AFTER DONE, WHOLE CLOCK PERIODS
let a_from = t_done + read_a
let a_to = a_from + read_length
let b_from = t_done + read_b
let b_to = b_from + read_length
let b_mid = b_from + 0.5u
meas tran a_out avg v(out) from=$&a_from to=$&a_to
meas tran a_in avg v(inp) from=$&a_from to=$&a_to
meas tran post_out avg v(out) from=$&b_from to=$&b_to
meas tran post_in avg v(inp) from=$&b_from to=$&b_to
meas tran ref avg v(pga_ref) from=$&b_from to=$&b_to
meas tran gain find v(gain_ref) at=$&b_mid
meas tran b0 find v(trim0) at=$&b_mid
meas tran b1 find v(trim1) at=$&b_mid
meas tran b2 find v(trim2) at=$&b_mid
meas tran b3 find v(trim3) at=$&b_mid
meas tran b4 find v(trim4) at=$&b_mid
meas tran b5 find v(trim5) at=$&b_mid

let offset = 1000 * ((post_out - ref) / gain - (post_in - ref))
let offset_a = 1000 * ((a_out - ref) / gain - (a_in - ref))
let settle = offset_a - offset
let done_error = 1000 * (done_out - post_out) / gain
let code = (b0 gt 0.8) + 2 * (b1 gt 0.8) + 4 * (b2 gt 0.8) + 8 * (b3 gt 0.8) + 16 * (b4 gt 0.8) + 32 * (b5 gt 0.8)

* WAVEFORMS FOR THE DATASHEET PLOTS
set wr_singlescale
set wr_vecnames
wrdata whole_wave.txt v(out) v(inp) v(en_pad) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

* In PGA mode the G = 64 loop can't settle from power-up before EN, so no pre-trim offset is
* read there.
if pga_mode = 0
  let pretrim = 1000 * ((pre_out - ref) / gain - (pre_in - ref))
  echo "pretrim_mv = $&pretrim"
end
echo "offset_mv = $&offset"
echo "offset_settle_mv = $&settle"
echo "done_error_mv = $&done_error"
echo "cal_time_us = $&caltime"
echo "trim_code = $&code"
rusage netloadtime netpreptime netparsetime time
.endc
.end

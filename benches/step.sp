gastrimamp 20 mV step in unity gain
.include $ROOT/spice/gastrimamp.spice
.include $ROOT/benches/normal_mode.inc

.param cload=100p
.option klu

* FOLLOWER, 20 MV STEP WITH 5 NS EDGE
Vinp inp_src 0 pwl(0 0.49 1u 0.49 1.005u 0.51)
Rinp inp_src inp 1k
Cload out 0 {cload}
Rload out 0 25k

xdut vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

.control
* Keep the 5 ns maximum step. A coarser one raises the overshoot read at 180 pF.
tran 5n 11u 0 5n
meas tran final avg v(out) from=9u to=11u
meas tran peak max v(out) from=1u to=7u
meas tran late_max max v(out) from=5u to=9u
meas tran late_min min v(out) from=5u to=9u
let ring = 100 * max(abs(late_max - final), abs(late_min - final)) / 0.02
let overshoot = 100 * (peak - final) / 0.02

* SETTLING TO 0.1 %
* The last instant after the step at which OUT is outside 20 uV of its final level.
let outside = (abs(v(out) - final) gt 20u) * (time gt 1u)
let settle = 1e6 * (vecmax(outside * time) - 1u)
echo "ring_pct = $&ring"
echo "overshoot_pct = $&overshoot"
echo "settle_us = $&settle"

* WAVEFORM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt v(out)
rusage netloadtime netpreptime netparsetime time
.endc
.end

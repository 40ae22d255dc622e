gastrimamp PGA gain error, the slope between two input levels at every gain
.include $ROOT/spice/gastrimamp.spice

.param ref_end=0
.param ref_high = {ref_end}
.param pga_ref = {0.35 + ref_high * (vdd - 1.85)}
.include $ROOT/benches/pga_mode.inc
Vpgaref pga_ref 0 {pga_ref}
.option reltol=1e-5 vntol=1e-7

* GAIN CODE AND INPUT LEVEL FROM TWO STAIRCASES
* Codes 1 to 7 in turn, each with four input levels (step, 0 to 3), held long enough for the
* closed loop to settle within 1 ppm (15 time constants at G = 64). Steps 0 and 1 put OUT
* 0.1 V below and above mid-scale, steps 2 and 3 around SW_TOP's worst level (worst). INP
* stays below VDDA - 1.3 V, inside the measured input range, so a pair that G = 1 cannot
* reach moves down as a pair. Staircases stand in for DC sweeps, because each operating
* point of this circuit needs gmin stepping and takes seconds.
.param hold1 = 4.5u
.param hold8 = 9u
.param hold16 = 18u
.param hold32 = 36u
.param hold64 = 72u
.param start1 = 1u
.param start2 = {start1 + 4 * hold1}
.param start3 = {start2 + 4 * hold1}
.param start4 = {start3 + 4 * hold1}
.param start5 = {start4 + 4 * hold8}
.param start6 = {start5 + 4 * hold16}
.param start7 = {start6 + 4 * hold32}
.param finish = {start7 + 4 * hold64}
Vcode code 0 dc 1 pwl(0 1 {start2} 1 {start2 + 1n} 2 {start3} 2 {start3 + 1n} 3 {start4} 3 {start4 + 1n} 4
+ {start5} 4 {start5 + 1n} 5 {start6} 5 {start6 + 1n} 6 {start7} 6 {start7 + 1n} 7)
Vstep step 0 dc 0 pwl(0 0
+ {start1 + hold1} 0 {start1 + hold1 + 1n} 1 {start1 + 2 * hold1} 1 {start1 + 2 * hold1 + 1n} 2 {start1 + 3 * hold1} 2 {start1 + 3 * hold1 + 1n} 3
+ {start2} 3 {start2 + 1n} 0
+ {start2 + hold1} 0 {start2 + hold1 + 1n} 1 {start2 + 2 * hold1} 1 {start2 + 2 * hold1 + 1n} 2 {start2 + 3 * hold1} 2 {start2 + 3 * hold1 + 1n} 3
+ {start3} 3 {start3 + 1n} 0
+ {start3 + hold1} 0 {start3 + hold1 + 1n} 1 {start3 + 2 * hold1} 1 {start3 + 2 * hold1 + 1n} 2 {start3 + 3 * hold1} 2 {start3 + 3 * hold1 + 1n} 3
+ {start4} 3 {start4 + 1n} 0
+ {start4 + hold8} 0 {start4 + hold8 + 1n} 1 {start4 + 2 * hold8} 1 {start4 + 2 * hold8 + 1n} 2 {start4 + 3 * hold8} 2 {start4 + 3 * hold8 + 1n} 3
+ {start5} 3 {start5 + 1n} 0
+ {start5 + hold16} 0 {start5 + hold16 + 1n} 1 {start5 + 2 * hold16} 1 {start5 + 2 * hold16 + 1n} 2 {start5 + 3 * hold16} 2 {start5 + 3 * hold16 + 1n} 3
+ {start6} 3 {start6 + 1n} 0
+ {start6 + hold32} 0 {start6 + hold32 + 1n} 1 {start6 + 2 * hold32} 1 {start6 + 2 * hold32 + 1n} 2 {start6 + 3 * hold32} 2 {start6 + 3 * hold32 + 1n} 3
+ {start7} 3 {start7 + 1n} 0
+ {start7 + hold64} 0 {start7 + hold64 + 1n} 1 {start7 + 2 * hold64} 1 {start7 + 2 * hold64 + 1n} 2 {start7 + 3 * hold64} 2 {start7 + 3 * hold64 + 1n} 3)
Vworst worst 0 dc 1.5

* TIMES FOR THE CONTROL SECTION
Vfinish finish_time 0 dc {finish}
Vhold1 hold1_time 0 dc {hold1}
Vhold8 hold8_time 0 dc {hold8}
Vhold16 hold16_time 0 dc {hold16}
Vhold32 hold32_time 0 dc {hold32}
Vhold64 hold64_time 0 dc {hold64}
Bgain0 gain_src0 0 v = ({vccd}) * (floor(v(code) + 0.5) - 2 * floor((floor(v(code) + 0.5)) / 2))
Bgain1 gain_src1 0 v = ({vccd}) * (floor((floor(v(code) + 0.5)) / 2) - 2 * floor((floor(v(code) + 0.5)) / 4))
Bgain2 gain_src2 0 v = ({vccd}) * floor((floor(v(code) + 0.5)) / 4)
Bgain g 0 v = pow(2, floor(v(code) + 0.5) - 1)
Bcentre centre 0 v = v(step) < 1.5 ? ({vdd / 2}) : v(worst)
Bside side 0 v = (v(step) - 2 * floor(v(step) / 2 + 0.25)) > 0.5 ? 0.1 : -0.1
Bhigh high 0 v = ({pga_ref}) + (v(centre) + 0.1 - ({pga_ref})) / v(g) - ({vdd - 1.3})
Binp inp_src 0 v = ({pga_ref}) + (v(centre) + v(side) - ({pga_ref})) / v(g) - max(v(high), 0)

* PGA INTO 100 PF || 25 KOHM, INN LEFT OPEN
Rinp inp_src inp 1k
Rinn inn 0 1g
Cload out 0 100p
Rload out 0 25k
xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

* SW_TOP ALONE, ITS RESISTANCE AGAINST THE LEVEL OF OUT
* A second ladder at G = 1 with 1 V across it, so SW_TOP carries 7.6 uA at every level and
* inn_s reads the ladder top. Slow ramps stand in for a DC sweep, because each operating
* point of this circuit needs gmin stepping and takes seconds. The first ramp runs up to
* 1.3 V with the bottom 1 V above the top, the second from 1.1 V with it 1 V below.
Vsweep top_s 0 dc 0.1 pwl(0 0.1 2u 0.1 52u 1.3 54u 1.1 104u {vdd - 0.1})
Vref_s ref_s 0 dc 1.1 pwl(0 1.1 2u 1.1 52u 2.3 54u 0.1 104u {vdd - 1.1})
Cinn_s inn_s 0 10f
Rinn_s inn_s 0 10g
Vswin_s swin_s 0 {vdd}
xsweep vdda vccd 0 top_s ref_s inn_s swin_s vccd 0 0 pga_s pgab_s gastrimamp_pga

.control
* SW_TOP'S WORST LEVEL, 0.1 V FROM EITHER RAIL
save v(top_s) v(inn_s) i(vsweep) v(finish_time) v(hold1_time) v(hold8_time) v(hold16_time) v(hold32_time) v(hold64_time)
tran 0.2u 104u 0 0.2u
let ron = abs(v(top_s) - v(inn_s)) / abs(i(vsweep))
meas tran ron_low max ron from=2u to=52u
meas tran t_low max_at ron from=2u to=52u
meas tran ron_high max ron from=56u to=104u
meas tran t_high max_at ron from=56u to=104u
let t_worst = ron_low gt ron_high ? t_low : t_high
let ron_max = ron_low gt ron_high ? ron_low : ron_high
meas tran worst_level find v(top_s) at=$&t_worst
echo "sw_top_ohm = $&ron_max"
echo "sw_top_level_v = $&worst_level"
alter @vworst[dc] = $&worst_level
let time_value = v(finish_time)[0]
set finish_v = "$&time_value"
let time_value = v(hold1_time)[0]
set hold1_v = "$&time_value"
let time_value = v(hold8_time)[0]
set hold8_v = "$&time_value"
let time_value = v(hold16_time)[0]
set hold16_v = "$&time_value"
let time_value = v(hold32_time)[0]
set hold32_v = "$&time_value"
let time_value = v(hold64_time)[0]
set hold64_v = "$&time_value"

* SLOPE AT EVERY GAIN
* Each level is read 2 % of its hold before the next step.
save v(out) v(inp)
tran 0.5u $finish_v 0 4u
let start = 1e-6
set worst_v = 0
foreach code 1 2 3 4 5 6 7
  if $code le 3
    let hold = $hold1_v
  end
  if $code eq 4
    let hold = $hold8_v
  end
  if $code eq 5
    let hold = $hold16_v
  end
  if $code eq 6
    let hold = $hold32_v
  end
  if $code eq 7
    let hold = $hold64_v
  end
  foreach k 0 1 2 3
    let t_at = start + ($k + 0.98) * hold
    meas tran out$k find v(out) at=$&t_at
    meas tran in$k find v(inp) at=$&t_at
  end
  let g = 2 ^ ($code - 1)
  let mid = (out1 - out0) / (in1 - in0) / g - 1
  let low = (out3 - out2) / (in3 - in2) / g - 1
  let err = 100 * (abs(mid) gt abs(low) ? mid : low)
  echo "err_pct_g$&g = $&err"
  if abs(err) gt abs($worst_v)
    set worst_v = "$&err"
  end
  let start = start + 4 * hold
end
echo "err_pct = $worst_v"
.endc
.end

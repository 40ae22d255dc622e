gastrimamp PGA gain error, small-signal gain at 1 Hz at every gain and level of OUT
.include $ROOT/spice/gastrimamp.spice

.param ref_end=0
.param tolerance=1e-5
.param ref_high = {ref_end}
.param pga_ref = {0.35 + ref_high * (vdd - 1.85)}
.csparam vdd_v={vdd}
.csparam vccd_v={vccd}
.csparam pga_ref_v={pga_ref}
.csparam tolerance_v={tolerance}
.include $ROOT/benches/pga_mode.inc
Vpgaref pga_ref 0 {pga_ref}

* OPERATING POINTS
* Newton from the junction defaults never converges in this circuit, so each operating
* point goes straight to gmin stepping (noopiter), and KLU halves the cost of each step.
* Each ac run keeps its operating point as a plot of its own, so one operating point gives
* both the level of OUT and the gain there.
.option vntol=1e-9 klu noopiter keepopinfo

* GAIN CODE, G = 1 UNTIL THE CONTROL SECTION SETS IT
Vgain0 gain_src0 0 {vccd}
Vgain1 gain_src1 0 0
Vgain2 gain_src2 0 0

* PGA INTO 100 PF || 25 KOHM, INN LEFT OPEN
Vinp inp_src 0 dc {pga_ref} ac 0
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
let tolerance = tolerance_v
option reltol = $&tolerance
set vdd_s = "$&vdd_v"
set vccd_s = "$&vccd_v"
set ref_s = "$&pga_ref_v"

* SW_TOP'S WORST LEVEL, 0.1 V FROM EITHER RAIL
* Gear integration, because trapezoidal ringing in the ladder's capacitive current leaves
* a ripple of 0.1 Ohm on the flat peak. The peak is the vertex of a parabola through the
* highest point of a uniform grid and its two neighbours, so it does not hop between points.
save v(top_s) v(inn_s) i(vsweep)
option method=gear
tran 0.5u 104u 0 0.5u
option method=trap
linearize v(top_s) v(inn_s) i(vsweep)
let ron = abs(v(top_s) - v(inn_s)) / abs(i(vsweep))
meas tran ron_low max ron from=2u to=52u
meas tran t_low max_at ron from=2u to=52u
meas tran ron_high max ron from=56u to=104u
meas tran t_high max_at ron from=56u to=104u
let t_peak = ron_low gt ron_high ? t_low : t_high
let ron_max = ron_low gt ron_high ? ron_low : ron_high
let t_before = t_peak - 5e-7
let t_after = t_peak + 5e-7
meas tran ron_before find ron at=$&t_before
meas tran ron_after find ron at=$&t_after
let t_worst = t_peak + 2.5e-7 * (ron_before - ron_after) / (ron_before - 2 * ron_max + ron_after)
meas tran worst_level find v(top_s) at=$&t_worst
echo "sw_top_ohm = $&ron_max"
echo "sw_top_level_v = $&worst_level"
set worst_s = "$&worst_level"

* GAIN AT EACH LEVEL, G = 1 TO 64
* The offset found at each gain sets INP for the next, whose common mode lies closer, so
* OUT reaches its level at G = 32 and G = 64 as well. INP stays at or below VDDA - 1.5 V, the
* top of the specified input range: at 2.7 V a mismatch sample at G = 1 read 0.59 % at
* VDDA - 1.3 V, where the pair's tail runs out of headroom. The figures stay in a plot of their own and read each run's
* plots by name, so a run that fails can't leave the figures of the point before.
setplot new
set results = $curplot
let level_mid = $vdd_s / 2
let level_worst = $worst_s
let input_high = $vdd_s - 1.5
save v(out)
alter @vinp[acmag] = 1
foreach level mid worst
  let offset = 0
  foreach code 1 2 3 4 5 6 7
    let g = 2 ^ ($code - 1)
    let bit0 = $vccd_s * ($code - 2 * floor($code / 2))
    let bit1 = $vccd_s * (floor($code / 2) - 2 * floor($code / 4))
    let bit2 = $vccd_s * floor($code / 4)
    alter vgain0 dc = $&bit0
    alter vgain1 dc = $&bit1
    alter vgain2 dc = $&bit2
    let inp_v = $ref_s + (level_{$level} - $ref_s) / g - offset
    if inp_v gt input_high
      let inp_v = input_high
    end
    alter vinp dc = $&inp_v
    ac lin 1 1 1

    set ac_plot = $curplot
    setplot previous
    set op_plot = $curplot
    setplot $results
    let closed = real({$ac_plot}.v(out))
    let out_v = {$op_plot}.v(out)
    let offset = (out_v - $ref_s) / closed - (inp_v - $ref_s)
    let err_{$level}_{$code} = 100 * (closed / g - 1)
    let err = err_{$level}_{$code}
    set gain = "$&g"
    echo "err_pct_{$level}_g{$gain} = $&err"
    echo "out_{$level}_g{$gain}_v = $&out_v"
    echo "inp_{$level}_g{$gain}_v = $&inp_v"
  end
end

* WORSE LEVEL AT EACH GAIN, WORST GAIN
let worst = 0
foreach code 1 2 3 4 5 6 7
  let g = 2 ^ ($code - 1)
  let err = abs(err_mid_{$code}) gt abs(err_worst_{$code}) ? err_mid_{$code} : err_worst_{$code}
  echo "err_pct_g$&g = $&err"
  let worst = abs(err) gt abs(worst) ? err : worst
end
echo "err_pct = $&worst"
rusage netloadtime netpreptime netparsetime time
.endc
.end

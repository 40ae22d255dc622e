gastrimamp PGA loop gain at 30 pF, 100 pF and 180 pF, broken by Tian probes between OUT and the ladder and in the FBS path
.include $ROOT/spice/gastrimamp.spice

.param gain_code=1
.param ref_end=0
.param ref_high = {ref_end}
.param pga_ref = {0.35 + ref_high * (vdd - 1.85)}
.param gain = {pow(2, gain_code - 1)}
.include $ROOT/benches/pga_mode.inc
Vpgaref pga_ref 0 {pga_ref}
Vgain0 gain_src0 0 {vccd * (gain_code - 2 * floor(gain_code / 2))}
Vgain1 gain_src1 0 {vccd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
Vgain2 gain_src2 0 {vccd * floor(gain_code / 4)}

* OPERATING POINT
* Every ac run solves the operating point again. Newton from the junction defaults never
* converges in this circuit, so each goes straight to gmin stepping (noopiter), KLU halves
* the cost of each step, and the first run keeps its operating point for out_dc_v.
.option klu noopiter keepopinfo

* PGA AT MID-SCALE INTO 25 KOHM AND CLOAD, INN LEFT OPEN
* The three loads share one operating point, and the control section sets each in turn.
Vinp inp_src 0 dc {pga_ref + (vdd / 2 - pga_ref) / gain} ac 0
Rinp inp_src inp 1k
Rinn inn 0 1g
Cload out 0 100p
Rload out 0 25k

* PROBES
* x is the side that feeds the loop's input, y the side the forward path drives
Vouter ladder_x out dc 0 ac 0
Iouter 0 ladder_x dc 0 ac 0
Vinner v1 fbs dc 0 ac 0
Iinner 0 v1 dc 0 ac 0

* OUTER LOOP OPENED FOR THE INNER RUNS
* As in the loop bench, the inner margin is taken with the outer loop closed at DC only.
Lopen ladder_x ladder 1p
Copen ladder 0 1a
xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref
+ v1 fbs ladder gastrimamp_wired

.control
set wr_singlescale
set wr_vecnames
set first = 1

foreach load 30p 100p 180p
  alter @cload[capacitance] = $load
  alter @lopen[inductance] = 1p
  alter @copen[capacitance] = 1a

  * OUTER LOOP
  alter @vouter[acmag] = 1
  ac dec 20 1 1g
  set run_v = $curplot
  if $first eq 1
    setplot previous
    let vout_dc = v(out)
    echo "out_dc_v = $&vout_dc"
    setplot $run_v
    set first = 0
  end
  alter @vouter[acmag] = 0
  alter @iouter[acmag] = 1
  ac dec 20 1 1g
  set run_i = $curplot
  alter @iouter[acmag] = 0
  let vx_re_v = real({$run_v}.v(ladder_x))
  let vx_im_v = imag({$run_v}.v(ladder_x))
  let vy_re_v = real({$run_v}.v(out))
  let vy_im_v = imag({$run_v}.v(out))
  let ip_re_v = real({$run_v}.i(vouter))
  let ip_im_v = imag({$run_v}.i(vouter))
  let vx_re_i = real({$run_i}.v(ladder_x))
  let vx_im_i = imag({$run_i}.v(ladder_x))
  let vy_re_i = real({$run_i}.v(out))
  let vy_im_i = imag({$run_i}.v(out))
  let ip_re_i = real({$run_i}.i(vouter))
  let ip_im_i = imag({$run_i}.i(vouter))
  wrdata tian_outer_{$load}.txt vx_re_v vx_im_v vy_re_v vy_im_v ip_re_v ip_im_v vx_re_i vx_im_i vy_re_i vy_im_i ip_re_i ip_im_i

  * CLOSED-LOOP BANDWIDTH, 100 PF ONLY
  if $load eq 100p
    alter @vinp[acmag] = 1
    ac dec 20 100 1g
    alter @vinp[acmag] = 0
    let closed = vdb(out)
    let flat = closed[0] - 3
    meas ac bw_hz when closed=flat fall=1
    let bw_khz = bw_hz / 1e3
    echo "bandwidth_khz_$load = $&bw_khz"
  end

  * INNER LOOP, OUTER LOOP CLOSED AT DC ONLY
  alter @lopen[inductance] = 1e9
  alter @copen[capacitance] = 1
  alter @vinner[acmag] = 1
  ac dec 20 1 1g
  set run_v = $curplot
  alter @vinner[acmag] = 0
  alter @iinner[acmag] = 1
  ac dec 20 1 1g
  set run_i = $curplot
  alter @iinner[acmag] = 0
  let vx_re_v = real({$run_v}.v(v1))
  let vx_im_v = imag({$run_v}.v(v1))
  let vy_re_v = real({$run_v}.v(fbs))
  let vy_im_v = imag({$run_v}.v(fbs))
  let ip_re_v = real({$run_v}.i(vinner))
  let ip_im_v = imag({$run_v}.i(vinner))
  let vx_re_i = real({$run_i}.v(v1))
  let vx_im_i = imag({$run_i}.v(v1))
  let vy_re_i = real({$run_i}.v(fbs))
  let vy_im_i = imag({$run_i}.v(fbs))
  let ip_re_i = real({$run_i}.i(vinner))
  let ip_im_i = imag({$run_i}.i(vinner))
  wrdata tian_inner_{$load}.txt vx_re_v vx_im_v vy_re_v vy_im_v ip_re_v ip_im_v vx_re_i vx_im_i vy_re_i vy_im_i ip_re_i ip_im_i
end
rusage netloadtime netpreptime netparsetime time
.endc
.end

gastrimamp model bench, the amplifier in PGA mode: input error at G = 1 and loop gain at G = 64
.include $ROOT/spice/gastrimamp.spice

* INP AT EACH POINT OF THE TRANSISTOR BENCH
.param pga_ref=0.35
.param in_mid_g1=0.5
.param in_mid_g2=0.5
.param in_mid_g4=0.5
.param in_mid_g8=0.5
.param in_mid_g16=0.5
.param in_mid_g32=0.5
.param in_mid_g64=0.5
.param in_worst_g1=0.5
.param in_worst_g2=0.5
.param in_worst_g4=0.5
.param in_worst_g8=0.5
.param in_worst_g16=0.5
.param in_worst_g32=0.5
.param in_worst_g64=0.5
.csparam pga_ref_v={pga_ref}
.csparam vccd_v={vccd}
.csparam in_mid_g1_v={in_mid_g1}
.csparam in_mid_g2_v={in_mid_g2}
.csparam in_mid_g4_v={in_mid_g4}
.csparam in_mid_g8_v={in_mid_g8}
.csparam in_mid_g16_v={in_mid_g16}
.csparam in_mid_g32_v={in_mid_g32}
.csparam in_mid_g64_v={in_mid_g64}
.csparam in_worst_g1_v={in_worst_g1}
.csparam in_worst_g2_v={in_worst_g2}
.csparam in_worst_g4_v={in_worst_g4}
.csparam in_worst_g8_v={in_worst_g8}
.csparam in_worst_g16_v={in_worst_g16}
.csparam in_worst_g32_v={in_worst_g32}
.csparam in_worst_g64_v={in_worst_g64}
.include $ROOT/benches/pga_mode.inc
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

* Every ac run solves the operating point again, straight by gmin stepping (noopiter),
* because Newton from the junction defaults never converges in this circuit. The loop runs
* keep their operating point for the level of OUT.
.option klu noopiter keepopinfo

* GAIN CODE, G = 1 FIRST
Vgain0 gain_src0 0 {vccd}
Vgain1 gain_src1 0 0
Vgain2 gain_src2 0 0

* PGA INTO 100 PF || 25 KOHM, INN LEFT OPEN
Vpgaref pga_ref 0 {pga_ref}
Vinp inp_src 0 dc {pga_ref} ac 0
Rinp inp_src inp 1k
Rinn inn 0 1g
Cload out 0 100p
Rload out 0 25k

* TIAN PROBE BETWEEN OUT AND THE LADDER
* x is the side that feeds the ladder, y the side the amplifier drives
Vouter ladder_x out dc 0 ac 0
Iouter 0 ladder_x dc 0 ac 0
xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref
+ v1 v1 ladder_x gastrimamp_wired

.control
set wr_singlescale
set wr_vecnames

* INPUT ERROR AT G = 1
* A small signal on INP at each input level of the transistor bench. OUT follows INP, and
* inp_i - inn_i moves with the common mode and with OUT over the open-loop gain.
alter @vinp[acmag] = 1
foreach level mid worst
  foreach gain 1 2 4 8 16 32 64
    let inp_v = in_{$level}_g{$gain}_v
    alter vinp dc = $&inp_v
    ac lin 1 1 1
    let error_per_input = real(v(xdut.inp_i) - v(xdut.inn_i))
    let out_excess = real(v(out)) - 1
    echo "error_per_input_{$level}_g{$gain} = $&error_per_input"
    echo "out_excess_{$level}_g{$gain} = $&out_excess"
  end
end
alter @vinp[acmag] = 0

* LOOP GAIN AT G = 64, OUT AT MID-SCALE AND AT SW_TOP'S WORST LEVEL
* Each run is written out at once, since ngspice numbers the plots across analyses.
alter vgain1 dc = $&vccd_v
alter vgain2 dc = $&vccd_v
foreach level mid worst
  let inp_v = in_{$level}_g64_v
  alter vinp dc = $&inp_v
  alter @vouter[acmag] = 1
  ac dec 1 1 10
  set run_v = $curplot
  setplot previous
  let out_level = v(out)
  echo "out_{$level}_g64_v = $&out_level"
  setplot $run_v
  let vx_re_v = real(v(ladder_x))
  let vx_im_v = imag(v(ladder_x))
  let vy_re_v = real(v(out))
  let vy_im_v = imag(v(out))
  let ip_re_v = real(i(vouter))
  let ip_im_v = imag(i(vouter))
  wrdata tian_{$level}_v.txt vx_re_v vx_im_v vy_re_v vy_im_v ip_re_v ip_im_v
  alter @vouter[acmag] = 0
  alter @iouter[acmag] = 1
  ac dec 1 1 10
  let vx_re_i = real(v(ladder_x))
  let vx_im_i = imag(v(ladder_x))
  let vy_re_i = real(v(out))
  let vy_im_i = imag(v(out))
  let ip_re_i = real(i(vouter))
  let ip_im_i = imag(i(vouter))
  wrdata tian_{$level}_i.txt vx_re_i vx_im_i vy_re_i vy_im_i ip_re_i ip_im_i
  alter @iouter[acmag] = 0
end
rusage netloadtime netpreptime netparsetime time
.endc
.end

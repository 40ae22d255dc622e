gastrimamp model bench, noise density, DC loop gain and the devices that set mismatch
.include $ROOT/spice/gastrimamp.spice
.include $ROOT/benches/normal_mode.inc

* FOLLOWER AT 0.5 V INTO 100 PF || 25 KOHM, OUTER LOOP THROUGH A TIAN PROBE
Vinp inp_src 0 dc 0.5 ac 0
Rinp inp_src inp 10
Cload out 0 100p
Rload out 0 25k
Vouter inn out dc 0 ac 0
Iouter 0 inn dc 0 ac 0

xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref v1 v1 out gastrimamp_wired

* LONE KIT DEVICES AT THE CORE'S AND THE TRIM REFERENCE'S BIAS
* Gate voltages are copied from the first operating point. They come after the amplifier,
* so that its mismatch draws are those of the other benches.
Vpb pb 0 0
Vub ub 0 0
xtail tail_d pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vtail tail_d 0 1.5
Ipair 0 pair_s dc 0
xpair 0 0 pair_s pair_s sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Iload 0 load_d dc 0
xload load_d load_d load_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrload load_s 0 0 sky130_fd_pr__res_high_po w=1.41 l=60
xunit unit_d ub vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
Vunit unit_d 0 1.0
Imirror 0 mirror_d dc 0
xmirror mirror_d mirror_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Idelta 0 delta_d dc 0
xdelta delta_d delta_d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK STAGE AGAINST ITS REPLICA
* An Mc1 finger at pbias with its drain where the replica's is, an Ma finger that follows
* vga at one eighth of the FBS current, and a lone Rc2.
Vga ga 0 0
Vsource source_d 0 0
xsource source_d pb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
Vfollow follow_d 0 1
Ifollow follow_s 0 dc 0
xfollow follow_d ga follow_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
Vrc2 rc2_a 0 1
xrc2 rc2_a 0 0 sky130_fd_pr__res_high_po w=1.41 l=70

* Sparse solver, since KLU breaks .noise. Every operating point fails its first Newton
* run, so it goes straight to gmin stepping.
.option noopiter
.control
set wr_singlescale
set wr_vecnames

* INPUT NOISE, 10 HZ TO 10 MHZ
* Run first, so that the spectrum is plot noise1.
alter @vinp[acmag] = 1
noise v(out) vinp dec 10 10 10meg
setplot noise1
let density = inoise_spectrum
wrdata input_noise.txt density
alter @vinp[acmag] = 0

* BIAS COPIES
op
alter vpb dc = $&v(xdut.pbias)
alter vub dc = $&v(xdut.ubias)
alter vga dc = $&v(xdut.vga)
alter vsource dc = $&v(xdut.vga)
alter vfollow dc = $&v(v1)
op
let tail = abs(i(vtail))
let tail_ua = 1e6 * tail
echo "tail_ua = $&tail_ua"
let finger = tail / 16
alter ipair dc = $&finger
let half_tail = tail / 2
set half_tail = "$&half_tail"
alter iload dc = $half_tail
alter imirror dc = $half_tail
let delta_finger = 17 * abs(i(vunit))
alter idelta dc = $&delta_finger
let replica_mv = 1000 * (v(xdut.xbias.vrh) - v(xdut.xbias.vrl))
echo "replica_mv = $&replica_mv"
let fbs = 12 * abs(i(vsource))
let fbs_ua = 1e6 * fbs
echo "fbs_ua = $&fbs_ua"
let follow_finger = fbs / 8
alter ifollow dc = $&follow_finger
op
let gm_pair_finger_us = 1e6 * @m.xpair.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_load_us = 1e6 * @m.xload.msky130_fd_pr__nfet_g5v0d10v5[gm]
let load_degeneration_kohm = 1e-3 * v(load_s) / $half_tail
let unit_na = 1e9 * abs(i(vunit))
let gm_unit_us = 1e6 * @m.xunit.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_mirror_us = 1e6 * @m.xmirror.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gm_delta_us = 1e6 * @m.xdelta.msky130_fd_pr__nfet_g5v0d10v5[gm]
let delta_finger_na = 1e9 * @m.xdelta.msky130_fd_pr__nfet_g5v0d10v5[id]
echo "gm_pair_finger_us = $&gm_pair_finger_us"
echo "gm_load_us = $&gm_load_us"
echo "load_degeneration_kohm = $&load_degeneration_kohm"
echo "unit_na = $&unit_na"
echo "gm_unit_us = $&gm_unit_us"
echo "gm_mirror_us = $&gm_mirror_us"
echo "gm_delta_us = $&gm_delta_us"
echo "delta_finger_na = $&delta_finger_na"
let gm_source_us = 1e6 * @m.xsource.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gm_follow_us = 1e6 * @m.xfollow.msky130_fd_pr__nfet_g5v0d10v5[gm]
let rc2_kohm = 1e-3 / abs(i(vrc2))
let rc2_head_ohm = @r.xrc2.rhead[resistance]
let rc2_body_ohm = @r.xrc2.rbody[resistance]
let load_head_ohm = @r.xrload.rhead[resistance]
let load_body_ohm = @r.xrload.rbody[resistance]
echo "gm_source_us = $&gm_source_us"
echo "gm_follow_us = $&gm_follow_us"
echo "rc2_kohm = $&rc2_kohm"
echo "rc2_head_ohm = $&rc2_head_ohm"
echo "rc2_body_ohm = $&rc2_body_ohm"
echo "load_head_ohm = $&load_head_ohm"
echo "load_body_ohm = $&load_body_ohm"

* DC LOOP GAIN, TIAN PROBE AT 1 HZ AND 10 HZ
* Each run is written out at once, since ngspice numbers the plots across analyses.
alter @vouter[acmag] = 1
ac dec 1 1 10
let vx_re_v = real(v(inn))
let vx_im_v = imag(v(inn))
let vy_re_v = real(v(out))
let vy_im_v = imag(v(out))
let ip_re_v = real(i(vouter))
let ip_im_v = imag(i(vouter))
wrdata tian_dc_v.txt vx_re_v vx_im_v vy_re_v vy_im_v ip_re_v ip_im_v
alter @vouter[acmag] = 0
alter @iouter[acmag] = 1
ac dec 1 1 10
let vx_re_i = real(v(inn))
let vx_im_i = imag(v(inn))
let vy_re_i = real(v(out))
let vy_im_i = imag(v(out))
let ip_re_i = real(i(vouter))
let ip_im_i = imag(i(vouter))
wrdata tian_dc_i.txt vx_re_i vx_im_i vy_re_i vy_im_i ip_re_i ip_im_i
rusage netloadtime netpreptime netparsetime time
.endc
.end

gastrimamp loop gain, outer and inner loops broken by Tian probes
.include $ROOT/spice/gastrimamp.spice

.param cload=100p

.include $ROOT/benches/normal_mode.inc

* FOLLOWER AT 0.5 V INTO 25 KOHM AND CLOAD
Vinp inp_src 0 dc 0.5
Rinp inp_src inp 1k
Cload out 0 {cload}
Rload out 0 25k

* PROBES
* x is the side that feeds the loop's input, y the side the forward path drives
Vouter inn_fb out dc 0 ac 0
Iouter 0 inn_fb dc 0 ac 0
Vinner v1 fbs dc 0 ac 0
Iinner 0 v1 dc 0 ac 0

* OUTER LOOP OPENED FOR THE INNER RUNS
* With the outer loop closed, the rest of the circuit seen from the inner probe is the
* follower without its Ca path, which has poles in the right half-plane, so the inner
* margin is taken with the outer loop closed at DC only (Lopen and Copen altered).
Lopen inn_fb inn 1p
Copen inn 0 1a
xdut vdda vccd 0 inp inn out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref v1 fbs out gastrimamp_wired

* Every operating point of this circuit needs gmin stepping, so the plain Newton pass is skipped.
.option klu noopiter
.control
op
let vout_dc = v(out)
echo "out_dc_v = $&vout_dc"

alter @vouter[acmag]=1
ac dec 20 0.01 1g
alter @vouter[acmag]=0
alter @iouter[acmag]=1
ac dec 20 0.01 1g
alter @iouter[acmag]=0
alter @lopen[inductance]=1e9
alter @copen[capacitance]=1
alter @vinner[acmag]=1
ac dec 20 0.01 1g
alter @vinner[acmag]=0
alter @iinner[acmag]=1
ac dec 20 0.01 1g

* PROBE DATA FOR meas/loopgain.py
set wr_singlescale
set wr_vecnames
let vx_re_v = real(ac1.v(inn_fb))
let vx_im_v = imag(ac1.v(inn_fb))
let vy_re_v = real(ac1.v(out))
let vy_im_v = imag(ac1.v(out))
let ip_re_v = real(ac1.i(vouter))
let ip_im_v = imag(ac1.i(vouter))
let vx_re_i = real(ac2.v(inn_fb))
let vx_im_i = imag(ac2.v(inn_fb))
let vy_re_i = real(ac2.v(out))
let vy_im_i = imag(ac2.v(out))
let ip_re_i = real(ac2.i(vouter))
let ip_im_i = imag(ac2.i(vouter))
wrdata tian_outer.txt vx_re_v vx_im_v vy_re_v vy_im_v ip_re_v ip_im_v vx_re_i vx_im_i vy_re_i vy_im_i ip_re_i ip_im_i

let vx_re_v = real(ac3.v(v1))
let vx_im_v = imag(ac3.v(v1))
let vy_re_v = real(ac3.v(fbs))
let vy_im_v = imag(ac3.v(fbs))
let ip_re_v = real(ac3.i(vinner))
let ip_im_v = imag(ac3.i(vinner))
let vx_re_i = real(ac4.v(v1))
let vx_im_i = imag(ac4.v(v1))
let vy_re_i = real(ac4.v(fbs))
let vy_im_i = imag(ac4.v(fbs))
let ip_re_i = real(ac4.i(vinner))
let ip_im_i = imag(ac4.i(vinner))
wrdata tian_inner.txt vx_re_v vx_im_v vy_re_v vy_im_v ip_re_v ip_im_v vx_re_i vx_im_i vy_re_i vy_im_i ip_re_i ip_im_i
rusage netloadtime netpreptime netparsetime time
.endc
.end

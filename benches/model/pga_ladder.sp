gastrimamp model bench, the PGA ladder alone: tap ratios, SW_TOP along the load line and a lone unit

.param pga_ref=0.35
.csparam pga_ref_v={pga_ref}
.csparam vdda_v={vdd}

* SUPPLIES
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vswin swin vdda 0

* LADDER ENDS FROM IDEAL SOURCES
Vtop top 0 {vdd / 2}
Vref pga_ref 0 {pga_ref}

* GAIN CODE
* The bits are rounded from the code, so each stays exact across the sweep.
Vcode code 0 1
Bg0 gain_lv0 0 V = {vccd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
Bg1 gain_lv1 0 V = {vccd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
Bg2 gain_lv2 0 V = {vccd} * floor(floor(v(code) + 0.5) / 4)

* No DC load on inn_i, since the pair's gate draws none
Cinn inn_i 0 1p
xladder vdda vccd 0 top pga_ref inn_i swin gain_lv0 gain_lv1 gain_lv2 pga pgab gastrimamp_pga

* LONE UNIT FOR ITS HEAD AND BODY
Vunit unit_a 0 1
xunit unit_a 0 0 sky130_fd_pr__res_high_po_5p73 l=35

.option reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames
echo "vdda_v = $&vdda_v"
echo "pga_ref_v = $&pga_ref_v"

* TAP RATIOS AT MID-SCALE
* SW_TOP carries the same current at every code, so each tap is taken against the G = 1
* tap, which reads the ladder top, and the ratios leave SW_TOP out.
dc vcode 1 7 1
let points = length(v(inn_i))
let across = v(inn_i) - v(pga_ref)
let gain = 2 ^ (v(code) - 1)
let tap_err = 100 * (across / across[0] * gain - 1)
let ladder_kohm = across[0] / abs(i(vtop)[0]) / 1000
if points = 7
  echo "ladder_kohm = $&ladder_kohm"
  let n = 0
  while n < 7
    let g = gain[n]
    let e = tap_err[n]
    echo "tap_err_pct_g$&g = $&e"
    let n = n + 1
  end
else
  echo "the code sweep stopped after $&points points"
end

* SW_TOP AT G = 1 ALONG THE LOAD LINE
* The ladder top is swept with PGA_REF held, so SW_TOP meets each level of OUT with the
* current that it carries in the PGA.
let top_high = vdda_v - 0.05
dc vtop 0.05 $&top_high 0.01
let switch_mv = 1000 * (v(top) - v(inn_i))
let ladder_ua = -1e6 * i(vtop)
wrdata sw_top.txt switch_mv ladder_ua

* LONE UNIT
op
let head_ohm = @r.xunit.x0.rhead[resistance]
let body_ohm = @r.xunit.x0.rbody[resistance]
let unit_ohm = 1 / abs(i(vunit))
echo "unit_head_ohm = $&head_ohm"
echo "unit_body_ohm = $&body_ohm"
echo "unit_ohm = $&unit_ohm"
rusage netloadtime netpreptime netparsetime time
.endc
.end

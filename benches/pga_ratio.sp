gastrimamp pga tap ratios of the ladder at gain codes 1 to 7

* SUPPLIES
Vdda vdda 0 {vdd}
Vccd vccd 0 {vccd}
Vswin swin vdda 0

* LADDER ENDS
Vtop top_src 0 1.5
Rtop top_src top 1m
Vref ref_src 0 0.5
Rref ref_src pga_ref 1m

* GAIN CODE
* One DC sweep steps the code, so each code starts from the last one's operating point.
* The bits are rounded from the code, never compared with it, so they stay exact.
Vcode code 0 1
Bg0 gain_lv0 0 V = {vccd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
Bg1 gain_lv1 0 V = {vccd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
Bg2 gain_lv2 0 V = {vccd} * floor(floor(v(code) + 0.5) / 4)

* TAP LOAD
Cinn inn_i 0 1p
Rinn inn_i 0 10g

xdut vdda vccd 0 top pga_ref inn_i swin gain_lv0 gain_lv1 gain_lv2 pga pgab gastrimamp_pga

.control
dc vcode 1 7 1
let points = length(v(inn_i))
let gain = 2 ^ (v(code) - 1)
let ratio = (v(inn_i) - v(pga_ref)) / (v(top) - v(pga_ref))
let err = 100 * (ratio * gain - 1)
let worst = err[0]
let i = 1
while i < points
  if abs(err[i]) > abs(worst)
    let worst = err[i]
  end
  let i = i + 1
end
let e1 = err[0]
let e2 = err[1]
let e4 = err[2]
let e8 = err[3]
let e16 = err[4]
let e32 = err[5]
let e64 = err[6]
* A sweep that stopped early leaves fewer points, and then no figure stands.
if points = 7
  echo "err_g1_pct = $&e1"
  echo "err_g2_pct = $&e2"
  echo "err_g4_pct = $&e4"
  echo "err_g8_pct = $&e8"
  echo "err_g16_pct = $&e16"
  echo "err_g32_pct = $&e32"
  echo "err_g64_pct = $&e64"
  echo "err_pct = $&worst"
else
  echo "the code sweep stopped after $&points points"
end
.endc
.end

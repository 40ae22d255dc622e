gastrimamp input common-mode range and output swing into 25 kOhm
.include $ROOT/spice/gastrimamp.spice
.include $ROOT/benches/normal_mode.inc

* FOLLOWER, INP RAMPED FROM 0.5 V DOWN TO 0 V, THEN FROM 0.5 V UP TO VDDA
Vinp inp_src 0 pwl(0 0.5 10u 0.5 110u 0 111u 0.5 170u 0.5 650u {vdd})
Rinp inp_src inp 1k
Cload out 0 100p
Rload out 0 25k
xfollow vdda vccd 0 inp out out ibias trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp gain0 gain1 gain2 pga_ref gastrimamp

* INVERTER AROUND 0.5 V, IDEAL OUT RAMPED FROM 0.5 V DOWN TO -0.2 V, THEN FROM 0.5 V UP TO VDDA + 0.2 V
* The 1 MOhm feedback pair keeps the load close to the 25 kOhm alone.
Ibias2 0 ibias2 dc 10u
Rbias2 ibias2 0 10meg
Vref ref 0 dc 0.5
Vsrc src 0 pwl(0 0.5 10u 0.5 150u 1.2 151u 0.5 170u 0.5 650u {0.8 - vdd})
Rin src inn2 1meg
Rfb inn2 out2 1meg
Cload2 out2 0 100p
Rload2 out2 0 25k
xinvert vdda vccd 0 ref inn2 out2 ibias2 trim0 trim1 trim2 trim3 trim4 trim5 cal dec half cmp2 gain0 gain1 gain2 pga_ref gastrimamp

.control
* Slow ramps stand in for DC sweeps, whose operating points here need gmin stepping and take
* seconds each. Each ramp starts settled at 0.5 V, so neither edge follows a recovery from the
* rail, and its own error near 0.5 V is subtracted, which cancels the steady lag at about 5 mV/us.
save v(vdda) v(inp_src) v(inp) v(out) v(ref) v(src) v(out2)
tran 1u 650u 0 0.2u
linearize v(vdda) v(inp_src) v(inp) v(out) v(ref) v(src) v(out2)
let top = v(vdda)[0]

* COMMON-MODE RANGE
* In range, the follower error is within 1 mV of its value near 0.5 V and the incremental gain is above 0.99.
let x = v(inp_src)
let error = v(out) - v(inp)
let slope_in = deriv(v(inp))
let slope_out = deriv(v(out))
let ok = slope_out * slope_in ge 0.99 * slope_in * slope_in
let down = (time gt 12u) * (time lt 109.5u)
let down_ref = (time gt 12u) * (time lt 16u)
let up = (time gt 172u) * (time lt 649.5u)
let up_ref = (time gt 172u) * (time lt 176u)
let shift = down * (error - mean(error * down_ref) / mean(down_ref)) + up * (error - mean(error * up_ref) / mean(up_ref))
let ok = ok * (abs(shift) le 1m)
let bad_low = down * (1 - ok)
let bad_high = up * (1 - ok)
let worst_low = vecmax(bad_low * (x + 10)) - 10
let worst_high = vecmin(bad_high * x + (1 - bad_high) * 100)
let good = down * ok * (x gt worst_low)
let icmr_low_v = vecmin(good * x + (1 - good) * 100)
let good = up * ok * (x lt worst_high)
let icmr_high_v = vecmax(good * (x + 10)) - 10

* OUTPUT SWING
* Gain -1 around 0.5 V, so the ideal OUT is 2 v(ref) - v(src). In range, OUT is within 1 mV of
* that level less its error near 0.5 V. The figures are OUT itself at the edges.
let ideal = 2 * v(ref) - v(src)
let error = v(out2) - ideal
let down = (time gt 12u) * (time lt 149.5u)
let down_ref = (time gt 12u) * (time lt 16u)
let up = (time gt 172u) * (time lt 649.5u)
let up_ref = (time gt 172u) * (time lt 176u)
let shift = down * (error - mean(error * down_ref) / mean(down_ref)) + up * (error - mean(error * up_ref) / mean(up_ref))
let ok = abs(shift) le 1m
let bad_low = down * (1 - ok)
let bad_high = up * (1 - ok)
let worst_low = vecmax(bad_low * (ideal + 10)) - 10
let worst_high = vecmin(bad_high * ideal + (1 - bad_high) * 100)
let good = down * ok * (ideal gt worst_low)
let swing_low_v = vecmin(good * v(out2) + (1 - good) * 100)
let good = up * ok * (ideal lt worst_high)
let swing_high_v = vecmax(good * (v(out2) + 10)) - 10

echo "vdda_v = $&top"
echo "icmr_low_v = $&icmr_low_v"
echo "icmr_high_v = $&icmr_high_v"
echo "swing_low_v = $&swing_low_v"
echo "swing_high_v = $&swing_high_v"
rusage netloadtime netpreptime netparsetime time
.endc
.end

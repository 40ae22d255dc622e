gastrimamp core open-loop DC gain into 100 pF || 25 kOhm
.include $ROOT/spice/gastrimamp_bias.spice

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Ibias 0 ibias dc 10u
Rbias ibias 0 10meg
xbias vdda 0 ibias ical nbias pbias vga varep ubias gastrimamp_bias
Rical ical 0 100k

* NORMAL MODE AT THE RESET CODE
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rt5 t5 vdda 1k
Rt0b t0b vdda 1k
Rt1b t1b vdda 1k
Rt2b t2b vdda 1k
Rt3b t3b vdda 1k
Rt4b t4b vdda 1k
Rt5b t5b 0 1k
Rhalf half 0 1k
Rhalfb halfb vdda 1k
Rdec dec 0 1k

* FOLLOWER AT 0.5 V, OPEN FOR AC
* Lhold closes the loop at DC only, so the core sits at its follower operating point
* while the AC input sees the open-loop gain.
Vinp inp_src 0 dc 0.5 ac 1
Rinp inp_src inp_i 1k
Lhold out inn_i 1g
Chold inn_i 0 1
Cload out 0 100p
Rload out 0 25k
xcore vdda 0 inp_i inn_i v1 v1 out pbias nbias vga varep ubias t0 t1 t2 t3 t4 t5
+ t0b t1b t2b t3b t4b t5b half halfb dec gastrimamp_core

.control
op
let out_dc = v(out)
echo "out_dc_v = $&out_dc"
ac lin 1 1 1
let gain_db = db(v(out) / (v(inp_i) - v(inn_i)))
echo "gain_db = $&gain_db"
.endc
.end

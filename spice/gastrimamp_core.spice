.subckt gastrimamp_core VDDA VSS inp_i inn_i V1 FBS OUT pbias nbias vga varep ubias
+ t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb dec

* BLOCKS
xinput VDDA VSS inp_i inn_i V1 pbias ubias t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb
+ gastrimamp_input
xhgb VDDA VSS V1 OUT nbias gastrimamp_hgb
xhsb VDDA VSS V1 FBS OUT dec nbias pbias vga varep gastrimamp_hsb

.ends gastrimamp_core

.include gastrimamp_input.spice
.include gastrimamp_hgb.spice
.include gastrimamp_hsb.spice

.subckt gastrimamp VDDA VCCD VSS INP INN OUT IBIAS trim_lv0 trim_lv1 trim_lv2 trim_lv3 trim_lv4 trim_lv5
+ cal_lv dec_lv half_lv cmp_lv gain_lv0 gain_lv1 gain_lv2 PGA_REF
xcore VDDA VCCD VSS INP INN OUT IBIAS trim_lv0 trim_lv1 trim_lv2 trim_lv3 trim_lv4 trim_lv5
+ cal_lv dec_lv half_lv cmp_lv gain_lv0 gain_lv1 gain_lv2 PGA_REF v1 v1 OUT gastrimamp_wired
.ends

* V1 and the FBS output are separate ports here so that the loop bench can break
* the inner loop between them, and so are OUT and the top of the gain ladder (LADDER),
* where the PGA loop is broken. gastrimamp joins each pair.
.subckt gastrimamp_wired VDDA VCCD VSS INP INN OUT IBIAS trim_lv0 trim_lv1 trim_lv2 trim_lv3 trim_lv4 trim_lv5
+ cal_lv dec_lv half_lv cmp_lv gain_lv0 gain_lv1 gain_lv2 PGA_REF V1 FBS LADDER

* BLOCKS
xbias VDDA VSS IBIAS ical nbias pbias vga varep ubias gastrimamp_bias
xcore VDDA VSS inp_i inn_i V1 FBS OUT pbias nbias vga varep ubias t0 t1 t2 t3 t4 t5
+ t0b t1b t2b t3b t4b t5b half halfb dec gastrimamp_core
xcal VDDA VCCD VSS INP INN inp_i inn_i OUT ical trim_lv0 trim_lv1 trim_lv2 trim_lv3 trim_lv4 trim_lv5
+ cal_lv dec_lv half_lv cmp_lv t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb dec decb
+ PGA_REF pga pgab swin gastrimamp_cal
xpga VDDA VCCD VSS LADDER PGA_REF inn_i swin gain_lv0 gain_lv1 gain_lv2 pga pgab gastrimamp_pga

* ESTIMATED WIRE LOADS
* Routes of 100 um to 300 um between the core and the bias and calibration blocks, at
* about 0.2 fF/um to the substrate and neighbours. Nets inside the core are drawn.
Cw_out OUT VSS 60f
Cw_inp inp_i VSS 15f
Cw_inn inn_i VSS 30f ; also reaches the tap switches
Cw_ical ical VSS 20f
Cw_nbias nbias VSS 30f
Cw_pbias pbias VSS 30f
Cw_vga vga VSS 15f
Cw_varep varep VSS 15f
Cw_ubias ubias VSS 20f
Cw_t0 t0 VSS 30f
Cw_t1 t1 VSS 30f
Cw_t2 t2 VSS 30f
Cw_t3 t3 VSS 30f
Cw_t4 t4 VSS 30f
Cw_t5 t5 VSS 30f
Cw_t0b t0b VSS 30f
Cw_t1b t1b VSS 30f
Cw_t2b t2b VSS 30f
Cw_t3b t3b VSS 30f
Cw_t4b t4b VSS 30f
Cw_t5b t5b VSS 30f
Cw_half half VSS 30f
Cw_halfb halfb VSS 30f
Cw_dec dec VSS 40f
Cw_decb decb VSS 40f
Cw_ladder LADDER VSS 40f
Cw_pgaref PGA_REF VSS 40f
Cw_swin swin VSS 30f
Cw_pga pga VSS 30f
Cw_pgab pgab VSS 30f
.ends

.subckt gastrimamp_cal VDDA VCCD VSS INP INN inp_i inn_i OUT ical trim_lv0 trim_lv1 trim_lv2 trim_lv3 trim_lv4 trim_lv5 cal_lv dec_lv half_lv cmp_lv t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb dec decb
+ PGA_REF pga pgab sw_in_n

* INPUT SWITCHES
* The nMOS is long because the kit's thermal noise model reads low, and goes negative, for a short thick nMOS at zero Vds.
xin_pn INP sw_in_n inp_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=24.6 ps=32 ; 80/4, reads within 15% of 4kT Ron
xin_pp INP sw_in_p inp_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.2 ps=31.7 ; carries the top of the input range
xin_nn INN sw_inn_n inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=24.6 ps=32 ; own gate lines, open in PGA mode
xin_np INN sw_inn_p inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=21.2 ps=31.7

* SAMPLE AND FOLLOWER SWITCHES
xsh_p shref sw_shp inp_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, inp_i is held for the whole calibration
xsh_n shref sw_shn inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLED LEVEL
* A calibration in PGA mode trims at PGA_REF, where the PGA's inputs sit, and not at vcm_cal.
* PGA_REF stays below VDDA - 1.5 V, so a plain nMOS passes it.
xmx_v vcm_cal pgab shref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx_r PGA_REF pga shref VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb OUT sw_f inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE REFERENCE
* The series switch blocks ical in normal mode, so the bias mirror saturates and draws nothing.
xvcm_sw ical cal vcm_cal VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvcm_r vcm_cal VSS VSS sky130_fd_pr__res_high_po_0p35 l=90 ; R1 / 2 of the bias block, 0.5 V at one bandgap branch
xvcm_c vcm_cal VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, 0.2 us with the resistor

* SENSE CHAIN, STAGE 1
xcc1 OUT sense1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF against about 20 fF at sense1
xs1_h head1 calb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs1_p amp1 sense1 head1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for gain
xs1_n amp1 sense1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1_zn sense1 zero1 amp1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, sets the injected offset
xs1_zp sense1 zero1_n amp1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1_ci sense1 calb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1_co amp1 calb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SENSE CHAIN, STAGE 2
xcc2 amp1 sense2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs2_h head2 calb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_p amp2 sense2 head2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2_n amp2 sense2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2_zn sense2 zero2 amp2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2_zp sense2 zero2_n amp2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2_ci sense2 calb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2_co amp2 calb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SENSE CHAIN, STAGE 3
xcc3 amp2 sense3 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xs3_h head3 calb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs3_p amp3 sense3 head3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3_n amp3 sense3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3_zn sense3 zero3 amp3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3_zp sense3 zero3_n amp3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3_ci sense3 calb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3_co amp3 calb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DOWN SHIFTER
* Thick-oxide inverter on VCCD, so its gates take the full VDDA swing of amp3.
xds_p cmp_lv amp3 VCCD VCCD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide for 1.6 V at -40 C
xds_n cmp_lv amp3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SWITCH TIMING, SW_IN OPEN
xio_i in_closed_p sw_in_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xio_ip in_closed_p sw_in_p VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xio_n1 in_open sw_in_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xio_n2 in_open in_closed_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xio_n3 in_open sw_inn_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xio_p1 in_open_x sw_in_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xio_p2 in_open_y in_closed_p in_open_x VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xio_p3 in_open sw_inn_n in_open_y VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62

* Delay cells are inverter pairs of long devices, about 5 ns each at typical.
xio_d1n in_open_m in_open VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xio_d1p in_open_m in_open VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xio_d2n in_open_d in_open_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xio_d2p in_open_d in_open_m VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CALIBRATION ACTIVE
xca_n1 active_n cal active_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xca_n2 active_x in_open_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xca_p1 active_n cal VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xca_p2 active_n in_open_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xca_in sw_shp active_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xca_ip sw_shp active_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* DECIDE DELAY LINE
xdl_1n decb_m1 decb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_1p decb_m1 decb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_2n decb_d1 decb_m1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_2p decb_d1 decb_m1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_3n decb_m2 decb_d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_3p decb_m2 decb_d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_4n decb_d2 decb_m2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_4p decb_d2 decb_m2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_5n decb_m3 decb_d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_5p decb_m3 decb_d2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_6n decb_d3 decb_m3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdl_6p decb_d3 decb_m3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* AUTO-ZERO SWITCH DRIVE
* Stage 1 opens first and stage 3 last, so each stage stores the charge injected ahead of it.
xz1_n1 zero1_n sw_shp zero1_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz1_n0 zero1_x1 decb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz1_p1 zero1_n sw_shp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz1_p2 zero1_n decb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz1_in zero1 zero1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz1_ip zero1 zero1_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

xz2_n1 zero2_n sw_shp zero2_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz2_n0 zero2_x1 decb_d1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz2_p1 zero2_n sw_shp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz2_p2 zero2_n decb_d1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz2_in zero2 zero2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz2_ip zero2 zero2_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

xz3_n1 zero3_n sw_shp zero3_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz3_n0 zero3_x1 decb_d2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz3_p1 zero3_n sw_shp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz3_p2 zero3_n decb_d2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz3_in zero3 zero3_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xz3_ip zero3 zero3_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* SW_F DRIVE
xf_n1 f_n sw_shp f_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xf_n2 f_x1 decb_d3 f_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xf_n3 f_x2 shn_open_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xf_p1 f_n sw_shp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_p2 f_n decb_d3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_p3 f_n shn_open_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_in sw_f f_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_ip sw_f f_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

xf_on f_open sw_f VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf_op f_open sw_f VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf_d1n f_open_m f_open VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf_d1p f_open_m f_open VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf_d2n f_open_d f_open_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf_d2p f_open_d f_open_m VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SW_SH ON inn_i DRIVE
xs_n1 shn_n sw_shp shn_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs_n2 shn_x1 dec shn_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs_n3 shn_x2 f_open_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.26 l=0.5 ad=0.37 as=0.37 pd=3.1 ps=3.1
xs_p1 shn_n sw_shp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs_p2 shn_n dec VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs_p3 shn_n f_open_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs_in sw_shn shn_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs_ip sw_shn shn_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

xs_on shn_open sw_shn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_op shn_open sw_shn VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs_d1n shn_open_m shn_open VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_d1p shn_open_m shn_open VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_d2n shn_open_d shn_open_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs_d2p shn_open_d shn_open_m VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SW_IN DRIVE
xao_n1 all_open sw_shp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xao_n2 all_open sw_f VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xao_n3 all_open sw_shn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xao_p1 all_open_x1 sw_shp VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xao_p2 all_open_x2 sw_f all_open_x1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xao_p3 all_open sw_shn all_open_x2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xao_d1n all_open_m all_open VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xao_d1p all_open_m all_open VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xao_d2n all_open_d all_open_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xao_d2p all_open_d all_open_m VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

xin_dn1 in_n calb in_x VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_dn2 in_x all_open_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_dp1 in_n calb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_dp2 in_n all_open_d VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin_bn sw_in_n in_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1 pF of INP's SW_IN gates and the tap decoder
xin_bp sw_in_n in_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xin_cn sw_in_p sw_in_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_cp sw_in_p sw_in_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SW_IN ON INN DRIVE
* Held open while the gain code is not zero, so the INN pin never meets the tapped inn_i.
xinn_n1 sw_inn_n in_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_n2 sw_inn_n pga VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_p1 sw_inn_x in_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; 1 pF of INN's SW_IN gates
xinn_p2 sw_inn_n pga sw_inn_x VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xinn_cn sw_inn_p sw_inn_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn_cp sw_inn_p sw_inn_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UP SHIFTERS
* Each latch has a weak pull-up (four long pMOS gated by the VCCD input) and a pull-down of the other side into
* the VCCD input, so with VCCD at 0 V it falls to its default. In the default state neither device conducts, and in
* the other state only the long pMOS leaks while VDDA - VCCD exceeds its threshold.
* The input-side pull-down stands on a foot nMOS gated by VCCD, so it is cut while VCCD is absent. Without the foot,
* at 105 C the unpowered input floats up by a few hundred millivolts and that pull-down outleaks the weak pull-up.
* trim bit 0
xb0_vn trim0_inb trim_lv0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_vp trim0_inb trim_lv0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb0_na trim0_a trim_lv0 trim0_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wins against the pMOS at VCCD 1.6 V, VDDA 3.6 V
xb0_nf trim0_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; twice xb0_na, so the stack is about as strong as xb0_na alone was
xb0_nb trim0_b trim0_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb0_pa trim0_a trim0_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_pb trim0_b trim0_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_w1 trim0_w trim_lv0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_w2 trim0_w2 trim_lv0 trim0_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_w3 trim0_w3 trim_lv0 trim0_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_w4 trim0_a trim_lv0 trim0_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_d trim0_b trim0_a trim_lv0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb0_on t0 trim0_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb0_op t0 trim0_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb0_obn t0b trim0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb0_obp t0b trim0_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* trim bit 1
xb1_vn trim1_inb trim_lv1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_vp trim1_inb trim_lv1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1_na trim1_a trim_lv1 trim1_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_nf trim1_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xb1_nb trim1_b trim1_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1_pa trim1_a trim1_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_pb trim1_b trim1_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_w1 trim1_w trim_lv1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_w2 trim1_w2 trim_lv1 trim1_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_w3 trim1_w3 trim_lv1 trim1_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_w4 trim1_a trim_lv1 trim1_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_d trim1_b trim1_a trim_lv1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb1_on t1 trim1_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1_op t1 trim1_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb1_obn t1b trim1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1_obp t1b trim1_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* trim bit 2
xb2_vn trim2_inb trim_lv2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_vp trim2_inb trim_lv2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2_na trim2_a trim_lv2 trim2_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_nf trim2_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xb2_nb trim2_b trim2_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2_pa trim2_a trim2_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_pb trim2_b trim2_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_w1 trim2_w trim_lv2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_w2 trim2_w2 trim_lv2 trim2_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_w3 trim2_w3 trim_lv2 trim2_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_w4 trim2_a trim_lv2 trim2_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_d trim2_b trim2_a trim_lv2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb2_on t2 trim2_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2_op t2 trim2_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb2_obn t2b trim2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2_obp t2b trim2_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* trim bit 3
xb3_vn trim3_inb trim_lv3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_vp trim3_inb trim_lv3 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3_na trim3_a trim_lv3 trim3_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3_nf trim3_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xb3_nb trim3_b trim3_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3_pa trim3_a trim3_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_pb trim3_b trim3_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_w1 trim3_w trim_lv3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_w2 trim3_w2 trim_lv3 trim3_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_w3 trim3_w3 trim_lv3 trim3_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_w4 trim3_a trim_lv3 trim3_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_d trim3_b trim3_a trim_lv3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb3_on t3 trim3_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3_op t3 trim3_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb3_obn t3b trim3_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3_obp t3b trim3_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* trim bit 4
xb4_vn trim4_inb trim_lv4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_vp trim4_inb trim_lv4 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb4_na trim4_a trim_lv4 trim4_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4_nf trim4_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xb4_nb trim4_b trim4_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4_pa trim4_a trim4_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_pb trim4_b trim4_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_w1 trim4_w trim_lv4 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_w2 trim4_w2 trim_lv4 trim4_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_w3 trim4_w3 trim_lv4 trim4_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_w4 trim4_a trim_lv4 trim4_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_d trim4_b trim4_a trim_lv4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb4_on t4 trim4_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb4_op t4 trim4_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb4_obn t4b trim4_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb4_obp t4b trim4_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* trim bit 5
* The latch is fed with the inverted bit, so its default is t5 high (the reset code).
xb5_vn trim5_inb trim_lv5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_vp trim5_inb trim_lv5 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb5_na trim5_a trim5_inb trim5_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5_nf trim5_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xb5_nb trim5_b trim_lv5 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5_pa trim5_a trim5_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_pb trim5_b trim5_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_w1 trim5_w trim5_inb VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_w2 trim5_w2 trim5_inb trim5_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_w3 trim5_w3 trim5_inb trim5_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_w4 trim5_a trim5_inb trim5_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_d trim5_b trim5_a trim5_inb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xb5_on t5b trim5_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb5_op t5b trim5_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xb5_obn t5 trim5_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb5_obp t5 trim5_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* calibration mode
xbc_vn cal_inb cal_lv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_vp cal_inb cal_lv VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbc_na cal_a cal_lv cal_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc_nf cal_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbc_nb cal_b cal_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbc_pa cal_a cal_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_pb cal_b cal_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_w1 cal_w cal_lv VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_w2 cal_w2 cal_lv cal_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_w3 cal_w3 cal_lv cal_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_w4 cal_a cal_lv cal_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_d cal_b cal_a cal_lv VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbc_on cal cal_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc_op cal cal_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbc_obn calb cal_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbc_obp calb cal_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decide phase
xbd_vn dec_inb dec_lv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_vp dec_inb dec_lv VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbd_na dec_a dec_lv dec_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_nf dec_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbd_nb dec_b dec_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_pa dec_a dec_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_pb dec_b dec_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_w1 dec_w dec_lv VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_w2 dec_w2 dec_lv dec_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_w3 dec_w3 dec_lv dec_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_w4 dec_a dec_lv dec_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_d dec_b dec_a dec_lv VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd_on dec dec_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.2 pF of SW_C and its hold switch
xbd_op dec dec_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbd_obn decb dec_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd_obp decb dec_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half-step unit
xbh_vn half_inb half_lv VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_vp half_inb half_lv VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbh_na half_a half_lv half_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbh_nf half_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbh_nb half_b half_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbh_pa half_a half_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_pb half_b half_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_w1 half_w half_lv VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_w2 half_w2 half_lv half_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_w3 half_w3 half_lv half_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_w4 half_a half_lv half_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_d half_b half_a half_lv VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbh_on half half_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xbh_op half half_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
xbh_obn halfb half_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xbh_obp halfb half_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3

.ends gastrimamp_cal

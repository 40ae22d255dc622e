.subckt gastrimamp_dac_unit VDDA ubias pbias sel selb up down
xsource node ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; long, so the unit matches at 30 nA
xcascode steer pbias node VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeps VDDA off the unit's drain
xup up selb steer VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch
xdown down sel steer VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum switch
.ends gastrimamp_dac_unit

.subckt gastrimamp_input VDDA VSS inp_i inn_i v1 pbias ubias t0 t1 t2 t3 t4 t5 t0b t1b t2b t3b t4b t5b half halfb

* TAIL AND PAIR
* Pair wells are tied to the common source, so gm1 sees no body effect.
xtail tail pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xp1 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; eight fingers a side, gm1 near 90 uS, L=2 against flicker noise
xp2 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp3 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp4 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp5 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp6 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp7 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp8 v1 inp_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn1 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; eight fingers a side, gm1 near 90 uS, L=2 against flicker noise
xn2 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn3 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn4 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn5 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn6 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn7 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn8 mirror inn_i tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LOAD
* V1 is set by the second-stage input, so the load geometry is free. Degeneration and a
* longer channel bring the load's flicker noise down without a large gate on the mirror
* node, whose pole sits near the unity-gain frequency.
xload mirror mirror sload VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; gm near 50 uS
xloadout v1 mirror sloadout VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; V1 side
xrload sload VSS VSS sky130_fd_pr__res_high_po w=1.41 l=30 ; 7.5 kOhm, 45 mV, so the diode side stays saturated with INP at 0.35 V at ff_3v6_105
xrloadout sloadout VSS VSS sky130_fd_pr__res_high_po w=1.41 l=30

* TRIM DAC
* A set bit steers its unit into the diode side, which pulls V1 down and moves OUT up.
* The unit lines below are typed out by dac_units.py beside this file.
xb0u0 VDDA ubias pbias t0 t0b mirror v1 gastrimamp_dac_unit

xb1u0 VDDA ubias pbias t1 t1b mirror v1 gastrimamp_dac_unit
xb1u1 VDDA ubias pbias t1 t1b mirror v1 gastrimamp_dac_unit

xb2u0 VDDA ubias pbias t2 t2b mirror v1 gastrimamp_dac_unit
xb2u1 VDDA ubias pbias t2 t2b mirror v1 gastrimamp_dac_unit
xb2u2 VDDA ubias pbias t2 t2b mirror v1 gastrimamp_dac_unit
xb2u3 VDDA ubias pbias t2 t2b mirror v1 gastrimamp_dac_unit

xb3u0 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit
xb3u1 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit
xb3u2 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit
xb3u3 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit
xb3u4 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit
xb3u5 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit
xb3u6 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit
xb3u7 VDDA ubias pbias t3 t3b mirror v1 gastrimamp_dac_unit

xb4u0 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u1 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u2 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u3 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u4 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u5 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u6 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u7 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u8 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u9 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u10 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u11 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u12 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u13 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u14 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit
xb4u15 VDDA ubias pbias t4 t4b mirror v1 gastrimamp_dac_unit

xb5u0 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u1 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u2 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u3 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u4 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u5 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u6 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u7 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u8 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u9 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u10 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u11 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u12 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u13 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u14 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u15 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u16 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u17 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u18 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u19 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u20 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u21 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u22 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u23 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u24 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u25 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u26 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u27 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u28 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u29 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u30 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit
xb5u31 VDDA ubias pbias t5 t5b mirror v1 gastrimamp_dac_unit

* HALF STEP
* Steers one unit into V1 while half is asserted and dumps it to ground otherwise.
xhalf VDDA ubias pbias halfb half VSS v1 gastrimamp_dac_unit

.ends gastrimamp_input

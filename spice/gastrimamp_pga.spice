.subckt gastrimamp_pga VDDA VCCD VSS TOP PGA_REF inn_i swin gain_lv0 gain_lv1 gain_lv2 pga pgab

* SW_TOP
* The only switch in series with the ladder, so its resistance is a gain error at every gain.
* Each body follows the ladder top while the switch is on, so neither device carries body
* effect near OUT = 1.3 V to 1.8 V, where a plain gate nearly turns off at ss_2v7_m40. While
* off, each body sits at its own rail and no junction can forward-bias whatever OUT does.
xtop_n TOP pga ltop top_pw sky130_fd_pr__nfet_g5v0d10v5 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=14.8 ps=19.2 ; isolated p-well over deep n-well
xtop_p TOP pgab ltop top_nw sky130_fd_pr__pfet_g5v0d10v5 w=144 l=0.5 nf=16 ad=20.9 as=23.5 pd=44.6 ps=57.6 ; three times the nMOS for the hole mobility
xtop_nbs top_pw pga ltop top_pw sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in top_pw, carries only junction leakage
xtop_nbo top_pw pgab VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtop_pbs top_nw pgab ltop top_nw sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in top_nw
xtop_pbo top_nw pga VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; own well on VDDA, its source junction would open in top_nw

* LADDER
* 64 units of about 2 kOhm from ltop to PGA_REF, with a tap after 32, 48, 56, 60, 62 and 63.
* PGA_REF is wired to the bottom directly, because a switch there would add its resistance
* to Rg and cost 64 times more than SW_TOP at G = 64. The unit lines below are typed out by
* ladder_units.py beside this file.
xrtop_1 ltop ltop_1 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_2 ltop_1 ltop_2 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_3 ltop_2 ltop_3 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_4 ltop_3 ltop_4 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_5 ltop_4 ltop_5 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_6 ltop_5 ltop_6 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_7 ltop_6 ltop_7 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_8 ltop_7 ltop_8 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_9 ltop_8 ltop_9 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_10 ltop_9 ltop_10 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_11 ltop_10 ltop_11 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_12 ltop_11 ltop_12 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_13 ltop_12 ltop_13 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_14 ltop_13 ltop_14 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_15 ltop_14 ltop_15 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_16 ltop_15 ltop_16 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_17 ltop_16 ltop_17 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_18 ltop_17 ltop_18 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_19 ltop_18 ltop_19 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_20 ltop_19 ltop_20 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_21 ltop_20 ltop_21 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_22 ltop_21 ltop_22 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_23 ltop_22 ltop_23 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_24 ltop_23 ltop_24 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_25 ltop_24 ltop_25 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_26 ltop_25 ltop_26 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_27 ltop_26 ltop_27 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_28 ltop_27 ltop_28 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_29 ltop_28 ltop_29 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_30 ltop_29 ltop_30 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_31 ltop_30 ltop_31 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtop_32 ltop_31 tap2 VSS sky130_fd_pr__res_high_po_5p73 l=35

xrtap2_1 tap2 tap2_1 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_2 tap2_1 tap2_2 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_3 tap2_2 tap2_3 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_4 tap2_3 tap2_4 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_5 tap2_4 tap2_5 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_6 tap2_5 tap2_6 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_7 tap2_6 tap2_7 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_8 tap2_7 tap2_8 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_9 tap2_8 tap2_9 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_10 tap2_9 tap2_10 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_11 tap2_10 tap2_11 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_12 tap2_11 tap2_12 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_13 tap2_12 tap2_13 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_14 tap2_13 tap2_14 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_15 tap2_14 tap2_15 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap2_16 tap2_15 tap4 VSS sky130_fd_pr__res_high_po_5p73 l=35

xrtap4_1 tap4 tap4_1 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap4_2 tap4_1 tap4_2 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap4_3 tap4_2 tap4_3 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap4_4 tap4_3 tap4_4 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap4_5 tap4_4 tap4_5 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap4_6 tap4_5 tap4_6 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap4_7 tap4_6 tap4_7 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap4_8 tap4_7 tap8 VSS sky130_fd_pr__res_high_po_5p73 l=35

xrtap8_1 tap8 tap8_1 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap8_2 tap8_1 tap8_2 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap8_3 tap8_2 tap8_3 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap8_4 tap8_3 tap16 VSS sky130_fd_pr__res_high_po_5p73 l=35

xrtap16_1 tap16 tap16_1 VSS sky130_fd_pr__res_high_po_5p73 l=35
xrtap16_2 tap16_1 tap32 VSS sky130_fd_pr__res_high_po_5p73 l=35

xrtap32_1 tap32 tap64 VSS sky130_fd_pr__res_high_po_5p73 l=35

xrg_1 tap64 rg_a VSS sky130_fd_pr__res_high_po_5p73 l=35
xrg_2 rg_a PGA_REF VSS sky130_fd_pr__res_high_po_5p73 l=35
xrg_3 tap64 rg_b VSS sky130_fd_pr__res_high_po_5p73 l=35
xrg_4 rg_b PGA_REF VSS sky130_fd_pr__res_high_po_5p73 l=35

* End dummies of the unit array
xrd_1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=35
xrd_2 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=35

* TAP POLE
* Across the top 32 units, it leads the pole of their 64 kOhm with the capacitance of inn_i
* and of the lower ladder.
xctap ltop tap2 sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TAP SWITCHES
* Each carries only gate current, so its resistance adds a pole and noise but no gain error.
* inn_i stays within 0.35 V to VDDA - 1.5 V, where a plain gate conducts.
xs1_n ltop sel1 inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=6.2 ps=12.6 ; 500 Ohm at most, since at G = 1 its pole sits in the widest loop
xs1_p ltop sel1_n inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=6.2 ps=12.6
xs2_n tap2 sel2 inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2_p tap2 sel2_n inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4_n tap4 sel4 inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs4_p tap4 sel4_n inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs8_n tap8 sel8 inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs8_p tap8 sel8_n inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs16_n tap16 sel16 inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs16_p tap16 sel16_n inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs32_n tap32 sel32 inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs32_p tap32 sel32_n inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs64_n tap64 sel64 inn_i VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs64_p tap64 sel64_n inn_i VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAP DECODER
* Each tap closes only while swin, SW_IN's own closed line, is high, so every tap opens
* before SW_SH and SW_F close on inn_i and closes after they open.
* G = 1, code 1
xd1_n1 sel1_n g2b sel1_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd1_n2 sel1_x1 g1b sel1_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd1_n3 sel1_x2 g0 sel1_x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd1_n4 sel1_x3 swin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd1_p1 sel1_n g2b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1_p2 sel1_n g1b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1_p3 sel1_n g0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1_p4 sel1_n swin VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1_in sel1 sel1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd1_ip sel1 sel1_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
* G = 2, code 2
xd2_n1 sel2_n g2b sel2_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2_n2 sel2_x1 g1 sel2_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2_n3 sel2_x2 g0b sel2_x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2_n4 sel2_x3 swin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2_p1 sel2_n g2b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2_p2 sel2_n g1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2_p3 sel2_n g0b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2_p4 sel2_n swin VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2_in sel2 sel2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd2_ip sel2 sel2_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
* G = 4, code 3
xd4_n1 sel4_n g2b sel4_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4_n2 sel4_x1 g1 sel4_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4_n3 sel4_x2 g0 sel4_x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4_n4 sel4_x3 swin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4_p1 sel4_n g2b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4_p2 sel4_n g1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4_p3 sel4_n g0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4_p4 sel4_n swin VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4_in sel4 sel4_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd4_ip sel4 sel4_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
* G = 8, code 4
xd8_n1 sel8_n g2 sel8_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd8_n2 sel8_x1 g1b sel8_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd8_n3 sel8_x2 g0b sel8_x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd8_n4 sel8_x3 swin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd8_p1 sel8_n g2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd8_p2 sel8_n g1b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd8_p3 sel8_n g0b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd8_p4 sel8_n swin VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd8_in sel8 sel8_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd8_ip sel8 sel8_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
* G = 16, code 5
xd16_n1 sel16_n g2 sel16_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd16_n2 sel16_x1 g1b sel16_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd16_n3 sel16_x2 g0 sel16_x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd16_n4 sel16_x3 swin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd16_p1 sel16_n g2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd16_p2 sel16_n g1b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd16_p3 sel16_n g0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd16_p4 sel16_n swin VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd16_in sel16 sel16_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd16_ip sel16 sel16_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
* G = 32, code 6
xd32_n1 sel32_n g2 sel32_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd32_n2 sel32_x1 g1 sel32_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd32_n3 sel32_x2 g0b sel32_x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd32_n4 sel32_x3 swin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd32_p1 sel32_n g2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd32_p2 sel32_n g1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd32_p3 sel32_n g0b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd32_p4 sel32_n swin VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd32_in sel32 sel32_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd32_ip sel32 sel32_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
* G = 64, code 7
xd64_n1 sel64_n g2 sel64_x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd64_n2 sel64_x1 g1 sel64_x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd64_n3 sel64_x2 g0 sel64_x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd64_n4 sel64_x3 swin VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd64_p1 sel64_n g2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd64_p2 sel64_n g1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd64_p3 sel64_n g0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd64_p4 sel64_n swin VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd64_in sel64 sel64_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xd64_ip sel64 sel64_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3

* MODE
xm_n1 pga_n g0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_n2 pga_n g1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_n3 pga_n g2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_p1 pga_x1 g0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xm_p2 pga_x2 g1 pga_x1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xm_p3 pga_n g2 pga_x2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62
xm_in pga pga_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xm_ip pga pga_n VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.97 as=0.97 pd=7.3 ps=7.3
xm_bn pgab pga VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=0.5 ad=0.73 as=0.73 pd=5.62 ps=5.62 ; 0.3 pF of SW_TOP's pMOS gates
xm_bp pgab pga VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=5.04 l=0.5 ad=1.46 as=1.46 pd=11.1 ps=11.1

* UP SHIFTERS
* Copies of the trim bit 0 shifter, whose VDDA-side default is 0, so the op-amp mode holds
* while VCCD is absent.
* gain bit 0
xg0_vn g0_inb gain_lv0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_vp g0_inb gain_lv0 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg0_na g0_a gain_lv0 g0_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg0_nf g0_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xg0_nb g0_b g0_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg0_pa g0_a g0_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_pb g0_b g0_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_w1 g0_w gain_lv0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_w2 g0_w2 gain_lv0 g0_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_w3 g0_w3 gain_lv0 g0_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_w4 g0_a gain_lv0 g0_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_d g0_b g0_a gain_lv0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg0_on g0 g0_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg0_op g0 g0_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg0_obn g0b g0_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg0_obp g0b g0_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* gain bit 1
xg1_vn g1_inb gain_lv1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_vp g1_inb gain_lv1 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1_na g1_a gain_lv1 g1_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1_nf g1_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xg1_nb g1_b g1_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg1_pa g1_a g1_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_pb g1_b g1_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_w1 g1_w gain_lv1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_w2 g1_w2 gain_lv1 g1_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_w3 g1_w3 gain_lv1 g1_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_w4 g1_a gain_lv1 g1_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_d g1_b g1_a gain_lv1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg1_on g1 g1_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1_op g1 g1_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg1_obn g1b g1_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg1_obp g1b g1_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94

* gain bit 2
xg2_vn g2_inb gain_lv2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_vp g2_inb gain_lv2 VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2_na g2_a gain_lv2 g2_f VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2_nf g2_f VCCD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xg2_nb g2_b g2_inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2_pa g2_a g2_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_pb g2_b g2_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_w1 g2_w gain_lv2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_w2 g2_w2 gain_lv2 g2_w VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_w3 g2_w3 gain_lv2 g2_w2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_w4 g2_a gain_lv2 g2_w3 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_d g2_b g2_a gain_lv2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xg2_on g2 g2_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2_op g2 g2_a VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
xg2_obn g2b g2_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xg2_obp g2b g2_b VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends gastrimamp_pga

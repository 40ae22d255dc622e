.subckt gastrimamp_bias VDDA VSS IBIAS ical nbias pbias vga varep ubias

* REFERENCE
xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA pin diode, long for matching
xpgen pbias IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 into the pMOS diode
xpdiode pbias pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; Vsg near 1.2 V leaves tail headroom
xngen nbias pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xndiode nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nbias, away from the pin

* CALIBRATION REFERENCE CURRENT
* A copy of one bandgap branch, so vcm_cal is the bandgap voltage times the ratio of the
* calibration block's resistor (R1 / 2) to R1, and holds near 0.5 V at every corner.
xical ical bgg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 uA

* FBS REPLICA
* Full copies of Mc1, Ma and Rc2, finger for finger, because the mismatch and flicker
* noise of the replica move Va. Mb2 carries what Mb1 sources, so Ma's gate makes Rc2
* sink exactly what Mc1 sources.
xmb1_1 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; one Mc1 finger
xmb1_2 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_3 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_4 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_5 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_6 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_7 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_8 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_9 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_10 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_11 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb1_12 vga pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmb2_1 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; one Ma finger
xmb2_2 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_3 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_4 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_5 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_6 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_7 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_8 vga vga vsrc VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrvsrc vsrc VSS VSS sky130_fd_pr__res_high_po w=1.41 l=70 ; copy of Rc2

* HOLD LEVEL FOR CA
* A follower copy of Mb2 drives varep, so Ca's plate can pull on it while SW_C is open
* without moving Ma's gate.
xhfollow VDDA vga varep VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; Mb2 copy
xhsink varep nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 5 uA

* BANDGAP CURRENT
* Each branch carries Vbe/R1 + Vt ln(8)/R0, about 5 uA. The trim string and vcm_cal take
* copies of it through resistors of the same poly, so their voltages are the bandgap
* voltage times a resistor ratio, and neither the sheet resistance nor its temperature
* coefficient reaches the trim step. The OTA runs from pbias and holds bga at bgb.
xbg_pa bga bgg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; long for the copies
xbg_pb bgb bgg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbg_pdiode bgg bgg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbg_drive bgg bgo VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; five OTA loads, so bgo rests near balance
xbg_q1 VSS VSS bga sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_1 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40 ; 8:1
xbg_q2_2 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_3 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_4 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_5 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_6 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_7 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_q2_8 VSS VSS bge sky130_fd_pr__pnp_05v5_W3p40L3p40
xbg_r0 bgb bge VSS sky130_fd_pr__res_high_po_0p35 l=30 ; R0, 31 kOhm
xbg_r1a bga VSS VSS sky130_fd_pr__res_high_po_0p35 l=180 ; R1, 6 R0
xbg_r1b bgb VSS VSS sky130_fd_pr__res_high_po_0p35 l=180

* BANDGAP OTA
* bgb above bga turns bgo and the branch currents down. The branch nodes differ by at most
* about 22 mV below the operating point at -40 C, so the pair and loads are large enough to
* keep the offset near 1.8 mV sigma.
xbg_tail bgt pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 uA
xbg_ina bgm bga bgt VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbg_inb bgo bgb bgt VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbg_lda bgm bgm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; xbg_drive's current density
xbg_ldb bgo bgm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg_cc bgo VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, dominant pole

* BANDGAP START-UP
* With both pnp off, bga is the branch current times R1 and the OTA sees no signal, so any
* offset can hold the loop there. Running, Q1 takes a quarter to half of the branch, so bga
* sits well below a branch copy in 0.97 R1. The kick drives bga until bga falls below that
* copy by the 3:1 pair's tilt, which releases it near the peak of bga - bgb at every corner.
xbg_sense bgv bgg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; branch copy
xbg_rsense bgv VSS VSS sky130_fd_pr__res_high_po_0p35 l=175 ; 0.97 R1
xst_tail stt pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.5 uA
xst_a stm bga stt VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; weak inversion, so the tilt is n Vt ln 3
xst_b1 sto bgv stt VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; three against one, so the kick is on at zero current
xst_b2 sto bgv stt VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xst_b3 sto bgv stt VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xst_lda stm stm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst_ldb sto stm VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst_inv bgs sto VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sto high is only the pair's source level
xst_pull bgs pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.12 uA
xbg_kick bga bgs VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; off once the core runs

* TRIM UNIT CURRENT
* A full-size replica of the input pair sees about 33 mV between its gates, so the unit
* current is a fixed fraction of gm1 and the trim step holds in millivolts. The string
* takes two bandgap branches, and its sources sit near the branches' drain level, so the
* string current follows neither the sheet resistance nor VDDA.
xrsrc vrh bgg VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one branch, about 5.5 uA
xrdelta1 vrh vrl VSS sky130_fd_pr__res_high_po_0p35 l=30 ; five R0 in parallel, R1 / 30
xrdelta2 vrh vrl VSS sky130_fd_pr__res_high_po_0p35 l=30
xrdelta3 vrh vrl VSS sky130_fd_pr__res_high_po_0p35 l=30
xrdelta4 vrh vrl VSS sky130_fd_pr__res_high_po_0p35 l=30
xrdelta5 vrh vrl VSS sky130_fd_pr__res_high_po_0p35 l=30
xrcm vrl VSS VSS sky130_fd_pr__res_high_po_0p35 l=90 ; R1 / 2, 0.5 V common mode
xrtail rtail pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same tail as the input pair
xra1 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; input-pair finger
xra2 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra3 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra4 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra5 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra6 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra7 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra8 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb1 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; input-pair finger
xrb2 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb3 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb4 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb5 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb6 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb7 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb8 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdiode rdb rdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for the difference
xrmirror rda rdb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long for the difference

* Difference current, copied 1:8 into 17 unit references. Every device here has the
* geometry of its partner, since narrow and multi-finger devices shift Vth differently.
xdelta1 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit finger of the 1:8
xdelta2 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelta3 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelta4 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelta5 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelta6 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelta7 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelta8 rda rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdeltacopy dcopy rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:8
xdeltacas ubias ncas dcopy VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the copy's drain off VDDA

* Unit references, cascoded like the DAC units, with the gate taken below the cascode so
* the references and the units see the same drain voltage at any VDDA.
xunitref1 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; DAC unit geometry
xunitref2 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref3 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref4 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref5 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref6 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref7 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref8 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref9 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref10 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref11 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref12 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref13 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref14 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref15 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref16 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref17 uref ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitcas1 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; DAC unit cascode
xunitcas2 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas3 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas4 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas5 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas6 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas7 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas8 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas9 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas10 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas11 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas12 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas13 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas14 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas15 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas16 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunitcas17 ubias pbias uref VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CASCODE BIAS FOR THE DIFFERENCE COPY
xncas_src ncas pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
xncas_diode ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; about 1.5 V

.ends gastrimamp_bias

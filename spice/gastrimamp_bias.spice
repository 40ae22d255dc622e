.subckt gastrimamp_bias VDDA VSS IBIAS ical nbias pbias vga varep ubias

* REFERENCE
xref IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10 uA pin diode, long for matching
xpgen pbias IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 into the pMOS diode
xpdiode pbias pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; Vsg near 1.2 V leaves tail headroom
xngen nbias pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 10 uA
xndiode nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nbias, away from the pin

* CALIBRATION REFERENCE CURRENT
xical ical pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 5 uA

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

* TRIM UNIT CURRENT
* A full-size replica of the input pair sees about 33 mV across res_high_po, so the unit
* current is a fixed fraction of gm1 and the trim step holds in millivolts.
xrsrc vrh pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; string current, about 10 uA
xrdelta vrh vrl VSS sky130_fd_pr__res_high_po w=1.41 l=11.8 ; 3 kOhm
xrcm vrl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53 ; 50 kOhm, 0.5 V common mode
xrtail rtail pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; same tail as the input pair
xra1 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; input-pair finger
xra2 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra3 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xra4 rda vrl rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb1 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; input-pair finger
xrb2 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb3 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrb4 rdb vrh rtail rtail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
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
xdeltacopy ubias rda VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1:8
xunitref1 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; DAC unit geometry
xunitref2 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref3 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref4 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref5 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref6 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref7 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref8 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref9 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref10 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref11 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref12 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref13 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref14 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref15 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref16 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xunitref17 ubias ubias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends gastrimamp_bias

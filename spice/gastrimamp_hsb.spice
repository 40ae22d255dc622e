.subckt gastrimamp_hsb VDDA VSS v1 fbs OUT dec nbias pbias vga varep

* FEEDFORWARD STAGE
xmf OUT v1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 20x the load's W/L, 100 uA to 150 uA

* FEEDBACK STAGE
* Mc1, Ma and Rc2 are copies of the replica's own devices, so the replica holds at every
* corner. Rc2 sinks the FBS current through a resistor rather than an nMOS at its knee:
* Va is then a high impedance against Ma's gate, and the flicker noise of Ma and of the
* replica reaches V1 divided by Rc2 rather than by the knee's low resistance.
xmc1_1 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; long for matching and against flicker noise
xmc1_2 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_3 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_4 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_5 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_6 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_7 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_8 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_9 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_10 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_11 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmc1_12 c1 pbias VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=12 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrc1 c1 fbs VSS sky130_fd_pr__res_high_po w=1.41 l=80 ; drops about Va, so Mc1 sees the Vsd of its replica
xma_1 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; gma above 5 gm1 at every corner, long for flicker noise
xma_2 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xma_3 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xma_4 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xma_5 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xma_6 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xma_7 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xma_8 fbs vga va VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrc2 va VSS VSS sky130_fd_pr__res_high_po w=1.41 l=70 ; 16 kOhm, Va near 0.55 V

* COMPENSATION SWITCH AND HOLD
* SW_C is long because a fully-on short nfet_g5v0d10v5 gives nan or negative thermal
* noise in .noise. Its gate is made here from dec, and the dummy and the hold switch
* close one inverter later, once SW_C is off. The dummy then takes its whole channel
* charge from va, so it cancels the share of SW_C's charge that va receives, whatever
* the skew between dec and decb.
xgsw_n gsw dec VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same drive as the calibration block gave SW_C
xgsw_p gsw dec VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgdum_n gdum gsw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; delay of one stage
xgdum_p gdum gsw VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswc va gsw plate VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy va gdum va VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; va's share of SW_C's charge, from the decide bench
xhold plate gdum varep VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; holds the plate while OUT swings
xca_1 plate OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28 ; Ca, four units of 1.58 pF
xca_2 plate OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xca_3 plate OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xca_4 plate OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc1 v1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3 ; C1, 0.31 pF on top of the larger pair's capacitance

.ends gastrimamp_hsb

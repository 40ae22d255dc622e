.subckt gastrimamp_hgb VDDA VSS v1 OUT nbias

* SECOND STAGE
* The input device copies the first-stage load density, so V1 balances at the load's own Vgs.
xin2 drive v1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; half of a load device, keeps gm2 low
xdiode2 drive drive VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 mirror
xmirror2 v2 drive VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 1:1 mirror
xsink2 v2 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.72 as=0.72 pd=5.58 ps=5.58 ; 2.5 uA

* THIRD STAGE
xout OUT v2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; gm3 near gmf for push-pull
xcm_1 v2 OUT sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; Cm, two units of 1.02 pF, sets the rising slew with xsink2
xcm_2 v2 OUT sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* V2 CLAMP
* Keeps V2 below VDDA by the Vsg of M301 at about 0.15 uA. Without it a decide phase at the
* low rail leaves V2 at VDDA, and the next 2 us reset spends 1.2 us slewing it back on
* xsink2 before OUT can rise. At balance V2 sits far enough below the clamp that it does
* not load V2.
xcref1 cref1 cref1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 ; M301's geometry, so M301 carries the reference current at the clamp
xcref2 cref2 cref2 cref1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copy of the clamp device
xcsink cref2 nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.14 uA to 0.17 uA, weak enough not to load V2 at balance
xclamp VSS cref2 v2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends gastrimamp_hgb

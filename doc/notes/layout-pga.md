# Drawn PGA ladder

The PGA cell gastrimamp_pga is drawn by layout/gastrimamp_pga.tcl, a Magic script that places the kit's generator cells (res_high_po_5p73 units, g5v0d10v5 and 1.8 V MOS, one cap_mim_m3_1) and draws its own wires. It writes build/layout/gastrimamp_pga.gds and the .mag view, which are never committed, and the cell is signed off alone by signoff/gastrimamp_pga.toml.

Every device size is in the tables at the top of the script: the MOS by role, the ladder units by segment (each segment is named by its upper tap) and the tap capacitor. Row heights, channel heights and the SW_TOP block follow those tables, so a new schematic size is a change of one table line. The script stops with an error if the tap capacitor grows past one generator unit, because an array of units would need its own drawing.

![Drawn PGA cell](../img/layout_pga.png)

The picture is drawn by layout/plot.py from the GDS of run PG1.

## Floorplan

From the bottom up:

| Region | Height | Contents |
|---|---|---|
| Lower ladder channel | 4 tracks at 2 um | the odd ladder nodes and tap64 |
| Unit array | 39.6 um | 69 res_high_po_5p73 units in one row at 6.21 um pitch, the tap capacitor left of it, SW_TOP right of it |
| Upper ladder channel | 10 tracks at 2 um | the even ladder nodes, rg_a, rg_b and the taps from ltop to tap32 |
| VSS strap | 2.8 um | metal1 and metal2 |
| nMOS row | 10.6 um | every nMOS of the logic and the tap switches |
| Band channel | 24 tracks at 1 um | one metal2 track a net |
| pMOS row | 22.6 um, set by the upright default devices | every pMOS of the logic and the tap switches |
| VDDA strap | 2.8 um | metal1 and metal2 |

Along the band, from the left: the three gain-code shifters, the mode logic, the seven tap switches, the seven decoder gates and the body-switch pull-downs of SW_TOP (xtop_nbo, xtop_pbo). The band ends at 420 um, inside the width that the array and SW_TOP set.

Most nMOS share a column with a pMOS. The nMOS hang from the top of their row and the pMOS stand on the floor of theirs, so every jumper to the channel is short, drains and sources leave on metal3 and gates on metal1. A net that meets both devices of a column at the same point runs straight through the channel, and the other nets take tracks packed from the left edge. Where an nMOS jumper and a pMOS jumper on the same layer meet, the nMOS net takes the lower track. The four L = 20 um pMOS of each shifter's weak default stand upright side by side, which costs row height but saves about 230 um of row length. Each tap switch is a transmission gate in one column, and its drain jumper runs on down through the nMOS row and the VSS strap to the tap's track in the upper ladder channel (for tap64, across the array to the lower one).

## Ladder

| Places | Units |
|---|---|
| 0, 68 | end dummies xrd_1 and xrd_2, both heads on VSS |
| 34 | the tap32 unit (xrtap32_1) |
| 32 and 36, 33 and 35 | Rg, the pairs xrg_1 with xrg_2 and xrg_3 with xrg_4 |
| 31, 37 | the two tap16 units |
| 1 to 30, 38 to 67 | the top (32), tap2 (16), tap4 (8) and tap8 (4) units, interleaved and mirrored about place 34 |

In each outer half the upper segments are interleaved as bits: a top unit on every other place, a tap2 unit on every fourth, a tap4 unit on every eighth and a tap8 unit on every sixteenth. Places 30 and 38, next to the low segments, hold top units.

- Every segment, and each series pair of Rg, has its centroid at place 34, so a linear gradient along the array leaves every tap ratio unchanged.
- The segments that set G = 16 to 64 (tap16, tap32 and Rg, seven units) sit together in the middle. They can't be spread further because tap32 is one unit, so a bowl-shaped gradient across the array does move those gains.
- The upper segments are spread over the whole row, so a bowl-shaped gradient moves them alike and G = 2 to 8 stay matched.

Each segment is run from one end of the array to the other and the next one back, so ltop is at place 67 beside SW_TOP. The nodes alternate between the top and bottom heads, so no unit is turned. Heads of one net that are neighbours are bridged on metal1, and the other joins go down a 2 um metal1 jumper to a 1.4 um metal2 track with a metal4 twin joined at every jumper. The twins were added after a resistance extraction showed the wiring moving the tap ratios by up to 0.15 % (layout-pga-ladder-wiring.md). PGA_REF leaves the two bottom heads of Rg on a metal1 strap 11 um wide straight down to the cell's edge, about 0.15 Ohm by sheet resistance.

The tap capacitor stands left of the array. Its top plate (ltop) rises on metal4 and its bottom plate (tap2) on metal3 to their tracks in the upper ladder channel.

## SW_TOP

| Device | Well |
|---|---|
| xtop_n, xtop_nbs | one isolated p-well (top_pw) over a deep n-well of 19.5 um x 14.3 um, drawn by the kit's MV deep n-well procedure, whose n-well ring is tied to VDDA |
| xtop_p, xtop_pbs | one n-well on top_nw, over both generator wells |
| xtop_pbo | its own n-well on VDDA, in the band |
| xtop_nbo | the substrate, in the band |

The top_nw well keeps 4.5 um from the deep n-well (nwell.7). The gate and body nets of SW_TOP run on metal2 lines beside the devices and rise to the band on metal4, as does the VDDA tie of the deep n-well ring.

The drains of xtop_n and xtop_p go right to a 3 um metal3 TOP bus at the cell's right edge and the sources left to a 3 um metal3 ltop bus, on metal2 bars 1.6 um and 2 um wide with a via row on every finger column. ltop reaches the top head of place 67 on a metal4 strap 1.6 um wide and 24 um long. A resistance extraction (run PG2 below) puts about 5.4 Ohm between TOP and the ladder top, which includes the metal inside the SW_TOP fingers.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA, VSS | metal1 | left end of their straps |
| VCCD, inn_i, swin, gain_lv0, gain_lv1, gain_lv2, pga, pgab | metal2 | band channel track, left edge |
| TOP | metal3 | TOP bus, right edge |
| PGA_REF | metal1 | bottom edge, under Rg |

The substrate is tied only to VSS, through the nMOS guard rings.

## Results

Run PG1 is `signoff run signoff/gastrimamp_pga.toml -j 2` on the working tree over commit 3636866 with this cell's files added (Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45, sky130A). Its verdict was SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS | 218 devices and 12 ports match |
| Extraction, capacitance only | 2888 fF of wiring |
| Area | 66,454 um2 (485.34 um x 136.93 um) |
| Planted fault pga_unit_width | caught by pga_ratio, 47.86 % to 48.26 % |

| Row | Limit | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 | Source |
|---|---|---|---|---|---|
| pga_ratio (pga_ratio.err_pct) | -0.2 % to 0.2 % | -0.0392 | -0.0614 | -0.0429 | extracted, PG1 |

The bench pga_ratio drives TOP at 1.5 V and PGA_REF at 0.5 V, holds swin at VDDA, steps the gain code from 1 to 7 in one DC sweep, and loads inn_i with 1 pF and 10 GOhm only. At each corner the seven gains lie within 0.001 % of each other, so the figure is SW_TOP's on-resistance, about 51 Ohm of the 131.6 kOhm ladder at tt_3v3_27. No mismatch was simulated, and the kit's res_high_po model has no voltage coefficient, so the ladder's nonlinearity is not in these figures.

The sign-off extracts capacitance only. Run PG2 is `signoff sim` of pga_ratio at each corner on a copy of the configuration with parasitics = "rc", on the GDS of PG1, outside the sign-off:

| Gain | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 |
|---|---|---|---|
| 1 | -0.0427 | -0.0643 | -0.0465 |
| 2 | -0.0167 | -0.0409 | -0.0175 |
| 4 | 0.0121 | -0.0148 | 0.0146 |
| 8 | 0.0257 | -0.0025 | 0.0297 |
| 16 | -0.0278 | -0.0509 | -0.0302 |
| 32 | -0.0211 | -0.0449 | -0.0228 |
| 64 | -0.0454 | -0.0669 | -0.0500 |

Figures in %, extracted with wire resistance, PG2. The wiring moves the tap ratios by at most 0.073 % (G = 8 at ff_3v6_105), and every gain stays inside ±0.07 %.

## Open points

- The pMOS row is 22.6 um tall for the three upright default stacks, and most of it is empty above the other pMOS.
- The array has dummies at its ends only, none above or below the row.
- The wire resistance inside the ladder is not in the sign-off's figures, only in run PG2.

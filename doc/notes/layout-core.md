# Drawn core

The core cell gastrimamp_core is drawn by layout/gastrimamp_core.tcl, a Magic script that places the kit's g5v0d10v5, res_high_po and cap_mim_m3_1 generator cells and draws its own wires. `make layout` runs it and writes build/layout/gastrimamp_core.gds and the .mag views, which are never committed.

Every device size is in the tables at the top of the script (MOS, resistors, capacitor units), and the row heights follow the tallest device of each row, so a change of sizes is a change of those tables and of the instance count where a device is repeated.

![Drawn core](../img/layout_core.png)

The picture is drawn by layout/plot.py from the GDS of the script.

## Floorplan

From the bottom up:

| Region | Height | Contents |
|---|---|---|
| VSS strap | 2.8 um | metal1 and metal2 |
| nMOS row | 85.8 um, set by Rc1 | Ma, Rc1, the load pair between two dummies, xin2, Mf, C1, Rload and Rloadout, Rc2, SW_C, its dummy, the hold switch, xsink2, xcsink, the nMOS of the SW_C gate inverters, then Ca and Cm |
| nMOS channel | 21 tracks | one metal2 track a net, 1 um pitch |
| pMOS channel | 18 tracks | one metal2 track a net, the bottom one shared with the nMOS channel |
| pMOS row | 103 um, set by M301 | the input pair between two dummies, the tail, the HGB pMOS with the V2 clamp, the inverter pMOS, M301 and its clamp reference, Mc1 |
| VDDA strap | 2.8 um | metal1 and metal2 |
| trim DAC | 30 um | 65 units and a dummy column at each end |
| DAC bus | 16 tracks | mirror, VSS, half, halfb, t0..t5, t0b..t5b |

The nMOS hang from the top of their row and the pMOS stand on the floor of theirs, so every signal jumper to a channel is about half a device long, and the long runs through the empty part of each row carry only the body ties and the supply sources. Drains and sources leave each device on metal2 bars and drop to their tracks on metal3 jumpers (drains on the left, sources on the right), gates on metal1. Nets with tracks at more than one height are joined by metal3 links at the left edge, where every port is labelled. The nMOS bodies are the substrate, tied to VSS at every device. Every pMOS of the rows sits in its own generator well tied to VDDA, except the input pair.

## V1 and FBS

V1 and FBS are joined at the level above, and every femtofarad on them costs outer phase margin at 180 pF, so their routes are drawn first:

- V1 is the top track of the nMOS channel and the bottom track of the pMOS channel, one shared track, which no jumper of another net reaches. An empty track lies above it, and FBS and then an empty track below it.
- Ma and Rc1 are the first devices of the nMOS row and the V1 devices (load pair, xin2, Mf, C1) come next, so the FBS track ends 44 um from the left edge and the V1 track 120 um from it.
- C1 stands in the nMOS row beside Mf, and its top plate reaches the V1 track in about 20 um.
- In the DAC, V1 runs on its own metal3 line under the switches, which no jumper of the DAC bus crosses. The first V1 device of the pair rises to it on metal3 between DAC columns 1 and 2, over the empty part of the pMOS row, so V1 needs no link.
- The pair and Ma share drain columns between neighbouring fingers, which gives V1 four drain columns for eight pair fingers and FBS four for the eight fingers of Ma.

The path of these choices is in layout-v1-capacitance.md.

## Devices

Every finger is drawn at the width of its schematic device, because the kit's models are binned in W (layout-finger-width.md). A device repeated in the schematic is drawn as that many fingers.

| Device | Schematic | Drawn |
|---|---|---|
| Input pair | 8 + 8 of W=20 L=2 | one row, BAAB four times between two dummies, neighbouring fingers of a side as one two-finger device with the drain in the middle, one well on tail |
| Tail | W=20 L=2 | one finger right of the pair |
| Load pair | 2 of W=32 L=8 | side by side in the same orientation between two dummies |
| Rload, Rloadout | res_high_po W=1.41 L=60 | upright, side by side in the same orientation |
| Mf | W=80 L=1 | one finger |
| Ma | 8 of W=24 L=2 | one eight-finger device, drains on the inner columns |
| Mc1 | 12 of W=40 L=12 | four wells of three fingers, so that no p-diffusion lies 15 um from a tap (LU.3) |
| Rc1, Rc2 | res_high_po W=1.41 L=80 and L=70 | upright, Rc1 beside Ma |
| SW_C, its dummy, hold switch, gate inverters | as the schematic | one finger each |
| HGB (xin2, xdiode2, xmirror2, xsink2, M301, clamp) | as the schematic | one finger each |
| DAC unit | source W=0.5 L=20, cascode W=1 L=1, two switches W=0.42 L=0.5 | one column: the source turned upright on the VDDA strap, the cascode turned the same way above it, both switches as one two-finger device sharing the steered node |

The resistors are the kit's res_high_po_1p41 generator cells, and LVS compares their L with the schematic's. The DAC has one column a unit. Bit 5 takes every other column, bit 4 every fourth, and so on down to bit 0 in the middle column, and the half-step unit takes the last column before the right dummy. ubias and pbias cross every column on metal2 at the source and cascode gates. One well covers the whole DAC.

The layout holds the schematic's 327 devices (with every finger and capacitor unit counted) and 12 dummies: two beside the load pair, two beside the input pair, and the source, cascode and two switches of each DAC end column.

### What is matched

- The input pair is common-centroid in one row: both sides have their centroid in the middle of the row, and each end finger has a dummy beside it.
- The load pair has a dummy at each end and the two devices in the same orientation, and the two load resistors stand side by side in the same orientation.
- The DAC bits are spread over the whole row, with a dummy column at each end.

### What is not matched

- The load resistors are not interdigitated, have no dummy resistors, and stand about 35 um right of the load pair's right dummy, beyond xin2, Mf and C1.
- The HGB mirror (xdiode2, xmirror2) is drawn side by side, not common-centroid.
- Mc1, Ma and Rc2 are the copies of the bias block's replica devices, which is another block, so their matching with the replica is not set by this layout.

## Capacitors

| Capacitor | Schematic | Drawn | Place |
|---|---|---|---|
| Ca (plate to OUT) | 4 units of 28 um | 4 units, two columns of two | end of the nMOS row |
| Cm (V2 to OUT) | 2 units of 22.4 um | 2 units, one column | end of the nMOS row, beside Ca |
| C1 (V1 to VSS) | 1 unit of 12.3 um | 1 unit | nMOS row, beside Mf |

The capacitor sizes are in the caps table of the script, since C1 may change after the extracted loop has been looked at. Top plates leave on metal4 and bottom plates on metal3. The Ca and Cm trunks lie between their columns, keep 2 um from every bottom plate (capm.11), and rise straight to the nMOS channel. Ca's two columns face each other across the plate trunk, and the second one shares its OUT trunk with Cm.

Magic extracts, besides each capacitor, the metal4-to-metal3 overlap of its top plate as wiring capacitance in parallel, which the capm plate shields in the silicon, so it is counted twice (doc/notes/layout-mim-overlap.md). The units were grown from 27.4, 21.9 and 12 um so that the devices alone hold what the extraction of the smaller units held, and the loop_mim bench reads the margins without the overlap.

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA, VSS | metal1 | left end of their straps |
| V1 | metal2 | the shared channel track, left edge |
| FBS, OUT, nbias, vga, varep, dec | metal2 | nMOS channel track, left edge |
| inp_i, inn_i, pbias | metal2 | pMOS channel track, left edge |
| ubias | metal2 | line across the DAC source gates, left edge |
| t0..t5, t0b..t5b, half, halfb | metal2 | DAC bus track, left edge |

V1 and FBS are separate ports, one track apart. The level above joins them.

## Results

Run L4 is `signoff run signoff/gastrimamp_core.toml` after the channel tracks were reordered (layout-switch-coupling.md), on the tree of the commit that made that change (Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8, ngspice 45, sky130A). Its verdict was SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS | 323 devices and 27 ports match |
| Extraction, capacitance only | 5189 fF of wiring |
| Area | 93,580 um2 (330.27 um x 283.35 um) |
| Planted fault layout_pair_side | caught by LVS (inp_i side W=200, inn_i side W=120, against 160 each) |

| Row | Limit | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 | Source |
|---|---|---|---|---|---|
| core_gain_dc (core_gain.gain_db) | >= 90 dB | 104.246 | 103.339 | 100.915 | extracted, L4 |

The bench core_gain feeds the extracted core from the schematic of the bias block, holds it as a follower at 0.5 V through a 1 GH inductor with 1 F at inn_i, and takes the gain from OUT to inp_i minus inn_i at 1 Hz. OUT sat at 0.4987 V, 0.4985 V and 0.4988 V. No mismatch was simulated.

Capacitance of the main nets in the extracted netlist of L2 (before the channel tracks were reordered; V1 and FBS kept their tracks), wiring only (the devices' own junction and gate capacitances are in their models):

| Net | To VSS | To VDDA | Total, with coupling to every other net |
|---|---|---|---|
| V1 | 54.1 fF | 19.4 fF | 154.9 fF |
| FBS | 5.5 fF | 0 | 34.1 fF |
| v2 | 26.5 fF | 7.3 fF | 175.2 fF (115.2 fF of it to OUT, across Cm) |
| plate | 20.7 fF | 0 | 309.0 fF (268.0 fF of it to OUT, across Ca) |
| va | 15.9 fF | 0 | 53.3 fF |
| OUT | 109.6 fF | 21.3 fF | 543.5 fF |

Of V1's total, 16.2 fF goes to the pair's own well (tail) and 13.6 fF to inp_i, mostly inside the pair's fingers. Of FBS's total, 15.2 fF goes to vga and 7.0 fF to va, inside Ma's fingers.

Run L3 is `signoff sim signoff/gastrimamp.toml loop --corner ff_3v6_105` on the GDS of L2, which simulates the extracted core with the bias and calibration blocks as schematics. The schematic column is the same command with --schematic, on the same schematics.

| cload | Figure | Extracted core, L3 | Schematic |
|---|---|---|---|
| 30 pF | pm_deg | 74.243 | 77.321 |
| 30 pF | pm_inner_deg | 70.405 | 64.233 |
| 100 pF | ugb_mhz | 2.4351 | 2.5993 |
| 100 pF | pm_deg | 65.642 | 69.817 |
| 100 pF | pm_inner_deg | 55.768 | 53.259 |
| 180 pF | pm_deg | 45.316 | 51.554 |
| 180 pF | pm_inner_deg | 48.877 | 47.718 |

gain_db read 100.92 dB and out_dc_v 0.49883 V in both. After the tracks were reordered, the same command on the GDS of L4 read 45.363 deg outer and 48.938 deg inner at 180 pF. Every row of the loop bench is met at ff_3v6_105 (pm_30p_180p >= 40 deg, pm_inner >= 40 deg). The outer margin at 180 pF is 6.2 degrees below the schematic's. The other corners of the loop bench were not run on this layout, and no bench but loop was run on the extracted core in gastrimamp.toml.

## Open points

- V1 and FBS still cost about 7 degrees of outer margin at 180 pF (layout-v1-capacitance.md). Most of what is left lies inside the devices, C1's extracted overlap and the DAC units, about 0.8 fF a unit.
- M301 and its clamp reference (W=100) set the height of the pMOS row, and the part of that row above the pair and the small pMOS is empty.

# Drawn core

The core cell gastrimamp_core is drawn by layout/gastrimamp_core.tcl, a Magic script that places the kit's g5v0d10v5 and cap_mim_m3_1 generator cells and draws its own wires. It writes build/layout/gastrimamp_core.gds and the .mag views, which are never committed:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gastrimamp_core.tcl

Every device size is in the table at the top of the script, and the row heights follow the widest finger, so a change of sizes is a change of that table (and of the instance count where a device is repeated).

![Drawn core](../img/layout_core.png)

The picture is drawn by layout/plot.py from the GDS of the script.

## Floorplan

From the bottom up:

| Region | Contents |
|---|---|
| VSS strap | metal1 and metal2, 2.8 um high |
| nMOS row | first-stage load, HGB nMOS, Mf, Ma, Mc2, SW_C, its dummy, the hold switch and the SW_C gate inverters |
| nMOS channel | one metal2 track a net, 1 um pitch |
| pMOS channel | one metal2 track a net |
| pMOS row | tail, input pair, HGB pMOS with the V2 clamp, Mc1 and the inverter pMOS |
| VDDA strap | metal1 and metal2 |
| trim DAC | 64 units and a dummy at each end, one column a unit |
| DAC bus | t0..t5, t0b..t5b, half, halfb, mirror, V1, VSS |

The capacitors stand in three columns right of the rows. Drains and sources leave each device on metal2 bars and drop to their tracks on metal3 jumpers (drains on the left, sources on the right), gates on metal1. Nets with tracks in more than one channel are joined by metal3 links at the left edge, where every port is labelled on metal2 (VDDA and VSS on their straps). The nMOS bodies are the substrate, tied to VSS at every device. Every pMOS of the rows sits in its own generator well tied to VDDA, except the input pair.

## Devices

Every finger is drawn at the width of its schematic device, because the kit's models are binned in W. A device repeated in the schematic is drawn as that many fingers (Ma and Mc2 as eight, Mc1 as four wells of two). Mc1 is split into wells because the middle fingers of one eight-finger device lie more than 15 um from the well tap (LU.3).

The input pair is one row of eight W=20 fingers, ABBAABBA, with a dummy at each end, in one well on the tail net. The well is tied to tail through the dummies, whose terminals are all shorted to their rings. The load pair is drawn side by side between two dummies. It is not common-centroid, because each side is a single W=8 device in the schematic.

The DAC units stand in one row of 66 columns. Each column holds the W=0.5 L=20 source device turned upright on the VDDA strap, and above it both switches as one two-finger device that shares the node. Bit 5 takes every other column, bit 4 every fourth, and so on down to bit 0 in the middle column. The half-step unit takes the last column before the right dummy. One well covers the whole DAC.

## Capacitors

The generator draws no unit above 30 um, so Ca (55 um in the schematic) is four 27.5 um units and Cm (31 um) four 15.5 um units, with equal area. C1 is one 18 um unit. LVS merges parallel units by area, so the drawn arrays match the single schematic devices. Top plates are joined on metal4, bottom plates on metal3, and every trunk keeps 2 um from a bottom plate (capm.11).

## Ports

| Port | Layer | Place |
|---|---|---|
| VDDA, VSS | metal1 | left end of their straps |
| inp_i, inn_i, pbias | metal2 | pMOS channel track, left edge |
| V1, FBS, OUT, nbias, vga, varep, dec | metal2 | nMOS channel track, left edge |
| ubias | metal2 | track across the DAC source devices, left edge |
| t0..t5, t0b..t5b, half, halfb | metal2 | DAC bus track, left edge |

V1 and FBS are separate ports. The level above joins them.

## Results

Run L1 is `signoff run signoff/gastrimamp_core.toml` on commit ddcbf85 (Magic 8.3.629, netgen, KLayout, ngspice 45, sky130A). Its verdict was SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, Magic full rules and the kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS | 247 devices and 27 ports match |
| Extraction, capacitance only | 4766 fF of wiring |
| Area | 98,917 um2 (363.50 um x 272.12 um) |
| Planted fault layout_pair_side | caught by LVS |

| Row | Limit | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 | Source |
|---|---|---|---|---|---|
| core_gain_dc (core_gain.gain_db) | >= 90 dB | 102.257 | 102.78 | 97.6325 | extracted, L1 |

The bench core_gain feeds the extracted core from the schematic of the bias block, holds it as a follower at 0.5 V through a 1 GH inductor with 1 F at inn_i, and takes the gain from OUT to inp_i minus inn_i at 1 Hz. No mismatch was simulated.

## Open points

- The 100 um fingers of M301 and its clamp reference, and the 80 um finger of Mf, set the heights of the two rows, and much of the area is empty. Fingers of 20 um in the schematic would let both rows shrink.
- The load pair would be common-centroid if each side were two W=4 devices in the schematic.
- The whole-circuit benches still simulate the core's schematic. The drawn core enters them once gastrimamp.toml gives it its layout.

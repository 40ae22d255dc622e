# Wiring capacitance on V1 and FBS

V1 and FBS are one node in normal use, joined through the amplifier's inner loop, and their capacitance lowers the outer phase margin at 180 pF. The first redraw of the core to the current schematic read 41.9 degrees there at ff_3v6_105 against 51.6 degrees on the schematic, with the limit at 40. This note gives the steps that brought it to 45.3 degrees.

Every figure below is from the loop bench at ff_3v6_105 and 180 pF, `signoff sim signoff/gastrimamp.toml loop --corner ff_3v6_105`, on the extracted core with the bias and calibration blocks as schematics, unless it says schematic. Capacitances are the wiring capacitances of the net in the extracted netlist, to every other net.

## Steps

| Layout | V1 | FBS | pm_deg | pm_inner_deg |
|---|---|---|---|---|
| Schematic | - | - | 51.554 | 47.718 |
| First redraw: devices hung towards the channels, V1 one track shared by both channels, C1 beside Mf, Ma first in the nMOS row, the DAC's V1 on a metal2 bus track joined by a link at the left edge | 225.2 fF | 38.8 fF | 41.858 | 50.746 |
| V1 on its own metal3 line under the DAC switches, reached by one metal3 drop from the pair (commit 2e4e013) | 185.6 fF | 38.8 fF | 43.306 | 49.912 |
| Neighbouring fingers of the pair and of Ma share their drain columns (commit d145800) | 154.9 fF | 34.1 fF | 45.324 | 49.018 |
| Ca and Cm moved into the nMOS row (commits ff972cc and 4f8be6b, run L3 of layout-core.md) | 154.9 fF | 34.1 fF | 45.316 | 48.877 |

On the DAC bus, V1 was crossed by the metal3 jumper of every unit's mirror switch and by both gate lines. The first redraw read 36 fF from V1 to mirror, 28 fF of it in the DAC units, and moving V1 below the switches, where no jumper of the DAC bus crosses it, brought that to 7 fF. Sharing drains halved the V1 drain columns of the pair and with them the wiring over the pair's well (tail), from 40.9 fF to 16.2 fF, and the drains' junctions.

## Where the margin goes

We took the extracted netlist of a run, deleted some of its wiring capacitors, and ran the same deck again with ngspice and meas/loopgain.py.

| Netlist | Capacitors deleted | pm_deg |
|---|---|---|
| First redraw | none | 41.858 |
| First redraw | all of V1's (225.2 fF) | 48.330 |
| First redraw | all of FBS's (38.8 fF) | 43.848 |
| First redraw | all of v2's and plate's (523.7 fF) | 37.658 |
| First redraw | every wiring capacitor (5475 fF) | 53.963 |
| Commit 2e4e013 | FBS to vga (15.3 fF) | 44.855 |
| Commit 2e4e013 | FBS to VSS (10.0 fF) | 43.622 |
| Commit 2e4e013 | FBS to va (7.1 fF) | 43.398 |
| Commit 2e4e013 | V1 to tail (40.9 fF) | 43.645 |
| Final (L3) | all of V1's and FBS's (186.5 fF) | 52.503 |

A femtofarad on FBS costs about twice what one on V1 costs, and one from FBS to vga about three times. We read the latter as FBS coupling into Ma's own gate, whose bias line is not stiff at these frequencies. That 15 fF lies between Ma's gates and its drain contact columns, inside the device. The capacitance on v2 and plate, most of it the extracted overlap across Cm and Ca, helps the outer margin.

## Tried and not kept

- V1's DAC line on metal4 instead of metal3 took V1 from 154.9 fF to 152.1 fF.
- Contacts over 60 % of each finger's width instead of the whole took FBS from 34.1 fF to 30.3 fF and V1 to 148.0 fF. It adds series resistance along every source and drain, which the capacitance-only extraction does not see.

What remains on V1 is mostly inside the pair (16.2 fF to its well, 13.6 fF to inp_i), in the DAC units (about 0.8 fF a unit) and in C1's extracted top-plate overlap (about 14 fF). On FBS it is mostly inside Ma.

# MIM overlap counted twice by the extraction

The extracted core carried about 0.27 pF across Ca, 0.12 pF across Cm and 14 fF across C1 that the schematic does not have. We had read this as extra wiring and kept it, taking it to cost phase margin. It does the opposite, and most of it is not in the silicon.

## Cause

Magic's extraction (the kit's tech file, default style) gives metal4 over metal3 an overlap capacitance of 84.03 aF/um2 and does not let the capm plate of a cap_mim_m3_1 shield it. Every MIM unit is drawn with its metal4 contact over the whole capm plate, so the extraction adds 84 aF/um2 times the unit's area between the two plates, on top of the device, whose model already holds all of the capacitance between them (2 fF/um2 on the plate grown by 0.15 um). A lone 27.4 um unit from the kit's generator, extracted with the same commands as the sign-off, shows it alone: 66.2 fF between its plates beside the device. A 21.9 um unit gives 42.7 fF and a 12 um unit 13.4 fF. The rest of the 0.12 pF across Cm, about 30 fF, is real wiring between V2 and OUT.

Extra capacitance across Ca and Cm adds compensation, so the extracted netlist read more phase margin than the drawn circuit has. With the overlap taken out of the extracted core as drawn before the change (commit a0a25bf), the loop bench at ff_3v6_105 and 180 pF read 40.8 degrees of phase margin against 45.4 degrees with it (signoff sim of loop and of loop_mim on the working tree). That meets the 40 degrees of pm_30p_180p by less than one degree.

## Fix

- The capacitors are grown so that the drawn devices alone hold what the extracted netlist of the smaller units held: Ca units from 27.4 um to 28 um, Cm units from 21.9 um to 22.4 um, and C1 from 12 um to 12.3 um. The core's outline and area did not change, and its DRC and LVS stay clean.
- A command bench, loop_mim (meas/mim_overlap.py), takes the overlap (84.03 aF/um2 times each unit's w times l) out of the extracted core's capacitor across the same two nets and runs the loop deck again. Rows pm_100p_mim, pm_30p_180p_mim and pm_inner_mim hold it to the specification's margins at every corner and load. The sign-off's own rows still read the extraction as it is, which now overstates the margin and understates the bandwidth and slew by the overlap.

After the change, on the working tree at ff_3v6_105 and 180 pF, the loop bench read 49.5 degrees and loop_mim 45.1 degrees, and run R3 of the README gave the same. At tt_3v3_27 and ss_2v7_m40 loop_mim read 58.1 and 67.9 degrees at 180 pF, and the inner loop's margin stayed above 47.6 degrees at every load and corner.

The pending list keeps a row starting with 'tool:' for this, because the sign-off's extraction can't be told to leave the overlap out.

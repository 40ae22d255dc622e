# PGA block

gastrimamp_pga (spice/gastrimamp_pga.spice) turns the op-amp into a non-inverting PGA with G = 1 to 64. It holds the ladder, SW_TOP, one tap switch a gain, the tap decoder and three gain shifters. The calibration block gained the SW_SH level select and its own gate drive for SW_IN on INN.

## Ladder

- 64 unit-equivalents of res_high_po_5p73 at L = 35 um, about 2.05 kOhm each at tt (131 kOhm in all), with taps after 32, 48, 56, 60, 62 and 63 units from the top. OUT then sees 25 kOhm || 131 kOhm, and the ladder draws at most about 25 uA at VDDA = 3.6 V.
- The bottom segment Rg (G = 64) is four units, two in series by two in parallel, which halves its share of the unit mismatch. It is wired to PGA_REF directly, since a switch there would add its resistance to Rg.
- The unit lines are typed out by spice/ladder_units.py. The layout puts the seven units that set G = 16 to 64 in the middle of one row with dummies at both ends (doc/notes/layout-pga.md).
- A 0.45 pF cap_mim_m3_1 across the top 32 units leads the pole of their 64 kOhm against the capacitance of inn_i and of the lower ladder.

## Switches

SW_TOP carries the ladder current, so its resistance over 131 kOhm is a gain error at every gain. A plain transmission gate at ss_2v7_m40 nearly turns off with OUT at 1.3 V to 1.6 V. A DC sweep of single 10 um devices at L = 0.5 um, each carrying 1 uA, at ss_2v7_m40 gave the figures below. They come from a plain ngspice deck of the lone kit devices with the combined models' ss section at -40 C and 2.7 V, run once while sizing and not kept in the repository (schematic, not extracted):

| OUT (V) | nMOS, body at VSS | nMOS, body at source | pMOS, body at VDDA | pMOS, body at source |
|---|---|---|---|---|
| 1.2 | 0.77 kOhm | 0.45 kOhm | 9.8 MOhm | 11 kOhm |
| 1.4 | 3.2 kOhm | 0.68 kOhm | 0.33 MOhm | 3.1 kOhm |
| 1.5 | 22 kOhm | 0.95 kOhm | 9.3 kOhm | 2.3 kOhm |
| 1.8 | 281 kOhm | 26 kOhm | 2.0 kOhm | 1.4 kOhm |

With the bodies switched to the ladder top, 10 um of nMOS and 30 um of pMOS stay below about 450 Ohm at every level, against about 3 kOhm for a plain gate. SW_TOP is 48 um and 144 um, the nMOS in an isolated p-well over deep n-well. While the switch is off each body sits at its rail, so no junction opens whatever OUT and PGA_REF do in op-amp mode.

The tap switches carry only the gate current of inn_i, so they set a pole and noise but no gain error. inn_i stays within the input range, below VDDA - 1.5 V when PGA_REF does, where a plain gate conducts, so they are plain transmission gates: 20 um a side for G = 1 (about 400 Ohm at 1.2 V and ss_2v7_m40, scaled from the 10 um sweep above), 4 um a side for the others.

## Control

- Three copies of the trim bit 0 shifter take gain_lv0 to gain_lv2, with a VDDA-side default of code 0, so the op-amp mode holds while VCCD is absent.
- pga (any bit high) closes SW_TOP. Each tap's gate is a NAND of its three code bits and swin, SW_IN's closed line from the calibration block, so the taps open before SW_SH and SW_F close on inn_i and close after they open.
- In the calibration block, SW_IN on INN has its own gate drive, a NOR of SW_IN's timing and pga, and the break-before-make sense of SW_IN waits for it too. SW_SH takes its level through a pair of nMOS that select vcm_cal in op-amp mode and PGA_REF in PGA mode.

## Op-amp mode

In op-amp mode the ladder hangs from PGA_REF with no current and every switch of the block is open. OUT gains SW_TOP's drain capacitance and a 40 fF estimated route, and inn_i the tap switches' drains and 15 fF more of route.

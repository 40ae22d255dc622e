# Trim step over temperature, supply and passives

The trim step is 2 Iu / gm1, and Iu is a fixed fraction of the difference current of a replica of the input pair. The step therefore holds only as well as the voltage between the replica's gates holds in millivolts. That voltage used to be 10 uA (a pMOS copy of pbias) across a res_high_po of about 3 kOhm, so it carried the resistor's process spread and temperature coefficient. The string source and the DAC units were plain pMOS copies whose drains sit far from their references' drains, so both also moved with VDDA.

## Failure

The trim step held at the three corners (0.484 mV to 0.493 mV in the decide bench) only because the slow corner is cold with high resistance and the fast corner hot with low resistance. The trimstep bench (follower offset at code 33 less code 32, normal mode, DC) read it away from those three points, on the schematic:

| Corner | -40 C, 2.7 V | -40 C, 3.6 V | 27 C, 2.7 V | 27 C, 3.6 V | 105 C, 2.7 V | 105 C, 3.6 V |
|---|---|---|---|---|---|---|
| tt | 0.438 | 0.473 | 0.465 | 0.499 | 0.505 | 0.538 |
| ss, passives high | 0.491 | 0.556 | 0.521 | 0.587 | 0.563 | 0.629 |
| ff, passives low | 0.390 | 0.422 | 0.416 | 0.446 | 0.456 | 0.484 |
| ss, passives low | 0.391 | 0.449 | 0.416 | 0.474 | 0.454 | 0.512 |
| ff, passives high | 0.493 | 0.532 | 0.524 | 0.561 | 0.567 | 0.603 |

Figures in mV. The step spans 0.390 mV to 0.629 mV against 0.45 mV to 0.55 mV. At the three corners the trimstep bench read 0.4876 mV (tt), 0.4911 mV (ss) and 0.4839 mV (ff), against 0.488, 0.493 and 0.484 from the decide bench in run R1.

A step that moves after calibration moves the trimmed offset by the code's distance from mid code times the change. The vddshift bench (codes 0, 32 and 63 held, VDDA from 3.3 V to 2.7 V and 3.6 V) read a largest shift of 0.766 mV (tt), 1.512 mV (ss) and 0.650 mV (ff). At mid code it was under 0.17 mV, so nearly all of it came from the step.

We split the supply term at tt_3v3_27 before the fix. From 2.7 V to 3.6 V the string voltage rose by 3.8 % (channel-length modulation of the L = 2 string source) and the chain from the string to the step rose by 3.3 %. A plain deck of one DAC unit source (W = 0.5 um, L = 20 um, 31 nA) gave 3 %/V against its drain voltage, and the L = 4 um difference copy 1.6 %/V.

## Fix

- A current-mode bandgap in the bias block makes each of two branches carry Vbe/R1 + Vt ln(8)/R0 (about 5.5 uA at 27 C). It uses the kit's pnp (one W3p40L3p40 against eight), R1 = 180 um and R0 = 30 um of res_high_po_0p35, and a pMOS-input OTA on a 2 uA copy of pbias that holds the two branch nodes equal. The OTA drives an nMOS into the pMOS diode of the branches, because a pMOS-input stage can't reach the branch gates at 3.6 V.
- The trim string takes one branch copy through five 30 um segments of the same resistor in parallel (R1 / 30) and a 90 um common-mode resistor (R1 / 2). The string voltage is the bandgap voltage over 30, so neither the sheet resistance nor its temperature coefficient reaches it. The string source sits at about the branch drains' level, so it follows VDDA as the branches do.
- R1 is six R0 rather than the ratio that makes the bandgap flat. The bandgap voltage then falls by about 10 % from -40 C to 105 C, which cancels the replica's own rise of the step with temperature (its large-signal compression at 33 mV eases as Vt grows).
- Every DAC unit has a cascode (W = 1 um, L = 1 um) with its gate on pbias. The 17 unit references carry the same cascode with the gate connection taken below it, so references and units see the same source-drain voltage at any VDDA. The difference copy has an nMOS cascode on a 1 uA diode (ncas).
- With no branch current both OTA inputs sit at ground and the OTA output creeps towards balance for tens of microseconds, so a start-up device (xbg_kick) drives bga until the core runs. Its release condition and the OTA's sizes are in doc/notes/bias-bandgap-false-state.md.

The DAC unit has one device more (four in all) and one port more (pbias). The bias block draws about 15 uA more from VDDA in normal mode.

## Result

trimstep bench after the fix, schematic, mV:

| Corner | -40 C, 2.7 V | -40 C, 3.6 V | 27 C, 2.7 V | 27 C, 3.6 V | 105 C, 2.7 V | 105 C, 3.6 V |
|---|---|---|---|---|---|---|
| tt | 0.5035 | 0.5054 | 0.5016 | 0.5031 | 0.4973 | 0.4988 |
| ss, passives high | 0.5036 | 0.5051 | 0.5012 | 0.5028 | 0.4960 | 0.4985 |
| ff, passives low | 0.5033 | 0.5051 | 0.5021 | 0.5035 | 0.4991 | 0.5007 |
| ss, passives low | 0.5027 | 0.5041 | 0.5000 | 0.5015 | 0.4946 | 0.4971 |
| ff, passives high | 0.5041 | 0.5059 | 0.5031 | 0.5045 | 0.5004 | 0.5020 |

At the corners' own temperature and supply, the decide bench read 0.5028 mV (tt_3v3_27), 0.5046 mV (ss_2v7_m40) and 0.5004 mV (ff_3v6_105), and the trimstep bench 0.5026, 0.5036 and 0.5007, so the two benches agree within 0.2 %.

| Bench | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 |
|---|---|---|---|
| vddshift, shift_mv | 0.080 | 0.187 | 0.080 |
| biasup, up_err_pct | 7e-06 | -7e-06 | 1.2e-05 |
| biasup, up_time_us | 7.5 | 8.0 | 7.4 |

The shift at ss_2v7_m40 is mostly the amplifier's own supply rejection: at mid code it is 0.154 mV from 3.3 V to 2.7 V (0.167 mV before the fix), and the step adds 0.03 mV at the ends of the span. The biasup bench ramps VDDA and IBIAS from zero in 10 us and compares the string voltage at 40 us with its operating point. The string reaches 99 % of its final value 6.6 us to 8.9 us after the ramp starts, at every corner and at -40 C, 27 C and 105 C.

## Not run

- Mismatch, in this note. The replica's Vth mismatch acts on the 35 mV string voltage directly, and the OTA's offset adds to the bandgap's error. The trim step's spread over twenty samples is in doc/notes/bias-bandgap-false-state.md (row trim_step_mismatch).
- The bandgap loop's phase margin has no bench. An AC run of the bias block alone, with the loop broken at xbg_drive's gate, is in doc/notes/bias-bandgap-false-state.md.
- The whole-circuit bench with mismatch samples after the change.

## Replica after the pair grew

The noise work doubled the input pair to eight fingers a side at L = 2, and the replica in the bias block was left at four fingers at L = 1. Its gm no longer tracked gm1, so the step followed temperature again: the trimstep bench read 0.506 mV to 0.576 mV at tt_3v3_27 over -40 C to 105 C and 2.7 V to 3.6 V (schematic), out of its row at -40 C. The replica now has the pair's eight fingers a side at W = 20, L = 2, and the same bench reads 0.490 mV to 0.513 mV at tt_3v3_27. The replica must change with the pair.

# Bandgap loop resting in its off state

The trim unit current comes from the current-mode bandgap in gastrimamp_bias. Each branch carries Vbe/R1 + Vt ln(8)/R0, and an OTA holds the branch nodes bga and bgb equal. Below the operating point the core itself gives bga above bgb, which the OTA answers by raising the current. That signal is small and narrow. A plain deck of the core alone (Q1, the eight Q2, R0 and both R1 fed by two equal currents, kit models, not kept as a bench) gave bga - bgb against the branch current:

| Corner | Both pnp off, nodes equal | Largest bga - bgb | Operating point |
|---|---|---|---|
| tt, -40 C | below 3.5 uA | 22.6 mV at 4.75 uA | 6.05 uA |
| ss, -40 C | below 3.25 uA | 23.1 mV at 4.25 uA | 5.5 uA |
| tt, 27 C | below 2.5 uA | 28.8 mV at 4.0 uA | 5.7 uA |
| tt, 105 C | below 1.5 uA | 36.6 mV at 3.0 uA | 5.1 uA |

An OTA offset that asks for bga above bgb therefore has two places to rest: the operating point, and the region where both pnp are off and the nodes are equal, where any such offset turns the current down.

## Failure

A whole-circuit run with twenty mismatch samples at tt, 3.3 V, -40 C, with EN 10.3 us after a 10 us supply ramp, ended one sample's calibration at +0.80 mV, with a trim step of 0.155 mV at the operating point. At ss_2v7_m40 the same sample's step was 0.061 mV. Its bga sat at 0.105 V and its branch current near 0.5 uA. That run is not one of the project's benches, and the sample was not reproduced here (below).

The OTA's pair (W = 4 um, L = 2 um) and loads (W = 2 um, L = 4 um) gave an offset of about 7 mV sigma, against the 22 mV that the core offers at most at -40 C. The start-up device xbg_kick pulled bga up only until a branch copy passed a 0.5 uA sink from nbias, which is inside the region where both pnp are off. With the offset in the wrong sense the loop settled with the kick half on, supplying exactly the offset across R1.

The new bgstart bench shows it on the circuit as it was (commit 4891949, schematic bias block, extracted core and ladder). It ramps VDDA, VCCD and IBIAS from zero over 200 us with a Vth shift of ±10 mV on xbg_ina, and reads bga, the branch current and the trim step (follower offset at code 33 less code 32) 40 us later. `signoff sim signoff/gastrimamp.toml bgstart --corner tt_3v3_27,ss_2v7_m40 --at temp=-40 --at bg_offset=-10,10`, 2026-12-26:

| Point | Offset | bga | Branch | Trim step |
|---|---|---|---|---|
| tt, 3.3 V, -40 C | -10 mV | 0.816 V | 6.50 uA | 0.545 mV |
| tt, 3.3 V, -40 C | +10 mV | 0.057 V | 0.91 uA | 0.153 mV |
| ss_2v7_m40 | -10 mV | 0.818 V | 5.92 uA | 0.544 mV |
| ss_2v7_m40 | +10 mV | 0.055 V | 0.41 uA | 0.113 mV |

With a 10 us ramp the same circuit reached its operating point even at +20 mV, because the kick's push carried the current into the window before the OTA turned it back. A slow ramp lets the loop follow its own equilibrium, so the bench ramps over 200 us. The project's whole bench (EN 14.3 us after a 10 us ramp) met ±0.6 mV in all twenty samples at tt, 3.3 V, -40 C before the change (largest 0.249 mV, seeds 1 to 20), so it did not reproduce the failing sample.

The trim step at the operating point (trimstep bench) over twenty samples read 0.430 mV to 0.586 mV at tt, 3.3 V, -40 C and 0.430 mV to 0.585 mV at ss_2v7_m40 (sigma 0.040 mV), on the same commit. By hand, the OTA's offset was the largest of about six terms of similar size.

## Fix

- The OTA's pair is W = 16 um, L = 8 um and its loads W = 8 um, L = 16 um, sixteen times the area, for about 1.8 mV of offset sigma. The loads keep xbg_drive's current density, so bgo still rests near balance.
- The kick is released by a ratio, not a current. A branch copy flows into 0.97 R1 (bgv). A pMOS pair in weak inversion compares bga with bgv, three devices on bgv against one on bga, and an nMOS inverter pulls the kick's gate low while bga stays above bgv less the pair's tilt (n Vt ln 3). With both pnp off bga is the full branch current times R1, so the kick is on, at zero current too. Running, Q1 takes a quarter to half of the branch and bga sits well below bgv (101 mV at tt, -40 C with +15 mV of offset), so the kick is off. The release falls near the peak of bga - bgb at every corner and temperature, because both sides scale with R1 and the branch current.
- The 0.5 uA sink from nbias is gone. The bias block draws about 6 uA more from VDDA (the branch copy and the 0.5 uA comparator).

## First cut of the release

The first comparator had a pair of W = 2 um, L = 2 um on a 1 uA tail, three against one, with the branch copy in 0.95 R1 and a 1 um inverter against a 0.25 uA pull-up. Its pair ran in moderate inversion, so the tilt came out near 90 mV instead of the 30 mV to 50 mV intended, and the release fell at bga / (I R1) of about 0.86. With +15 mV of offset at tt, -40 C the loop's own rest point sits there, so the comparator hovered at its threshold: sto swung between 0.25 V and 0.9 V and the kick's gate dipped in pulses, with bga 0.795 V to 0.840 V instead of a steady 0.798 V (bgstart, same sweep as below). The pair is now W = 40 um on a 0.5 uA tail, in weak inversion, the copy flows in 0.97 R1, the inverter is 4 um wide and the pull-up 0.12 uA. At the same point bgv then sits 101 mV above bga and sto at 0.03 V.

## Result

After the change, same commands, 2026-12-26. Every figure below comes from signoff sim with the core and the PGA cell extracted and the bias and calibration blocks as schematics, except the loop gain, which is the bias block's schematic alone.

| Point | Offset | bga | Branch | Trim step |
|---|---|---|---|---|
| tt, 3.3 V, -40 C | -10 mV | 0.816 V | 6.50 uA | 0.545 mV |
| tt, 3.3 V, -40 C | +10 mV | 0.804 V | 5.56 uA | 0.477 mV |
| ss_2v7_m40 | -10 mV | 0.818 V | 5.91 uA | 0.543 mV |
| ss_2v7_m40 | +10 mV | 0.805 V | 5.06 uA | 0.476 mV |

- bgstart at tt_3v3_27, ss_2v7_m40 and ff_3v6_105, each at -40 C, 27 C and 105 C, with -15, 0 and +15 mV: every run at its operating point, bga 0.54 V to 0.82 V, trim step 0.434 mV to 0.562 mV. At +20 mV (tt, -40 C) the loop still holds, with bgv 55 mV above bga.
- trimstep over twenty samples: 0.465 mV to 0.576 mV at tt, 3.3 V, -40 C and 0.462 mV to 0.574 mV at ss_2v7_m40 (sigma 0.029 mV). The nominal sweep (trim_step_sweep) reads 0.489 mV to 0.513 mV, as before.
- At the five crossing corners (doc/crossings.md, run C4) bgstart at ±10 mV reads bga 0.542 V to 0.817 V and a trim step of 0.454 mV to 0.543 mV.
- The whole bench over twenty samples at tt, 3.3 V, -40 C ends every calibration within -0.270 mV to +0.234 mV. The new devices change the order of the mismatch draws, so these samples are not the earlier twenty (pre-trim offsets -3.63 mV to +3.87 mV against -2.72 mV to +2.36 mV before).
- The idle bench at tt_3v3_27 reads 277.2 uA, 6.2 uA more than in run R8.
- The loop gain, from an AC run of the bias block alone broken at xbg_drive's gate (not kept as a bench), crosses 0 dB at 0.63 MHz to 1.4 MHz with 69 to 77 degrees of phase margin at tt (-40 C and 27 C), ss and ff (each at -40 C and 105 C). Before the change it read 84 degrees at tt, -40 C and 87 degrees at ff_3v6_105. The difference comes with the larger OTA devices. Which of their poles costs it was not separated.

The rows bg_start_state, bg_start_step (bgstart, ±10 mV, tt at -40 C and ss_2v7_m40) and trim_step_mismatch (trimstep, twenty samples at the same two points) keep the case in the sign-off. The step's own limits stay at 0.45 mV to 0.55 mV for nominal devices (trim_step, trim_step_sweep). Over mismatch the step spreads about 6 % sigma from the replica pair, its mirror, the 1:8 copy and the single unit of the LSB, so those two rows hold it to 0.40 mV to 0.60 mV, where the offset budget still closes.

# Offset drift after one calibration, with mismatch

The drift bench (benches/drift.sp) calibrates the whole amplifier at 27 C with the trim logic in the loop, hands the trim lines to DC sources at the code that the search found, and takes the follower offset at 27 C, -40 C and 105 C. The row drift judges the larger of the two slopes on nominal devices, and it is met at every corner. With mismatch it is not met in every sample.

## Results

Extracted core, nominal devices, run with `signoff sim` on the drift bench before the capacitors were grown. Run R3 of the README, with the grown capacitors, gave the same three figures.

| Corner | Code | Offset at 27 C | Slope to -40 C | Slope to 105 C | drift.uv_per_c |
|---|---|---|---|---|---|
| tt_3v3_27 | 35 | 0.206 mV | -0.22 uV/C | -3.44 uV/C | 3.44 |
| ss_2v7_m40 | 35 | -0.008 mV | -0.51 uV/C | -4.82 uV/C | 4.82 |
| ff_3v6_105 | 34 | -0.030 mV | 0.34 uV/C | -2.05 uV/C | 2.05 |

Schematic, mismatch seeds 1 to 4 (seeds 1 and 2 at tt_3v3_27), from a configuration outside the project that adds a row with samples on the same bench:

| Corner | Seed | Code | Slope to -40 C | Slope to 105 C | drift.uv_per_c |
|---|---|---|---|---|---|
| tt_3v3_27 | 1 | 34 | 0.09 uV/C | -3.12 uV/C | 3.12 |
| tt_3v3_27 | 2 | 42 | -1.84 uV/C | -5.74 uV/C | 5.74 |
| ss_2v7_m40 | 1 | 34 | -0.14 uV/C | -4.29 uV/C | 4.29 |
| ss_2v7_m40 | 2 | 42 | -2.00 uV/C | -6.88 uV/C | 6.88 |
| ss_2v7_m40 | 3 | 33 | 1.72 uV/C | -2.16 uV/C | 2.16 |
| ss_2v7_m40 | 4 | 38 | -0.33 uV/C | -4.57 uV/C | 4.57 |

Two of the six samples are above 5 uV/C, both with the search ending at code 42. In every sample the offset at 27 C with the code held differs from the offset that the calibration left by less than 0.05 uV, so the mismatch draw survives the temperature change and the hand-over of the trim lines.

## Cause

The slope above 27 C is always negative, and it grows with the code.

- At the reset code and on nominal devices the follower offset is -1.308 mV at 27 C, -1.318 mV at -40 C and -1.535 mV at 105 C (tt_3v3_27, three operating points of the reject bench's circuit). The systematic part alone drifts by -2.9 uV/C above 27 C.
- The search cancels that offset at 27 C with a DAC current. Each code above 32 adds roughly -0.2 uV/C above 27 C (code 35 gives -3.44 uV/C against -2.9 uV/C at code 32), so a part that needs ten codes lands near -5 uV/C before its own mismatch drift.

The calibration therefore fixes a voltage at 27 C while the systematic offset and the DAC step move with temperature in the same direction above 27 C.

## Fix

No fix was tried. Two directions follow from the figures:

- bring the systematic offset at the reset code (-1.2 mV to -1.5 mV at the three corners, reject bench) nearer zero, so that it and its drift are smaller;
- give the DAC unit current a temperature coefficient that follows the offset it cancels, which would need the trim step to stay within 0.45 mV to 0.55 mV at -40 C and 105 C (trim_step_sweep).

The row drift has no samples, so signoff judges it on nominal devices only.

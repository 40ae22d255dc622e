# Cost of the sign-off

We count the processor time of every ngspice run from the run's own log: each deck ends with `rusage netloadtime netpreptime netparsetime time`, and meas/cost.py adds those lines up for each run folder of a sign-off and prints them by bench and by row. `make test` prints that table after the sign-off, beside the user and system time of `signoff run signoff/gastrimamp.toml` from /usr/bin/time. The flow, logic and reset benches run OpenROAD, Verilator and Icarus rather than ngspice, so they count only in the /usr/bin/time figure. The figures below are processor seconds of runs that shared the 8 cores with seven others, and the same deck reads up to a third more on a loaded machine than alone.

## By bench group

| Group | Budget (CPU-min) | PGA landing, R5 | R6 | R7 | R8 |
|---|---|---|---|---|---|
| whole, every calibration | 85 | about 177 | 66.0 | 37.0 | 36.9 |
| pga_loop, pga_gain, pga_model | 35 | about 73 | 18.2 | 20.6 | 21.2 |
| model, drift, powerseq | 25 | about 43 | 42.6 | 21.8 | 24.9 |
| every other gating bench | 25 | about 26 | 34.7 | 27.4 | 21.0 |
| report-only benches | 0 | about 22 | 0 | 0 | 0 |
| spec check, ngspice runs | 170 | about 340 | 161.4 | 106.9 | 104.0 |
| planted faults, ngspice runs | 10 | not measured | 7.8 | 7.1 | 6.6 |
| `signoff run`, user plus system | | | 169.5 | 111.2 | 107.6 |
| `make test`, elapsed | 30 min | 51 min 35 s | 27 min 33 s | 16 min 58 s | 17 min 4 s |

R5's column is the share of each group in one full run of the PGA landing times its 340 CPU-minutes. R6 is `make test` in the working tree, R7 and R8 are `.ci/run` on clean clones (README, run table).

## By bench, run R8

| Bench | Runs | CPU-s | CPU-min | CPU-s a run |
|---|---|---|---|---|
| whole | 35 | 2211.8 | 36.86 | 63.2 |
| model | 3 | 856.4 | 14.27 | 285.5 |
| pga_loop | 21 | 580.3 | 9.67 | 27.6 |
| pga_gain | 12 | 456.1 | 7.60 | 38.0 |
| powerseq | 6 | 347.0 | 5.78 | 57.8 |
| decide | 3 | 332.3 | 5.54 | 110.8 |
| drift | 3 | 292.3 | 4.87 | 97.4 |
| pga_model | 3 | 236.8 | 3.95 | 78.9 |
| step | 9 | 208.1 | 3.47 | 23.1 |
| trimstep | 18 | 117.9 | 1.97 | 6.6 |
| loop_mim | 9 | 99.6 | 1.66 | 11.1 |
| loop | 9 | 98.9 | 1.65 | 11.0 |
| biasup | 3 | 97.0 | 1.62 | 32.3 |
| idle | 1 | 85.6 | 1.43 | 85.6 |
| slew | 3 | 80.8 | 1.35 | 26.9 |
| vddshift | 3 | 56.2 | 0.94 | 18.7 |
| noise | 3 | 30.4 | 0.51 | 10.1 |
| pga_invert | 3 | 25.3 | 0.42 | 8.4 |
| vcm | 3 | 24.4 | 0.41 | 8.1 |
| flow | 1 | no ngspice run | | |
| logic | 1 | no ngspice run | | |
| reset | 1 | no ngspice run | | |

## By row, run R8

A run that serves several rows counts in each of them.

| Row | Bench | Runs | CPU-min |
|---|---|---|---|
| bias_startup | biasup | 3 | 1.62 |
| cal_time | whole | 3 | 2.97 |
| decision | decide | 3 | 5.54 |
| done_error | whole | 3 | 2.97 |
| done_error_pga | whole | 6 | 7.98 |
| drift | drift | 3 | 4.87 |
| drift_hold | drift | 3 | 4.87 |
| flow_hold | flow | 1 | 0.00 |
| flow_route | flow | 1 | 0.00 |
| flow_setup | flow | 1 | 0.00 |
| gain_dc | loop | 3 | 0.56 |
| iq | idle | 1 | 1.43 |
| logic_bench | logic | 1 | 0.00 |
| logic_reset | reset | 1 | 0.00 |
| main_corners | whole | 3 | 2.97 |
| main_typical | whole | 4 | 3.91 |
| model_agreement | model | 3 | 14.27 |
| model_boundary | model | 3 | 14.27 |
| model_code | model | 3 | 14.27 |
| model_code_transistors | model | 3 | 14.27 |
| model_outside | model | 3 | 14.27 |
| model_sigma | model | 3 | 14.27 |
| noise_1k | noise | 3 | 0.51 |
| offset_cal | whole | 24 | 23.24 |
| offset_pretrim | whole | 24 | 23.24 |
| pga_bandwidth | pga_loop | 21 | 9.67 |
| pga_gain_3sigma | pga_model | 3 | 3.95 |
| pga_gain_error | pga_gain | 6 | 3.96 |
| pga_gain_mismatch | pga_gain | 6 | 3.64 |
| pga_inverting_error | pga_invert | 3 | 0.42 |
| pga_model_3sigma | pga_model | 3 | 3.95 |
| pga_model_agreement | pga_model | 3 | 3.95 |
| pga_offset | whole | 6 | 7.98 |
| pga_offset_settle | whole | 6 | 7.98 |
| pga_pm_100p | pga_loop | 21 | 9.67 |
| pga_pm_30p_180p | pga_loop | 21 | 9.67 |
| pga_pm_inner | pga_loop | 21 | 9.67 |
| pm_100p | loop | 3 | 0.56 |
| pm_100p_mim | loop_mim | 3 | 0.55 |
| pm_30p_180p | loop | 6 | 1.08 |
| pm_30p_180p_mim | loop_mim | 6 | 1.11 |
| pm_inner | loop | 9 | 1.65 |
| pm_inner_mim | loop_mim | 9 | 1.66 |
| powerseq_code | powerseq | 6 | 5.78 |
| powerseq_mode | powerseq | 6 | 5.78 |
| powerseq_out | powerseq | 6 | 5.78 |
| powerseq_pin | powerseq | 6 | 5.78 |
| powerseq_swin | powerseq | 6 | 5.78 |
| powerseq_switch | powerseq | 6 | 5.78 |
| reset_abort | reset | 1 | 0.00 |
| settle | step | 9 | 3.47 |
| slew | slew | 3 | 1.35 |
| stable_step | step | 9 | 3.47 |
| start_high | whole | 2 | 2.67 |
| trim_step | decide | 3 | 5.54 |
| trim_step_sweep | trimstep | 18 | 1.97 |
| ugb | loop | 3 | 0.56 |
| vcm_error | vcm | 3 | 0.41 |
| vdd_shift | vddshift | 3 | 0.94 |

## What was cut

Every gating row kept its corners, samples, loads, gains, PGA_REF ends and conditions.

- The calibration benches start EN 14.3 us after the supplies leave zero instead of 20.3 us, read OUT 1 us and 3 us after DONE as a buffer and 10 us and 16 us after it in PGA mode, and stop there (doc/notes/bench-whole-lead-in.md, doc/notes/bench-whole-reads.md). The maximum step is 40 ns and the matrix solver KLU.
- ngspice cuts trtol to 1 in any circuit with XSPICE parts. The decks that hold the trim logic in d_cosim set it back to 7, which halves a calibration's cost (doc/notes/bench-model-cost.md).
- Every operating point of the circuit fails plain Newton and converges through gmin stepping. The decks skip the failing pass (`noopiter`), and the loop benches read each operating point once (doc/notes/bench-pga-cost.md).
- The PGA gain bench reads 14 operating points instead of two transient staircases (doc/notes/bench-pga-gain-dc.md).
- The powerseq bench's time step collapsed at ff_3v6_105 with VCCD first (536 CPU-s against about 60). Gear integration cures it. The slew, decide and step benches lost idle lead-ins and holds (doc/notes/bench-short-cost.md).
- The benches that only report (powerup, range, reject, pga_noise and pga_settle) moved to `make report`.

# Cost of the sign-off

We count the processor time of every ngspice run from the run's own log: each deck ends with `rusage netloadtime netpreptime netparsetime time`, and meas/cost.py adds those lines up for each run folder of a sign-off and prints them by bench and by row. `make test` prints that table after the sign-off, beside the user and system time of `signoff run signoff/gastrimamp.toml` from /usr/bin/time. The flow, logic and reset benches run OpenROAD, Verilator and Icarus rather than ngspice, so they count only in the /usr/bin/time figure. The figures below are processor seconds of runs that shared the 8 cores with seven others, and the same deck reads up to a third more on a loaded machine than alone.

## By bench group

| Group | Budget (CPU-min) | PGA landing, R5 | R6 | R7 | R8 | R9 |
|---|---|---|---|---|---|---|
| whole, every calibration | 85 | about 177 | 66.0 | 37.0 | 36.9 | 30.1 |
| pga_loop, pga_gain, pga_model | 35 | about 73 | 18.2 | 20.6 | 21.2 | 17.2 |
| model, drift, powerseq | 25 | about 43 | 42.6 | 21.8 | 24.9 | 17.4 |
| every other gating bench | 25 | about 26 | 34.7 | 27.4 | 21.0 | 20.4 |
| report-only benches | 0 | about 22 | 0 | 0 | 0 | 0 |
| spec check, ngspice runs | 170 | about 340 | 161.4 | 106.9 | 104.0 | 85.1 |
| planted faults, ngspice runs | 10 | not measured | 7.8 | 7.1 | 6.6 | 5.1 |
| `signoff run`, user plus system | | | 169.5 | 111.2 | 107.6 | 87.5 |
| `make test`, elapsed | 30 min | 51 min 35 s | 27 min 33 s | 16 min 58 s | 17 min 4 s | 14 min 3 s |

R5's column is the share of each group in one full run of the PGA landing times its 340 CPU-minutes. R6 is `make test` in the working tree, R7, R8 and R9 are `.ci/run` on clean clones (README, run table). R9 adds the bgstart bench and the forty mismatch runs of trimstep (doc/notes/bias-bandgap-false-state.md), 4.1 CPU-minutes to every other gating bench, and its decks read a fifth to a third less CPU time than the same decks in R8. The cause of that was not looked into, so the groups are also judged at R8's rates. At those rates R9's other gating group would be about 26 CPU-minutes, one over its budget, while the spec check as a whole would be about 110 against 170.

## By bench, run R9

| Bench | Runs | CPU-s | CPU-min | CPU-s a run |
|---|---|---|---|---|
| whole | 35 | 1805.4 | 30.09 | 51.6 |
| model | 3 | 586.3 | 9.77 | 195.4 |
| pga_loop | 21 | 466.6 | 7.78 | 22.2 |
| pga_gain | 12 | 353.7 | 5.90 | 29.5 |
| trimstep | 58 | 301.0 | 5.02 | 5.2 |
| drift | 3 | 233.2 | 3.89 | 77.7 |
| powerseq | 6 | 225.8 | 3.76 | 37.6 |
| decide | 3 | 223.8 | 3.73 | 74.6 |
| pga_model | 3 | 209.3 | 3.49 | 69.8 |
| step | 9 | 155.6 | 2.59 | 17.3 |
| loop_mim | 9 | 94.2 | 1.57 | 10.5 |
| loop | 9 | 93.7 | 1.56 | 10.4 |
| biasup | 3 | 79.3 | 1.32 | 26.4 |
| idle | 1 | 71.0 | 1.18 | 71.0 |
| slew | 3 | 66.3 | 1.11 | 22.1 |
| vddshift | 3 | 38.1 | 0.63 | 12.7 |
| bgstart | 4 | 34.3 | 0.57 | 8.6 |
| noise | 3 | 26.4 | 0.44 | 8.8 |
| pga_invert | 3 | 23.8 | 0.40 | 7.9 |
| vcm | 3 | 18.7 | 0.31 | 6.2 |
| flow | 1 | no ngspice run | | |
| logic | 1 | no ngspice run | | |
| reset | 1 | no ngspice run | | |

## By row, run R9

A run that serves several rows counts in each of them.

| Row | Bench | Runs | CPU-min |
|---|---|---|---|
| bg_start_branch | bgstart | 4 | 0.57 |
| bg_start_state | bgstart | 4 | 0.57 |
| bg_start_step | bgstart | 4 | 0.57 |
| bias_startup | biasup | 3 | 1.32 |
| cal_time | whole | 3 | 2.64 |
| decision | decide | 3 | 3.73 |
| done_error | whole | 3 | 2.64 |
| done_error_pga | whole | 6 | 6.40 |
| drift | drift | 3 | 3.89 |
| drift_hold | drift | 3 | 3.89 |
| flow_hold | flow | 1 | 0.00 |
| flow_route | flow | 1 | 0.00 |
| flow_setup | flow | 1 | 0.00 |
| gain_dc | loop | 3 | 0.52 |
| iq | idle | 1 | 1.18 |
| logic_bench | logic | 1 | 0.00 |
| logic_reset | reset | 1 | 0.00 |
| main_corners | whole | 3 | 2.64 |
| main_typical | whole | 4 | 3.58 |
| model_agreement | model | 3 | 9.77 |
| model_boundary | model | 3 | 9.77 |
| model_code | model | 3 | 9.77 |
| model_code_transistors | model | 3 | 9.77 |
| model_outside | model | 3 | 9.77 |
| model_sigma | model | 3 | 9.77 |
| noise_1k | noise | 3 | 0.44 |
| offset_cal | whole | 24 | 19.28 |
| offset_pretrim | whole | 24 | 19.28 |
| pga_bandwidth | pga_loop | 21 | 7.78 |
| pga_gain_3sigma | pga_model | 3 | 3.49 |
| pga_gain_error | pga_gain | 6 | 2.91 |
| pga_gain_mismatch | pga_gain | 6 | 2.98 |
| pga_inverting_error | pga_invert | 3 | 0.40 |
| pga_model_3sigma | pga_model | 3 | 3.49 |
| pga_model_agreement | pga_model | 3 | 3.49 |
| pga_offset | whole | 6 | 6.40 |
| pga_offset_settle | whole | 6 | 6.40 |
| pga_pm_100p | pga_loop | 21 | 7.78 |
| pga_pm_30p_180p | pga_loop | 21 | 7.78 |
| pga_pm_inner | pga_loop | 21 | 7.78 |
| pm_100p | loop | 3 | 0.52 |
| pm_100p_mim | loop_mim | 3 | 0.51 |
| pm_30p_180p | loop | 6 | 1.04 |
| pm_30p_180p_mim | loop_mim | 6 | 1.06 |
| pm_inner | loop | 9 | 1.56 |
| pm_inner_mim | loop_mim | 9 | 1.57 |
| powerseq_code | powerseq | 6 | 3.76 |
| powerseq_mode | powerseq | 6 | 3.76 |
| powerseq_out | powerseq | 6 | 3.76 |
| powerseq_pin | powerseq | 6 | 3.76 |
| powerseq_swin | powerseq | 6 | 3.76 |
| powerseq_switch | powerseq | 6 | 3.76 |
| reset_abort | reset | 1 | 0.00 |
| settle | step | 9 | 2.59 |
| slew | slew | 3 | 1.11 |
| stable_step | step | 9 | 2.59 |
| start_high | whole | 2 | 1.77 |
| trim_step | decide | 3 | 3.73 |
| trim_step_mismatch | trimstep | 40 | 3.50 |
| trim_step_sweep | trimstep | 18 | 1.51 |
| ugb | loop | 3 | 0.52 |
| vcm_error | vcm | 3 | 0.31 |
| vdd_shift | vddshift | 3 | 0.63 |

## What was cut

Every gating row kept its corners, samples, loads, gains, PGA_REF ends and conditions.

- The calibration benches start EN 14.3 us after the supplies leave zero instead of 20.3 us, read OUT 1 us and 3 us after DONE as a buffer and 10 us and 16 us after it in PGA mode, and stop there (doc/notes/bench-whole-lead-in.md, doc/notes/bench-whole-reads.md). The maximum step is 40 ns and the matrix solver KLU.
- ngspice cuts trtol to 1 in any circuit with XSPICE parts. The decks that hold the trim logic in d_cosim set it back to 7, which halves a calibration's cost (doc/notes/bench-model-cost.md).
- Every operating point of the circuit fails plain Newton and converges through gmin stepping. The decks skip the failing pass (`noopiter`), and the loop benches read each operating point once (doc/notes/bench-pga-cost.md).
- The PGA gain bench reads 14 operating points instead of two transient staircases (doc/notes/bench-pga-gain-dc.md).
- The powerseq bench's time step collapsed at ff_3v6_105 with VCCD first (536 CPU-s against about 60). Gear integration cures it. The slew, decide and step benches lost idle lead-ins and holds (doc/notes/bench-short-cost.md).
- The benches that only report (powerup, range, reject, pga_noise and pga_settle) moved to `make report`.

# Cost of the model and drift benches

The model bench runs four decks at each corner (threshold, dac and parts from benches/model, and the whole-circuit calibration of benches/whole.sp), and the drift bench one calibration at 27 C followed by three operating points. Both kept their corners, conditions, figures and rows. Three things made them slow.

- ngspice cuts trtol from 7 to 1 whenever a circuit holds XSPICE parts, and prints "Reducing trtol to 1 for xspice 'A' devices". The whole circuit and the drift deck hold the trim logic in d_cosim, so their transients took about twice the steps that the analog parts need. `set xtrtol=7` in the control section gives trtol back. benches/whole.sp, whose copy the model bench runs, and benches/drift.sp set it with `noopiter`.
- Newton from the junction defaults fails at every operating point of the amplifier after 100 iterations, and gmin stepping then converges (doc/notes/bench-pga-cost.md). `.option noopiter` goes straight to gmin stepping. The dac deck has ten operating points, the threshold deck twelve (ten of them at the start of a transient) and the parts deck six.
- The threshold deck held each trial 1 us in the reset phase before dec rose. The transient starts from the reset phase's own operating point, so that time repeated the same state. dec now rises at 0.2 us and cmp is read 1.99 us later, as before, and each run is 2.2 us instead of 3 us.

The threshold and dac decks also use KLU. The parts deck can't, because KLU breaks .noise.

## What was kept

The threshold deck keeps its 5 ns step. With 20 ns it cost 40 % less, but at ss_2v7_m40 one trial of the bisection, 3 uV from the threshold, decided the other way, and threshold_mv moved by one bisection step (-0.0140625 mV to -0.0109375 mV, boundary_steps 0.437 to 0.431). With 5 ns and the shorter reset phase the threshold is the old one. The noise sweep of the parts deck keeps its ten points a decade, since the fit integrates it over the decision and calibration bands.

## Figures

Every figure that the model bench prints (the 18 of model/bench.py) is the same to all of its printed digits as in the full sign-off run before the change, with the extracted core and ladder, at tt_3v3_27 (run build/work_model/final_model_tt_3v3_27) and at ff_3v6_105 with the 20 ns threshold step (run build/work_model/after_model_ff_3v6_105). At ss_2v7_m40 the 5 ns threshold deck alone was checked that way (threshold_mv -0.0140625 mV as before). In the clean-clone run R7 of the README, with every deck as it stands, all 18 figures equal those of run R6 (the full run before the change) at all three corners. The drift bench prints the same trim code, offsets and slopes to all printed digits at the three corners (runs build/work_model/after_drift_*). Only done_us moved, by less than 1 ns (46.0039 us to 46.0047 us at tt_3v3_27). The whole-circuit calibration in the model bench read cal_time_us 31.7038 us against 31.703 us, and the same offset, pre-trim offset, code and DONE error.

## CPU time

Processor seconds from the decks' own rusage lines. After at tt_3v3_27 is run build/work_model/final_model_tt_3v3_27. At the other corners the whole, dac and parts decks are from runs build/work_model/after_model_*, which had the same decks and a 20 ns threshold step, and the threshold deck at ss_2v7_m40 from a plain ngspice run of its 5 ns copy. Before is the full sign-off run of the tree without the change, with the machine fully loaded. After is `signoff sim` of one bench at one corner, -j 2, on a machine shared with three other workers.

| Deck | tt_3v3_27 before | after | ss_2v7_m40 before | after | ff_3v6_105 before | after |
|---|---|---|---|---|---|---|
| threshold | 199 | 83 | 199 | 77 | 182 | 108 (run R7) |
| whole (in model) | 152 | 59 | 159 | 54 | 167 | 52 |
| dac | 30 | 15 | 92 | 19 | 53 | 15 |
| parts | 22 | 19 | 35 | 21 | 14 | 13 |
| drift | 119 | 56 | 109 | 53 | 130 | 52 |

Load alone moves these figures. The old dac deck took 26 s in a plain run next to one other simulation, against 30 s in the loaded sign-off run, and the whole-circuit deck took 152 s inside the model bench against 115 s in the whole bench of the same run, with the same deck, the same 5840 time points and the same figures. The model bench runs its block decks and the whole circuit side by side while signoff counts it as one core, which adds to that load.

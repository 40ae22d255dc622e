# gastrimamp

gastrimamp is the general-purpose operational amplifier of a microcontroller's analog peripheral set, on SKY130. It buffers a pin loaded with 100 pF || 25 kOhm (stable from 30 pF to 180 pF), runs from VDDA 2.7 V to 3.6 V at -40 C to 105 C, and trims its own input offset at every power-up to within ±0.6 mV. The amplifier is a three-stage design with active-feedback frequency compensation (AFFC) in g5v0d10v5 devices. A successive-approximation trim search in SystemVerilog, on the 1.8 V core supply (VCCD), sets a 6-bit current trim DAC in the input stage.

## Block diagram

```
 INP --SW_IN-- inp_i --+
 INN --SW_IN-- inn_i --+--[input stage, gm1, trim DAC]--V1--+--[HGB: gm2 (+) V2, gm3 (-), Cm]--+-- OUT
                       |        ^ t[5:0], half              +--[FFS: Mf (-)]-------------------+
 vcm_cal --SW_SH-- inp_i, inn_i                          V1 <-- Ma (common gate) <-- Va --SW_C-- Ca -- OUT
 OUT --SW_F-- inn_i                                              (HSB: FFS and FBS, C1 on V1)
 IBIAS --[bias and replica]--> every bias line, ical
 OUT --Cc--[auto-zeroed sense inverters]--[down shifter]--> cmp_lv --+
                                                                     |   VCCD domain
 t, half, dec <--[up shifters, VDDA-side defaults]<-- trim_lv, cal_lv, dec_lv, half_lv <--[trim_sar]<-- CLK, EN
                                                                                             +--> DONE, TRIM[5:0]
```

In normal mode SW_IN and SW_C are closed and the amplifier is a plain AFFC op-amp. When EN rises, the trim logic runs 30 cycles of the 1 MHz clock: two to synchronise EN, three of follower reset, four for each of the six bits (two of reset as a follower of vcm_cal with SW_C closed, two of decision as an open-loop comparator with SW_C open), and one to restore normal mode. A half-step DAC unit, on during trials only, makes the search round to the nearest code.

## Results

Every analog figure below comes from the schematic (transistor-level SPICE with junction areas and estimated wire loads, as no block is drawn yet). The logic rows come from the RTL, in Verilator (logic_bench) and Icarus (logic_reset). All of them were made by run R1, described under the table. Each cell is the worst value at that corner over the loads, supply orders and mismatch samples that the row takes, with the number of values in parentheses where there is more than one. "not run" marks a corner that the row does not take, and "no bench yet" a row whose bench is a later part. The rows from trim_step down are the project's own rows for the design review (doc/design_review.rst).

| Row | Figure | Limit | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| main_typical | whole.offset_mv | -0.6 to 0.6 mV | -0.239 (4) | not run | not run | schematic | R1 | met |
| main_corners | whole.offset_mv | -0.6 to 0.6 mV | -0.0124 | -0.174 | -0.156 | schematic | R1 | met |
| offset_cal | whole.offset_mv | -0.6 to 0.6 mV | -0.239 (8) | -0.279 (8) | -0.257 (8) | schematic | R1 | met |
| offset_pretrim | whole.pretrim_mv | reported mV (stretch) | -7.4 to 3.99 (8) | -7.71 to 3.92 (8) | -6.94 to 4.38 (8) | schematic | R1 | reported |
| cal_time | whole.cal_time_us | <= 40 us | 29.7 | 29.7 | 29.7 | schematic | R1 | met |
| decision | decide.wrong | <= 0 | 0 | 0 | 0 | schematic | R1 | met |
| gain_dc | loop.gain_db | >= 90 dB | 102 | 103 | 97.6 | schematic | R1 | met |
| ugb | loop.ugb_mhz | >= 1.5 MHz | 3.16 | 3.1 | 3.23 | schematic | R1 | met |
| pm_100p | loop.pm_deg | >= 50 deg | 78.2 | 81.2 | 73.5 | schematic | R1 | met |
| pm_30p_180p | loop.pm_deg | >= 40 deg | 60.2 (2) | 67.2 (2) | 50.4 (2) | schematic | R1 | met |
| pm_inner | loop.pm_inner_deg | >= 40 deg | 57.4 (3) | 54.6 (3) | 55.9 (3) | schematic | R1 | met |
| stable_step | step.ring_pct | <= 1 % | 0 (3) | 0 (3) | 0 (3) | schematic | R1 | met |
| slew | slew.sr_vus | >= 0.8 V/us | 1.26 | 1.04 | 1.48 | schematic | R1 | met |
| iq | idle.iq_ua | <= 500 uA | 256 | not run | not run | schematic | R1 | met |
| drift | drift.uv_per_c | <= 5 uV/C (stretch) | no figure | no figure | no figure | - | - | no bench yet |
| noise_1k | noise.en_nv | <= 60 nV/rtHz (stretch) | 280 | 255 | 318 | schematic | R1 | missed |
| model_agreement | model.error_mv | -0.15 to 0.15 mV | no figure | no figure | no figure | - | - | no bench yet |
| logic_bench | logic.failures | <= 0 | 0 | not run | not run | RTL | R1 | met |
| logic_reset | reset.unknown_outputs | <= 0 | 0 | not run | not run | RTL | R1 | met |
| flow_setup | flow.setup_slack_ns | >= 0 ns | no figure | not run | not run | - | - | no bench yet |
| flow_hold | flow.hold_slack_ns | >= 0 ns | no figure | not run | not run | - | - | no bench yet |
| flow_route | flow.route_violations | <= 0 | no figure | not run | not run | - | - | no bench yet |
| trim_step | decide.step_mv | 0.45 to 0.55 mV | 0.488 | 0.493 | 0.484 | schematic | R1 | met |
| start_high | whole.offset_mv | -0.6 to 0.6 mV | -0.0124 | -0.174 | not run | schematic | R1 | met |
| powerseq_pin | powerseq.inp_dist_mv | <= 1 mV | 2.0e-04 (2) | 1.0e-04 (2) | 0.0017 (2) | schematic | R1 | met |
| powerseq_out | powerseq.out_err_mv | <= 20 mV | 0.5 (2) | 0.665 (2) | 0.156 (2) | schematic | R1 | met |
| powerseq_mode | powerseq.mode_max_v | <= 0.3 V | 8.6e-08 (2) | 3.5e-07 (2) | 3.3e-07 (2) | schematic | R1 | met |
| powerseq_code | powerseq.t5_drop_v | <= 0.3 V | 4.0e-06 (2) | 2.3e-05 (2) | 1.7e-05 (2) | schematic | R1 | met |
| powerseq_switch | powerseq.switch_max_v | <= 0.3 V | 1.1e-07 (2) | 1.9e-07 (2) | 2.4e-06 (2) | schematic | R1 | met |
| powerseq_swin | powerseq.swin_drop_v | <= 0.3 V | 0 (2) | 0 (2) | 1.0e-06 (2) | schematic | R1 | met |

| Run | What |
|---|---|
| R1 | `.ci/run` on a clean clone of commit b509f3f, 2026-12-24, which ran `make test` and in it `signoff run signoff/gastrimamp.toml` (ngspice 45, sky130A combined models, the corners of signoff/gastrimamp.limits.toml, mismatch seeds 1 to 8). Verdict SIGNOFF OPEN, with every failing item on signoff/pending. The sign-off took 685 s of the 11 min 26 s of the test command |

The rows that are not met or not built yet stand in signoff/pending with their reasons: the stretch rows drift (no bench yet) and noise_1k (255 nV/rtHz to 318 nV/rtHz against 60, flicker noise of the first-stage load and the replica path), the rows of the Python model and the OpenROAD flow, and the drawn core, the datasheet, the planted faults and the crossing runs.

The plots below were drawn by doc/plots.py from R1's bench folders (whole and loop at tt_3v3_27), on the schematic.

![Power-up and calibration at tt_3v3_27](doc/img/calibration_tt.png)

![Outer and inner loop gains at tt_3v3_27](doc/img/loop_tt.png)

OUT moves by up to a few volts during the first trials of a calibration, because each decision runs the amplifier open loop, and it is back at the input level once DONE rises.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: gastrimamp_bias (bias, bandgap current, trim unit current, FBS replica), gastrimamp_input (with the DAC unit; its 63 unit lines typed out by dac_units.py), gastrimamp_hgb, gastrimamp_hsb, gastrimamp_cal, the core cell gastrimamp_core (input stage, HGB and HSB) and the top level gastrimamp.spice with the estimated wire loads between the blocks |
| layout/ | gastrimamp_core.tcl, the Magic script that draws the core, and plot.py, which draws doc/img/layout_core.png from its GDS |
| rtl/ | trim_sar.sv, the d_cosim wrapper trim_sar_cosim.sv and the make rule that builds it with `ngspice vlnggen` |
| benches/ | plain ngspice decks, one a bench of signoff/gastrimamp.toml, core_gain.sp of signoff/gastrimamp_core.toml, and crossings.toml, the configuration of the crossing corners |
| meas/ | the phase-margin (Tian probe) and slew-rate measurements, run as the benches' post scripts |
| tests/ | pytest cases of the measurements, the trim logic's self-checking tests (tests/logic), the cases they read (tests/cases) and the planted faults (tests/faults) |
| signoff/ | gastrimamp.limits.toml (the locked rows, copied unchanged), gastrimamp.toml (cells, benches, project rows, faults), gastrimamp_core.toml (the drawn core alone) and pending |
| doc/ | design_review.rst (the reviews of the plan and of the first landing), crossings.md (the crossing corners and their results) and notes/ (design notes and one note for each design failure with its cause and fix) |

## Running

The tools that the project needs are on the machine and are not installed from here: signoff (the project's sign-off command), ngspice 45 with XSPICE d_cosim and its vlnggen script, Verilator 5, Icarus Verilog 13, Magic, Netgen, KLayout and the sky130A PDK under PDK_ROOT. .ci/run installs the rest (make, g++, patch, numpy, pytest) and runs the test command.

| Command | What it does |
|---|---|
| `make test` | the test command: pytest, the trim logic's tests, then `signoff run signoff/gastrimamp_core.toml` and `signoff run signoff/gastrimamp.toml` |
| `make layout` | draws the core with Magic into build/layout/gastrimamp_core.gds |
| `make pex` | draws the core, signs it off alone (DRC in Magic and KLayout, LVS, extraction, core_gain), then runs the loop, step and slew benches on the extracted core at every corner |
| `make typ` | builds the trim logic's d_cosim library and the layout, then runs the whole amplifier, calibration included, at tt_3v3_27 |
| `make corner C=ss_2v7_m40` | every bench at one corner |
| `make mc C=ff_3v6_105 SEEDS=8` | the whole-circuit bench at one corner with SEEDS mismatch samples |
| `make crossings` | the blocks' shortest benches at the five crossing corners, on the schematic (doc/crossings.md); not part of `make test` |
| `make model`, `make datasheet` | not built yet, and say so |

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row, cell and fault of the specification that is not met or not built yet, with its reason.

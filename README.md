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

Every analog figure below comes from the whole amplifier with the core (input stage, HGB, HSB and the three capacitors) taken from its drawn layout, extracted with capacitance only, and the bias and calibration blocks from their schematics with junction areas and estimated wire loads. The logic rows come from the RTL, in Verilator (logic_bench) and Icarus (logic_reset, reset_abort). All of them were made by run R2, described under the table. Each cell is the worst value at that corner over the loads, supply orders, temperatures, supplies and mismatch samples that the row takes, with the number of values in parentheses where there is more than one. "not run" marks a corner that the row does not take, and "no bench yet" a row whose bench is a later part. The rows from trim_step down are the project's own rows for the design reviews (doc/design_review.rst).

| Row | Figure | Limit | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| main_typical | whole.offset_mv | -0.6 to 0.6 mV | 0.12 (4) | not run | not run | extracted core | R2 | met |
| main_corners | whole.offset_mv | -0.6 to 0.6 mV | 0.205 | 0.0257 | -0.19 | extracted core | R2 | met |
| offset_cal | whole.offset_mv | -0.6 to 0.6 mV | -0.321 (8) | -0.265 (8) | 0.241 (8) | extracted core | R2 | met |
| offset_pretrim | whole.pretrim_mv | reported mV (stretch) | -0.41 to 1.76 (8) | -0.716 to 1.47 (8) | -0.259 to 2.01 (8) | extracted core | R2 | reported |
| cal_time | whole.cal_time_us | <= 40 us | 29.7 | 29.7 | 29.7 | extracted core | R2 | met |
| decision | decide.wrong | <= 0 | 0 | 0 | 0 | extracted core | R2 | met |
| gain_dc | loop.gain_db | >= 90 dB | 104 | 103 | 101 | extracted core | R2 | met |
| ugb | loop.ugb_mhz | >= 1.5 MHz | 2.36 | 2.28 | 2.43 | extracted core | R2 | met |
| pm_100p | loop.pm_deg | >= 50 deg | 71 | 76 | 65.6 | extracted core | R2 | met |
| pm_30p_180p | loop.pm_deg | >= 40 deg | 58 (2) | 67.6 (2) | 45.4 (2) | extracted core | R2 | met |
| pm_inner | loop.pm_inner_deg | >= 40 deg | 48.9 (3) | 47.6 (3) | 48.9 (3) | extracted core | R2 | met |
| stable_step | step.ring_pct | <= 1 % | 0 (3) | 0 (3) | 0 (3) | extracted core | R2 | met |
| slew | slew.sr_vus | >= 0.8 V/us | 1.17 | 0.973 | 1.36 | extracted core | R2 | met |
| iq | idle.iq_ua | <= 500 uA | 271 | not run | not run | extracted core | R2 | met |
| drift | drift.uv_per_c | <= 5 uV/C (stretch) | not run | not run | not run | - | - | no bench yet |
| noise_1k | noise.en_nv | <= 60 nV/rtHz (stretch) | 61.4 | 52.2 | 74.4 | extracted core | R2 | missed |
| model_agreement | model.error_mv | -0.15 to 0.15 mV | not run | not run | not run | - | - | no bench yet |
| logic_bench | logic.failures | <= 0 | 0 | not run | not run | RTL | R2 | met |
| logic_reset | reset.unknown_outputs | <= 0 | 0 | not run | not run | RTL | R2 | met |
| flow_setup | flow.setup_slack_ns | >= 0 ns | not run | not run | not run | - | - | no bench yet |
| flow_hold | flow.hold_slack_ns | >= 0 ns | not run | not run | not run | - | - | no bench yet |
| flow_route | flow.route_violations | <= 0 | not run | not run | not run | - | - | no bench yet |
| trim_step | decide.step_mv | 0.45 to 0.55 mV | 0.505 | 0.513 | 0.491 | extracted core | R2 | met |
| start_high | whole.offset_mv | -0.6 to 0.6 mV | 0.205 | 0.0257 | not run | extracted core | R2 | met |
| powerseq_pin | powerseq.inp_dist_mv | <= 1 mV | 5.0e-04 (2) | 5.0e-04 (2) | 1.8e-03 (2) | extracted core | R2 | met |
| powerseq_out | powerseq.out_err_mv | <= 20 mV | 1.31 (2) | 1.52 (2) | 1.17 (2) | extracted core | R2 | met |
| powerseq_mode | powerseq.mode_max_v | <= 0.3 V | 8.9e-08 (2) | 3.8e-07 (2) | 3.3e-07 (2) | extracted core | R2 | met |
| powerseq_code | powerseq.t5_drop_v | <= 0.3 V | 4.0e-06 (2) | 2.3e-05 (2) | 1.7e-05 (2) | extracted core | R2 | met |
| powerseq_switch | powerseq.switch_max_v | <= 0.3 V | 4.5e-08 (2) | 2.1e-07 (2) | 5.3e-07 (2) | extracted core | R2 | met |
| powerseq_swin | powerseq.swin_drop_v | <= 0.3 V | 0 (2) | 0 (2) | 1.0e-06 (2) | extracted core | R2 | met |
| reset_abort | reset.abort_wrong_outputs | <= 0 | 0 | not run | not run | RTL | R2 | met |
| trim_step_sweep | trimstep.step_mv | 0.45 to 0.55 mV | 0.513 (6) | 0.513 (6) | 0.513 (6) | extracted core | R2 | met |
| vdd_shift | vddshift.shift_mv | <= 0.2 mV | 0.0487 | 0.0498 | 0.0514 | extracted core | R2 | met |
| vcm_error | vcm.vcm_err_mv | -0.05 to 0.05 mV | 5.7e-03 | 7.8e-03 | -0.021 | extracted core | R2 | met |
| bias_startup | biasup.up_err_pct | -1 to 1 % | 7.4e-06 | -7.4e-06 | 1.2e-05 | extracted core | R2 | met |

| Run | What |
|---|---|
| R2 | `.ci/run` on a clean clone of commit e7070bc, 2026-12-25, which ran `make test` and in it `signoff run signoff/gastrimamp_core.toml` and `signoff run signoff/gastrimamp.toml` (ngspice 45, sky130A combined models, Magic, Netgen and KLayout for the core, the corners of signoff/gastrimamp.limits.toml, mismatch seeds 1 to 8). Verdicts SIGNOFF PASS (core) and SIGNOFF OPEN (whole), with every failing item on signoff/pending. The sign-off of the whole amplifier took 1417 s of the 23 min 38 s of the test command. The same command on a clean clone of commit 90ca488, whose changes since are a testbench tidy-up and one comment, gave every cell of this table unchanged |

signoff prints these rows as "on the schematic", because the bias and calibration blocks are schematics, and its values list names the netlist as schematic. Each bench folder's cells.spice of R2 holds the extracted core, which is what was simulated.

The rows that are not met or not built yet stand in signoff/pending with their reasons: the stretch rows drift (no bench yet) and noise_1k (52.2 nV/rtHz to 74.4 nV/rtHz against 60 after three recorded attempts, doc/notes/amp-noise-attempts.md), the rows of the Python model and the OpenROAD flow, the model, the flow, the datasheet, two planted faults, and an open question on the extraction of the MIM capacitors.

The plots below were drawn by doc/plots.py from R2's bench folders (whole and loop at tt_3v3_27), with the extracted core.

![Power-up and calibration at tt_3v3_27](doc/img/calibration_tt.png)

![Outer and inner loop gains at tt_3v3_27](doc/img/loop_tt.png)

OUT moves by up to a few volts during the first trials of a calibration, because each decision runs the amplifier open loop, and it is back at the input level once DONE rises.

### Drawn core

The core is drawn by layout/gastrimamp_core.tcl (doc/notes/layout-core.md) and signed off alone by signoff/gastrimamp_core.toml. In R2 that run gave SIGNOFF PASS: no DRC violation in Magic or in the kit's KLayout deck (antenna and density rules not run), LVS clean, 93,580 um2, the planted pair fault caught by LVS, and the core's open-loop DC gain into 100 pF || 25 kOhm (core_gain_dc, at least 90 dB) at 104.2 dB (tt_3v3_27), 103.3 dB (ss_2v7_m40) and 100.9 dB (ff_3v6_105), extracted. The picture is drawn by layout/plot.py from the GDS.

![Drawn core](doc/img/layout_core.png)

The crossing corners (doc/crossings.md) were run on the schematic outside CI with `make crossings`. Every row is met there but noise_1k.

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

# gastrimamp

gastrimamp is the general-purpose operational amplifier of a microcontroller's analog peripheral set, on SKY130. It buffers a pin loaded with 100 pF || 25 kOhm (stable from 30 pF to 180 pF), runs from VDDA 2.7 V to 3.6 V at -40 C to 105 C, and trims its own input offset at every power-up to within ±0.6 mV. The amplifier is a three-stage design with active-feedback frequency compensation (AFFC) in g5v0d10v5 devices. A successive-approximation trim search in SystemVerilog, on the 1.8 V core supply (VCCD), sets a 6-bit current trim DAC in the input stage. A gain code from 1 to 7 turns it into a programmable-gain amplifier (PGA) with gains 1 to 64, from a ladder of res_high_po units between OUT and a reference pin PGA_REF.

## Block diagram

```
 INP --SW_IN-- inp_i --+
 INN --SW_IN-- inn_i --+--[input stage, gm1, trim DAC]--V1--+--[HGB: gm2 (+) V2, gm3 (-), Cm]--+-- OUT
  (open in PGA mode)   |        ^ t[5:0], half              +--[FFS: Mf (-)]-------------------+
 vcm_cal or PGA_REF --SW_SH-- inp_i, inn_i               V1 <-- Ma (common gate) <-- Va --SW_C-- Ca -- OUT
 OUT --SW_F-- inn_i                                              (HSB: FFS and FBS, C1 on V1)
 OUT --SW_TOP--[ladder, 64 res_high_po units]-- PGA_REF      one tap --SW_TAP(G)--> inn_i
 IBIAS --[bias and replica]--> every bias line, ical
 OUT --Cc--[auto-zeroed sense inverters]--[down shifter]--> cmp_lv --+
                                                                     |   VCCD domain
 t, half, dec, gain <--[up shifters, VDDA-side defaults]<-- trim_lv, cal_lv, dec_lv, half_lv, gain_lv <--[trim_sar]<-- CLK, EN, GAIN
                                                                                                              +--> DONE, TRIM[5:0]
```

In normal mode SW_IN and SW_C are closed and the amplifier is a plain AFFC op-amp. When EN rises, the trim logic takes two cycles of the 1 MHz clock to synchronise EN, three of follower reset, four for each of the six bits (two of reset as a follower of the calibration level with SW_C closed, two of decision as an open-loop comparator with SW_C open) and two of follower at the final code, and then restores normal mode. DONE rises one cycle after the restore as a buffer (edge 32 after EN) and eight cycles after it in PGA mode (edge 39), once OUT has settled for an input at the calibration level. A half-step DAC unit, on during trials only, makes the search round to the nearest code.

In PGA mode (GAIN[2:0] from 1 to 7) SW_TOP closes the ladder from OUT to PGA_REF, one tap switch joins the tap for G = 2^(GAIN - 1) to inn_i, and SW_IN on INN stays open, so OUT = PGA_REF + G (INP - PGA_REF). With the signal on PGA_REF and the reference on INP the same ladder gives -(G - 1). The tap switches follow SW_IN's break-before-make timing, so a calibration runs with the ladder off inn_i, and in PGA mode SW_SH samples PGA_REF instead of vcm_cal, so the trim is found at the PGA's own common mode. Outside a calibration the gain code passes through the trim logic combinationally and needs no clock, and from the calibration start to DONE the logic holds the code that it had as the calibration started.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| VDDA | | supply | 2.7 V to 3.6 V |
| VCCD | | supply | 1.8 V core supply of the logic and the shifters' low side |
| VSS | | ground | one ground and substrate tie for both domains |
| INP, INN | VDDA | in | inputs, common mode 0.35 V to VDDA - 1.5 V; INN is unused in PGA mode |
| OUT | VDDA | out | 30 pF to 180 pF, 25 kOhm or more |
| IBIAS | VDDA | in | 10 uA into the IP |
| PGA_REF | VDDA | in | bottom of the gain ladder, 0.35 V to VDDA - 1.5 V from a low-impedance source in PGA mode |
| CLK | VCCD | in | 1 MHz |
| EN | VCCD | in | low holds the logic in reset and the amplifier in normal mode at the reset code; the rising edge starts a calibration. EN is the logic's only reset. Hold it low until VCCD and VDDA are up, and never tie it to VCCD. |
| GAIN[2:0] | VCCD | in | 0 for the op-amp, 1 to 7 for the PGA gains 1, 2, 4, 8, 16, 32 and 64; set before EN rises, and held by the logic from the calibration start to DONE |
| DONE | VCCD | out | high once a calibration has ended and OUT has settled within 0.1 mV, referred to the input, for an input at the calibration level (0.5 V as a buffer, PGA_REF in PGA mode) |
| TRIM[5:0] | VCCD | out | trim code, for test and for the model comparison |

The analog subcircuit gastrimamp (spice/gastrimamp.spice) takes the logic's lines as trim_lv0 to trim_lv5, cal_lv, dec_lv, half_lv, cmp_lv and gain_lv0 to gain_lv2 through kit buffers, as doc/datasheet.md lists.

## Results

The datasheet (doc/datasheet.md, written by `make datasheet`) gives the pins, the operating conditions, every row with its minimum, typical and maximum, the PGA's gain table, the figures that the specification does not bind, and the plots. The table here gives each row's worst value at each corner.

Every analog figure comes from the whole amplifier with the core (input stage, HGB, HSB and the three capacitors) and the PGA cell (ladder, SW_TOP, tap switches, decoder and gain shifters) taken from their drawn layouts, extracted with capacitance only, and the bias and calibration blocks from their schematics with junction areas and estimated wire loads. The loop_mim rows take Magic's metal4-to-metal3 overlap inside the MIM footprints back out of the extracted core (doc/notes/layout-mim-overlap.md). model_agreement, pga_model_agreement and pga_gain_3sigma come from the Python models, fitted from block benches of the same corner and compared with the whole circuit in the same run. The logic rows come from the RTL, in Verilator (logic_bench) and Icarus (logic_reset, reset_abort), and the flow rows from the OpenROAD flow of trim_sar. All of them were made by run R9, described under the table. Each cell is the worst value at that corner over the loads, supply orders, temperatures, supplies, gains, PGA_REF levels and mismatch samples that the row takes, with the number of values in parentheses where there is more than one. "not run" marks a corner that the row does not take. The rows from trim_step down are the project's own, for the design reviews (doc/design_review.rst) and for the datasheet, and the rows from pga_gain_error down hold the PGA.

| Row | Figure | Limit | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| main_typical | whole.offset_mv | -0.6 to 0.6 mV | 0.264 (4) | not run | not run | extracted core and ladder | R9 | met |
| main_corners | whole.offset_mv | -0.6 to 0.6 mV | 0.105 | -0.0808 | 0.238 | extracted core and ladder | R9 | met |
| offset_cal | whole.offset_mv | -0.6 to 0.6 mV | -0.28 (8) | -0.293 (8) | 0.225 (8) | extracted core and ladder | R9 | met |
| offset_pretrim | whole.pretrim_mv | reported mV (stretch) | -2.14 to 3.06 (8) | -2.31 to 2.84 (8) | -1.99 to 3.23 (8) | extracted core and ladder | R9 | reported |
| cal_time | whole.cal_time_us | <= 40 us | 31.7 | 31.7 | 31.7 | extracted core and ladder | R9 | met |
| decision | decide.wrong | <= 0 | 0 | 0 | 0 | extracted core and ladder | R9 | met |
| gain_dc | loop.gain_db | >= 90 dB | 104 | 103 | 101 | extracted core and ladder | R9 | met |
| ugb | loop.ugb_mhz | >= 1.5 MHz | 2.33 | 2.25 | 2.4 | extracted core and ladder | R9 | met |
| pm_100p | loop.pm_deg | >= 50 deg | 74.1 | 79.3 | 68.6 | extracted core and ladder | R9 | met |
| pm_30p_180p | loop.pm_deg | >= 40 deg | 61.5 (2) | 71.2 (2) | 48.8 (2) | extracted core and ladder | R9 | met |
| pm_inner | loop.pm_inner_deg | >= 40 deg | 48.9 (3) | 47.4 (3) | 49 (3) | extracted core and ladder | R9 | met |
| stable_step | step.ring_pct | <= 1 % | 0 (3) | 0 (3) | 0 (3) | extracted core and ladder | R9 | met |
| slew | slew.sr_vus | >= 0.8 V/us | 1.12 | 0.934 | 1.31 | extracted core and ladder | R9 | met |
| iq | idle.iq_ua | <= 500 uA | 277 | not run | not run | extracted core and ladder | R9 | met |
| drift | drift.uv_per_c | <= 5 uV/C (stretch) | 2.32 | 3.63 | 1 | extracted core and ladder | R9 | met |
| noise_1k | noise.en_nv | <= 60 nV/rtHz (stretch) | 65 | 55.8 | 78 | extracted core and ladder | R9 | missed |
| model_agreement | model.error_mv | -0.15 to 0.15 mV | 0.0168 | 0.0239 | 0.0115 | model against extracted core and ladder | R9 | met |
| logic_bench | logic.failures | <= 0 | 0 | not run | not run | RTL | R9 | met |
| logic_reset | reset.unknown_outputs | <= 0 | 0 | not run | not run | RTL | R9 | met |
| flow_setup | flow.setup_slack_ns | >= 0 ns | 3.47 | not run | not run | flow | R9 | met |
| flow_hold | flow.hold_slack_ns | >= 0 ns | 0.169 | not run | not run | flow | R9 | met |
| flow_route | flow.route_violations | <= 0 | 0 | not run | not run | flow | R9 | met |
| trim_step | decide.step_mv | 0.45 to 0.55 mV | 0.504 | 0.513 | 0.49 | extracted core and ladder | R9 | met |
| start_high | whole.offset_mv | -0.6 to 0.6 mV | 0.105 | -0.0808 | not run | extracted core and ladder | R9 | met |
| powerseq_pin | powerseq.inp_dist_mv | <= 1 mV | 1.1e-03 (2) | 2.1e-03 (2) | 1.7e-03 (2) | extracted core and ladder | R9 | met |
| powerseq_out | powerseq.out_err_mv | <= 20 mV | 0.904 (2) | 1.11 (2) | 0.744 (2) | extracted core and ladder | R9 | met |
| powerseq_mode | powerseq.mode_max_v | <= 0.3 V | 4.8e-07 (2) | 1.7e-06 (2) | 5.0e-07 (2) | extracted core and ladder | R9 | met |
| powerseq_code | powerseq.t5_drop_v | <= 0.3 V | 4.0e-06 (2) | 2.4e-05 (2) | 1.6e-05 (2) | extracted core and ladder | R9 | met |
| powerseq_switch | powerseq.switch_max_v | <= 0.3 V | 1.2e-08 (2) | 7.5e-09 (2) | 5.0e-08 (2) | extracted core and ladder | R9 | met |
| powerseq_swin | powerseq.swin_drop_v | <= 0.3 V | 0 (2) | 1.0e-06 (2) | 2.0e-06 (2) | extracted core and ladder | R9 | met |
| reset_abort | reset.abort_wrong_outputs | <= 0 | 0 | not run | not run | RTL | R9 | met |
| bg_start_state | bgstart.bga_v | >= 0.7 V | 0.803 (2) | 0.805 (2) | not run | extracted core and ladder | R9 | met |
| bg_start_branch | bgstart.branch_ua | reported uA (stretch) | 5.56 to 6.5 (2) | 5.06 to 5.91 (2) | not run | extracted core and ladder | R9 | reported |
| bg_start_step | bgstart.step_mv | 0.4 to 0.6 mV | 0.545 (2) | 0.543 (2) | not run | extracted core and ladder | R9 | met |
| trim_step_mismatch | trimstep.step_mv | 0.4 to 0.6 mV | 0.576 (20) | 0.574 (20) | not run | extracted core and ladder | R9 | met |
| trim_step_sweep | trimstep.step_mv | 0.45 to 0.55 mV | 0.513 (6) | 0.512 (6) | 0.513 (6) | extracted core and ladder | R9 | met |
| vdd_shift | vddshift.shift_mv | <= 0.2 mV | 0.0336 | 0.0647 | 0.0353 | extracted core and ladder | R9 | met |
| vcm_error | vcm.vcm_err_mv | -0.05 to 0.05 mV | 2.6e-03 | 2.8e-03 | -9.9e-03 | extracted core and ladder | R9 | met |
| bias_startup | biasup.up_err_pct | -1 to 1 % | 7.1e-06 | -7.5e-06 | 6.4e-07 | extracted core and ladder | R9 | met |
| pm_100p_mim | loop_mim.pm_deg | >= 50 deg | 72.6 | 78.2 | 66.5 | extracted core and ladder less the MIM overlap | R9 | met |
| pm_30p_180p_mim | loop_mim.pm_deg | >= 40 deg | 58.1 (2) | 68.7 (2) | 44.1 (2) | extracted core and ladder less the MIM overlap | R9 | met |
| pm_inner_mim | loop_mim.pm_inner_deg | >= 40 deg | 49 (3) | 47.6 (3) | 48.9 (3) | extracted core and ladder less the MIM overlap | R9 | met |
| model_code | model.predicted_code | reported (stretch) | 34 | 34 | 34 | model against extracted core and ladder | R9 | reported |
| model_code_transistors | model.simulated_code | reported (stretch) | 34 | 34 | 34 | model against extracted core and ladder | R9 | reported |
| model_boundary | model.boundary_steps | reported steps (stretch) | 0.258 | 0.435 | 0.0438 | model against extracted core and ladder | R9 | reported |
| model_outside | model.outside_pct | reported % (stretch) | 0 | 0 | 0 | model against extracted core and ladder | R9 | reported |
| model_sigma | model.draw_sigma_mv | reported mV (stretch) | 0.15 | 0.152 | 0.147 | model against extracted core and ladder | R9 | reported |
| drift_hold | drift.hold_err_mv | -0.02 to 0.02 mV | 3.6e-05 | 1.9e-05 | 3.1e-05 | extracted core and ladder | R9 | met |
| settle | step.settle_us | reported us (stretch) | 0.401 to 0.896 (3) | 0.411 to 0.801 (3) | 0.476 to 1.27 (3) | extracted core and ladder | R9 | reported |
| pga_gain_error | pga_gain.err_pct | -0.5 to 0.5 % | 0.0641 (2) | 0.0739 (2) | 0.0996 (2) | extracted core and ladder | R9 | met |
| pga_gain_mismatch | pga_gain.err_pct | -0.5 to 0.5 % | 0.218 (2) | 0.231 (2) | 0.24 (2) | extracted core and ladder | R9 | met |
| pga_offset | whole.offset_mv | -0.6 to 0.6 mV | 0.294 (2) | -0.116 (2) | 0.124 (2) | extracted core and ladder | R9 | met |
| pga_offset_settle | whole.offset_settle_mv | -0.02 to 0.02 mV | 2.7e-03 (2) | 4.4e-03 (2) | 2.7e-03 (2) | extracted core and ladder | R9 | met |
| done_error | whole.done_error_mv | -0.1 to 0.1 mV | -1.2e-03 | -5.1e-03 | 4.2e-03 | extracted core and ladder | R9 | met |
| done_error_pga | whole.done_error_mv | -0.1 to 0.1 mV | 0.0422 (2) | 0.0582 (2) | 0.0426 (2) | extracted core and ladder | R9 | met |
| pga_pm_100p | pga_loop.pm_deg_100p | >= 50 deg | 72.3 (7) | 73.4 (7) | 71 (7) | extracted core and ladder | R9 | met |
| pga_pm_30p_180p | pga_loop.pm_deg_30p_180p | >= 40 deg | 67.2 (7) | 72.5 (7) | 56.1 (7) | extracted core and ladder | R9 | met |
| pga_pm_inner | pga_loop.pm_inner_deg_30p_180p | >= 40 deg | 47 (7) | 46.1 (7) | 46.7 (7) | extracted core and ladder | R9 | met |
| pga_bandwidth | pga_loop.bandwidth_khz_100p | reported kHz (stretch) | 35.6 to 3.24e+03 (7) | 34.3 to 2.65e+03 (7) | 36.2 to 4.24e+03 (7) | extracted core and ladder | R9 | reported |
| pga_model_agreement | pga_model.agreement_pp | -0.03 to 0.03 pp | -9.6e-04 | -9.9e-04 | -1.5e-03 | model against extracted core and ladder | R9 | met |
| pga_model_3sigma | pga_model.sigma3_pct | reported % (stretch) | 0.264 | 0.264 | 0.266 | model against extracted core and ladder | R9 | reported |
| pga_gain_3sigma | pga_model.gain_3sigma_pct | -0.5 to 0.5 % | 0.326 | 0.33 | 0.364 | model against extracted core and ladder | R9 | met |
| pga_inverting_error | pga_invert.inv_err_pct | -0.5 to 0.5 % | 0.0376 | 0.0701 | 0.0361 | extracted core and ladder | R9 | met |

| Run | What |
|---|---|
| R3 | `.ci/run` with an empty HOME on a clean clone of commit f4ba9ad, before the PGA: both verdicts SIGNOFF PASS, `make test` in 24 min 15 s on an otherwise idle machine. Its figures are those of the op-amp before the PGA cell |
| R4 | `make test` in the working tree at commit dd85eff, the first sign-off of the PGA: gastrimamp_core and gastrimamp_pga SIGNOFF PASS, gastrimamp SIGNOFF FAIL on pga_model_agreement alone. Its figures are those before the calibration exit and the halved load degeneration |
| R5 | `.ci/run` with an empty HOME on a clean clone of commit 1558f89, the PGA landing: the same figures as R4, gastrimamp SIGNOFF OPEN, `make test` 51 min 35 s, about 340 CPU-minutes in the spec check |
| R6 | `make test` in the working tree at commit 27a8d46 with the changes that commit 3ae6daf then recorded (the pga_offset_settle row, the CPU time in make test), with the calibration exit, the gain bench at operating points and the halved load degeneration: gastrimamp_core and gastrimamp_pga SIGNOFF PASS, gastrimamp SIGNOFF FAIL on pga_gain_mismatch alone (+0.587 % at G = 1 with INP at VDDA - 1.3 V in mismatch sample 1 at ss_2v7_m40, doc/notes/bench-pga-gain-dc.md), since mended. `make test` 27 min 33 s, `signoff run` of the main configuration 169.5 CPU-minutes (user plus system) |
| P1 | `make report` in the working tree at commit 3ae6daf: the benches that only report, at the three corners, in the table below |
| R7 | `.ci/run` with an empty HOME on a clean clone of commit 5cc95cd: exit 0, all three configurations SIGNOFF PASS, `make test` 16 min 58 s, `signoff run` of the main configuration 111.2 CPU-minutes |
| R8 | `.ci/run` with an empty HOME on a clean clone of commit 61ea5e6, 2026-12-25: pytest (146 cases), the trim logic's Icarus and Verilator tests (303 cases each) and the reset test, then `signoff run` of signoff/gastrimamp.toml with signoff/gastrimamp_core.toml and signoff/gastrimamp_pga.toml beside it, and `make datasheet` (run again in the working tree with RUN=R8 on the same results). ngspice 45, the sky130A combined models, Magic, Netgen and KLayout for the core and the PGA cell, OpenROAD-flow-scripts for the logic, the corners of signoff/gastrimamp.limits.toml and mismatch seeds 1 to 8. Exit 0. gastrimamp, gastrimamp_core and gastrimamp_pga: SIGNOFF PASS, with every planted fault caught. `make test` took 17 min 4 s on an otherwise idle machine, and `signoff run` of the main configuration 107.6 CPU-minutes (user 6330.6 s, system 123.3 s), of which the ngspice runs of the spec check are 104.0 and those of the planted faults 6.6 |
| R9 | `.ci/run` with an empty HOME on a clean clone of commit 4492ca3, 2026-12-26, after the bandgap loop's change (doc/notes/bias-bandgap-false-state.md): the same steps, tools, corners and seeds as R8, and `make datasheet` run again in the working tree with RUN=R9 on the same results. Exit 0. gastrimamp, gastrimamp_core and gastrimamp_pga: SIGNOFF PASS, with every planted fault caught. `make test` took 14 min 3 s on an otherwise idle machine, and `signoff run` of the main configuration 87.5 CPU-minutes (user 5116.2 s, system 134.3 s), of which the ngspice runs of the spec check are 85.1 and those of the planted faults 5.1 |

The sign-off now costs about a quarter of what the PGA landing's did, and `make test` takes 14 minutes on 8 cores against its 30-minute aim (doc/notes/sign-off-cost.md, with the CPU time of every bench and row of R9). The calibration benches start EN 6 us sooner and stop soon after their reads, the decks that hold the trim logic in d_cosim get trtol 7 back from the 1 that ngspice sets with XSPICE parts, every deck skips the plain Newton pass that fails at every operating point of this circuit, the PGA gain bench reads 14 operating points, and the benches that only report moved to `make report`. Every gating row kept its corners, samples, loads, gains and PGA_REF ends. By group, R9 spent 30.1 CPU-minutes on the whole bench (budget 85), 17.2 on the PGA's gain, loop and model (35), 17.4 on model, drift and powerseq (25) and 20.4 on every other gating bench (25), which now holds the bgstart bench and the forty mismatch runs of trimstep. The same decks read a fifth to a third less CPU time in R9 than in R8, on the same kind of machine, and the cause was not looked into. At R8's rates the other gating group would be about 26 CPU-minutes, one over its budget (doc/notes/sign-off-cost.md).

signoff prints the analog rows as "on the schematic", because the bias and calibration blocks are schematics, and its values list names the netlist as schematic. Each bench folder's cells.spice of R9 holds the extracted core and PGA cell, which is what was simulated.

Since R4 every calibration ends with two cycles of follower at the final code, and DONE rises one cycle after the restore as a buffer and eight cycles after it in PGA mode, at edges 32 and 39 after EN (cal_time 31.7 us and 38.7 us). OUT at DONE lies within 0.006 mV of its settled value, referred to the input, as a buffer (done_error) and within 0.058 mV at G = 64 (done_error_pga), against ±0.1 mV. The two reads of the PGA offset after DONE agree within 0.0044 mV (pga_offset_settle).

The input load's degeneration was halved (doc/notes/pga-gain-input-cm.md), because at the bottom of PGA_REF's range the pair's diode side left saturation and the gain error at G = 64 at ff_3v6_105 reached +0.263 % in R4. The gain is now read as the small-signal gain at operating points (doc/notes/bench-pga-gain-dc.md), and at every gain, PGA_REF end and corner, with OUT at mid-scale and at SW_TOP's worst level, it stays within 0.10 % with nominal devices and 0.24 % in the mismatch samples (R9). The model's nominal error plus its three-sigma spread from the ladder's unit mismatch (pga_gain_3sigma) is at most 0.364 %, at G = 64 at ff_3v6_105, and the model agrees with the transistors within 0.0015 percentage points at every corner (pga_model_agreement, doc/notes/model-pga-agreement.md). The same change moved the op-amp rows against R4 (tt_3v3_27 / ss_2v7_m40 / ff_3v6_105): ugb 2.26 / 2.18 / 2.33 to 2.33 / 2.25 / 2.40 MHz, pm_30p_180p 61.2 / 70.0 / 49.4 to 61.5 / 71.2 / 48.8 degrees, pm_30p_180p_mim 58.0 / 67.9 / 45.0 to 58.1 / 68.7 / 44.1 degrees, and the stretch row noise_1k 61.4 / 52.2 / 74.4 to 65.0 / 55.8 / 78.0 nV/rtHz. Every row of the specification stays met, and noise_1k stays missed at tt_3v3_27 and ff_3v6_105 after its three recorded attempts (doc/notes/amp-noise-attempts.md).

In R9 the offset model predicts the code that the whole circuit reaches at every corner (34) and the calibrated offset within 0.017 mV (tt_3v3_27), 0.024 mV (ss_2v7_m40) and 0.012 mV (ff_3v6_105) of it. Over 10,000 mismatch draws at each corner, none of the model's calibrated offsets leaves ±0.6 mV. The draws leave out the mismatch of the bias block's bandgap loop.

The bandgap loop in the bias block, which sets the trim unit current, has one operating point whatever its OTA's offset: the OTA is sized for about 1.8 mV of offset sigma against the 22 mV that its core gives at most at -40 C, and a ratio comparator holds the start-up on until Q1 conducts (doc/notes/bias-bandgap-false-state.md). In R9 (extracted core and ladder, bias block schematic), with ±10 mV on one OTA input after a 200 us supply ramp, bga stays at 0.803 V or more at -40 C (bg_start_state) and the trim step within 0.476 mV to 0.545 mV (bg_start_step). Over twenty mismatch samples at -40 C the step reads 0.462 mV to 0.576 mV (trim_step_mismatch). The bias block's devices changed the order of the kit's mismatch draws, so R9's samples are not R8's, and the quiescent current is 277 uA.

The planted faults were all caught in R9: the trim logic's half-step output tied low (logic_bench), one trim-string segment dropped in the bias block (trim_step_sweep), the DAC unit source drawn at L = 10 in the core's schematic and layout (trim_step), and, in the drawn cells' own configurations, a pair finger wired to the other side (LVS of the core) and one unit of the G = 64 segment drawn at 2.85 um (pga_ratio of the PGA cell).

The benches that only report run with `make report`, outside the sign-off. Their figures from run P1, on the extracted core and ladder with nominal devices:

| Figure | Bench | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 |
|---|---|---|---|---|
| Lowest input common mode at 2.7 V (icmr_low) | range | 0.105 V | 0.015 V | 0.200 V |
| Highest input common mode at 2.7 V (icmr_high) | range | 1.69 V | 1.51 V | 1.91 V |
| Lowest OUT into 25 kOhm at 2.7 V (swing_low) | range | 4.5 mV | 4.0 mV | 5.2 mV |
| Highest OUT into 25 kOhm at 2.7 V (swing_high) | range | 2.672 V | 2.676 V | 2.662 V |
| DC CMRR, 0.5 V to 1.0 V | reject | 76.9 dB | 88.4 dB | 73.7 dB |
| DC PSRR | reject | 98.4 dB | 82.4 dB | 94.1 dB |
| PGA input noise at 1 kHz, G = 64 (.noise estimate) | pga_noise | 65.2 nV/rtHz | 56.1 nV/rtHz | 78.2 nV/rtHz |
| Settling after DONE to 0.1 mV input-referred, G = 64, INP 10 mV above PGA_REF | pga_settle | 12.6 us | 13.4 us | 12.2 us |
| Settling to 0.1 % after a 20 mV step at G = 8 | pga_settle | 3.58 us | 3.73 us | 3.53 us |
| Settling to 0.1 % after a gain change from G = 8 to G = 64 | pga_settle | 30.9 us | 32.2 us | 30.3 us |

EN tied to VCCD fails, because the logic then has no reset.

signoff/pending holds what stays open: the stretch row noise_1k, missed at tt_3v3_27 and ff_3v6_105 after three recorded attempts, one row starting with 'tool:' on the MIM overlap (doc/notes/layout-mim-overlap.md), the parts of power-down that are not built yet (its rows, its fault, and design review findings P1, P6, G2, H2 and the rest of H3), the bias block's layout with finding G4, the settling of the trim unit's bias line after VDDA rises, which no row holds yet, and the bandgap loop's phase margin, which has no bench yet.

![Power-up and calibration at tt_3v3_27](doc/img/calibration_tt.png)

![Outer and inner loop gains at tt_3v3_27](doc/img/loop_tt.png)

OUT moves by up to a few volts during the first trials of a calibration, because each decision runs the amplifier open loop, and it is back at the input level once DONE rises.

![PGA bandwidth against gain](doc/img/pga_bandwidth.png)

### Drawn cells

The core is drawn by layout/gastrimamp_core.tcl (doc/notes/layout-core.md) and signed off alone by signoff/gastrimamp_core.toml. In R9 that run gave SIGNOFF PASS, as in R3, R4 and R8: no DRC violation in Magic or in the kit's KLayout deck (antenna and density rules not run), LVS clean, 93,580 um2, the planted pair fault caught by LVS, and the core's open-loop DC gain into 100 pF || 25 kOhm (core_gain_dc, at least 90 dB) at 104.2 dB (tt_3v3_27), 103.3 dB (ss_2v7_m40) and 100.9 dB (ff_3v6_105), extracted. Halving the input load's degeneration shortened its two resistors and left the outline unchanged. The picture is drawn by layout/plot.py from the GDS of the layout script at commit 27a8d46.

![Drawn core](doc/img/layout_core.png)

The PGA cell is drawn by layout/gastrimamp_pga.tcl (doc/notes/layout-pga.md, doc/notes/pga-design.md) and signed off alone by signoff/gastrimamp_pga.toml. In R9 that run gave SIGNOFF PASS, as in R4 and R8: no DRC violation in Magic or in the kit's KLayout deck (antenna and density rules not run), LVS clean with 218 devices, 66,454 um2, the planted unit-width fault caught by pga_ratio, and the extracted tap ratios (pga_ratio, within ±0.2 %) at -0.039 % (tt_3v3_27), -0.061 % (ss_2v7_m40) and -0.043 % (ff_3v6_105), which is SW_TOP's resistance over the ladder's. The picture is drawn by layout/plot.py from the GDS of the layout script.

![Drawn PGA cell](doc/img/layout_pga.png)

The crossing corners (doc/crossings.md) were run on the schematic outside CI with `make crossings`, before the capacitors were grown. Every row is met there but noise_1k.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block: gastrimamp_bias (bias, bandgap current, trim unit current, FBS replica), gastrimamp_input (with the DAC unit; its 63 unit lines typed out by dac_units.py), gastrimamp_hgb, gastrimamp_hsb, gastrimamp_cal, gastrimamp_pga (the gain ladder, whose unit lines are typed out by ladder_units.py, SW_TOP, the tap switches, decoder and gain shifters), the core cell gastrimamp_core (input stage, HGB and HSB) and the top level gastrimamp.spice with the estimated wire loads between the blocks |
| layout/ | gastrimamp_core.tcl and gastrimamp_pga.tcl, the Magic scripts that draw the core and the PGA cell, and plot.py, which draws doc/img/layout_core.png and layout_pga.png from their GDS |
| rtl/ | trim_sar.sv, the d_cosim wrapper trim_sar_cosim.sv and the make rule that builds it with `ngspice vlnggen` |
| benches/ | plain ngspice decks, one a bench of signoff/gastrimamp.toml (the PGA's are pga_*.sp), the model's block benches (benches/model), core_gain.sp of signoff/gastrimamp_core.toml, pga_ratio.sp of signoff/gastrimamp_pga.toml, and crossings.toml, the configuration of the crossing corners |
| meas/ | the phase-margin (Tian probe) and slew-rate measurements, run as the benches' post scripts, mim_overlap.py, the loop_mim bench, pga_table.py, the table of `make pga`, figures.py, the tables of `make typ` and `make report`, and cost.py, the CPU time of each bench and row of a run folder |
| model/ | the Python offset model: its equations (offset.py), the fit of the block benches (fit.py), the mismatch draws (mismatch.py), the model bench (bench.py), `make model`'s report (report.py) and the logic bench's cases (cases.py); and the PGA gain-error model (gain.py) with its bench (pga_bench.py) |
| flow/ | the OpenROAD flow of trim_sar on sky130hd (run.sh, config.mk, trim_sar.sdc) and the reader of its reports (doc/notes/trim-sar-flow.md) |
| tests/ | pytest cases of the measurements and the model, the trim logic's self-checking tests (tests/logic), the cases they read (tests/cases, among them the model's fits and the logic cases typed from them) and the planted faults (tests/faults) |
| signoff/ | gastrimamp.limits.toml (the locked rows, copied unchanged), gastrimamp.toml (cells, benches, project rows, faults), gastrimamp_core.toml (the drawn core alone), gastrimamp_pga.toml (the drawn PGA cell alone) and pending |
| doc/ | datasheet.md and its generator datasheet.py with plots.py, design_review.rst (the reviews of the plan, of the first landing and of the PGA and power-down plan), crossings.md (the crossing corners and their results) and notes/ (design notes and one note for each design failure with its cause and fix) |

## Running

The project needs these tools, which are on the machine and are not installed from here: signoff, the project's sign-off command; ngspice 45 with XSPICE d_cosim and its vlnggen script; Verilator 5; Icarus Verilog 13; Magic, Netgen and KLayout; OpenROAD-flow-scripts with OpenROAD and Yosys under FLOW_HOME (/opt/orfs/flow); and the sky130A PDK under PDK_ROOT (/opt/pdk). The Makefile uses those two folders unless the shell sets them. The test command installs the Python packages that it uses (numpy, pytest and matplotlib, pinned) into build/venv itself, and .ci/run installs the system packages (make, g++, patch, python3-venv, time) before it calls the test command.

| Command | What it does |
|---|---|
| `make test` | the test command: the Python packages into build/venv, pytest, the trim logic's tests, then `signoff run` of signoff/gastrimamp_core.toml, signoff/gastrimamp_pga.toml and signoff/gastrimamp.toml, the CPU time of the last from /usr/bin/time, and the CPU time of each bench and row from its run folder (meas/cost.py) |
| `make typ` | builds the trim logic's d_cosim library and the layouts, then runs one calibration of the whole amplifier in op-amp mode with nominal devices at tt_3v3_27, and prints its offset, code, calibration time and done_error with the rows that such a run holds (main_corners, cal_time, done_error), a few minutes |
| `make corner C=ss_2v7_m40` | every bench at one corner |
| `make mc C=ff_3v6_105 SEEDS=8` | the whole-circuit bench at one corner with SEEDS mismatch samples |
| `make report` | the benches that only report (powerup, reject, pga_noise and pga_settle at every corner, range at 2.7 V) into build/report, with a summary table in build/report/summary.md; not part of `make test` |
| `make pga C=ss_2v7_m40` | the PGA gain and loop benches at one corner with nominal devices, and a table of gain error, phase margins and bandwidth of every gain |
| `make pex` | draws the core and the PGA cell, signs each off alone (DRC in Magic and KLayout, LVS, extraction, core_gain and pga_ratio), then runs the loop, step and slew benches on the extracted cells at every corner |
| `make model C=tt_3v3_27 SEEDS=4` | the model bench at one corner with the nominal devices and SEEDS mismatch samples, and the model's parameters and report in build/model/C (doc/notes/model.md) |
| `make cases` | the logic bench's cases from the fits that `make model` left in build/model |
| `make flow` | the OpenROAD flow of trim_sar into build/flow, and its slack and violations |
| `make datasheet` | doc/datasheet.md and its plots from the last sign-off in build/signoff/gastrimamp (RUN=label names the run, RESULTS=folder reads another) |
| `make layout` | draws the core and the PGA cell with Magic into build/layout |
| `make crossings` | the blocks' shortest benches at the five crossing corners, on the schematic (doc/crossings.md); not part of `make test` |

A wrong corner or SEEDS stops `make corner`, `make mc`, `make pga` and `make model` with a message that lists the corners.

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every row of the specification that is not met, with its reason and its best figure, and any check that the sign-off command can't serve, with the check that stands in.

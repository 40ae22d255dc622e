# Cost of the powerseq, slew, decide and step benches

The sign-off gives model, drift and powerseq 25 CPU-minutes together, and every other gating bench 25 together. In the full sign-off run on commit 3ae6daf, powerseq took 14.8 CPU-minutes over its six runs, and slew, decide and step 16.9 together. The benches now keep every corner, load, supply order, condition, row and printed figure, and take 4.2 and 9.0 CPU-minutes.

## Power sequence

One run took 536 s where the others took 60 s to 90 s: ff_3v6_105 with VCCD first. A copy of its deck that wrote every time point showed 3,860 of its 8,848 accepted points, and most of its 1,288 rejected ones, in the first 0.5 us of the VCCD ramp, while VDDA is still at 0 V. The steps fell to 3 ps, and Newton took 14.6 iterations a point over the run. From 0.5 us on, the step sat at its 20 ns maximum. Short plain ngspice runs of the first 0.6 us at that corner, with the VCCD ramp starting 1 ps after 0 unless the table says otherwise, then showed:

| Change | Accepted points | Newton iterations |
|---|---|---|
| none (a 1.5 us run) | 490 | 14,297 |
| KLU | 544 | 17,689 |
| rshunt = 1e12 | 439 | 13,946 |
| itl4 = 50 | stopped unfinished after 48 s | |
| kit buffers replaced by 1 kOhm | 90 | 1,430 |
| the IP's VCCD pin on 1 kOhm to ground | 57 | 130 |
| Gear integration | 57 | 134 |
| trapezoidal damping (xmu = 0.45) | 57 | 134 |
| Gear and KLU, ramp from a repeated PWL time at 0 | stopped unfinished after 100 s | |
| Gear and KLU, both supplies held at 0 V for 1 us first | 3 us not reached in 120 s | |

The collapse mostly goes without the kit buffers, goes entirely without the IP's VCCD supply, and goes with numerical damping alone, so we take it to be the trapezoidal rule ringing on nodes there that float near 0 V, with Newton failing on the ringing. The deck now uses Gear integration with KLU, and the supply that rises first leaves 0 V 1 ps after the start, so its PWL times increase strictly. The maximum step stays at 20 ns.

Gear and trapezoidal damping both lower switch_max_v and move out_err_mv by about 0.6 uV at tt_3v3_27 with VDDA first (plain runs of that deck: 1.21e-8 V with either, against 6.85e-8 V with the plain trapezoidal rule), so the old values of those two figures held some of the ringing.

## Slew, decide and step

- slew holds 0.5 us before the rising step, 4 us at 0.75 V and 4 us after the falling step, where it held 5 us, 10 us and 10 us. At tt_3v3_27 OUT is within 10 nV of its final level 3.5 us after either step, so the settled levels that meas/slew.py reads are unchanged. The maximum step is 3 ns instead of 2 ns, with KLU. In plain runs of the shortened deck at tt_3v3_27, 2 ns gave 1.12268 V/us and 1.45805 V/us, 3 ns 1.12269 and 1.45784, and 5 ns 1.12272 and 1.45687.
- decide runs one transient instead of two. The old deck ran the reset phase to 40 us, took the step and the V1 gain from it, and then ran the whole sequence again from 0 with the trial currents. The bench now stops at the end of the reset phase, sets the trial currents with `alter` on a PWL source and resumes. The lead-in before the reset phase is 2 us instead of 10 us, and each of the three reset-phase holds is 5 us instead of 10 us. At tt_3v3_27 the 1 us averages in the new read windows differ from those in the old ones by at most 1.5 nV. The trials, the 180 pF load and the sampling flop on the logic's clock are as before. The maximum step stays at 10 ns, because 40 ns moved seen_pos_mv from 0.1892 mV to 0.2293 mV at tt_3v3_27.
- step puts the input step at 1 us instead of 5 us and reads the final level 8 us to 10 us after the step instead of 12 us to 14 us, with KLU. In the old runs, OUT read the same to seven digits 4 us to 8 us and 12 us to 14 us after the step at every corner and load, which is why ring_pct is 0. The maximum step stays at 5 ns, because the overshoot depends on it at 180 pF (tt_3v3_27: 13.44 % at 2 ns, 13.52 % at 5 ns, 14.28 % at 20 ns). The datasheet's step plot must place the step at 1 us.

Note that ngspice's `rusage` restarts its analysis time at `reset`, so the old decide logs, and the cost table of the full run, counted only the second transient. A plain run of the old deck at tt_3v3_27 on the shared machine took 71.0 s for the first transient and 111.5 s for the second, so the old decide bench cost about 1.6 times what the table below gives for it.

## CPU time

CPU seconds per run from the decks' own rusage lines (meas/cost.py), before in the full sign-off run and after in `signoff sim` runs of the changed decks with nominal devices, the extracted core and PGA cell, and the bias and calibration blocks from their schematics. The machine was shared with other simulations in both cases, and load alone moves a run's CPU time by up to a third (the same decide run at ff_3v6_105 took 106.2 s beside other jobs and 77.1 s a few minutes later with fewer of them).

| Run | Before, s | After, s |
|---|---|---|
| powerseq tt_3v3_27, VDDA first | 90.5 | 42.3 |
| powerseq tt_3v3_27, VCCD first | 79.9 | 36.1 |
| powerseq ss_2v7_m40, VDDA first | 62.5 | 52.1 |
| powerseq ss_2v7_m40, VCCD first | 62.5 | 44.3 |
| powerseq ff_3v6_105, VDDA first | 58.3 | 43.1 |
| powerseq ff_3v6_105, VCCD first | 536.3 | 33.3 |
| slew tt_3v3_27 | 124.2 | 20.7 |
| slew ss_2v7_m40 | 126.7 | 32.5 |
| slew ff_3v6_105 | 117.5 | 23.1 |
| decide tt_3v3_27 (before: second transient only) | 105.4 | 70.5 |
| decide ss_2v7_m40 (before: second transient only) | 111.5 | 87.2 |
| decide ff_3v6_105 (before: second transient only) | 105.8 | 106.2 |
| step tt_3v3_27, 30 pF | 36.2 | 19.2 |
| step tt_3v3_27, 100 pF | 29.3 | 18.2 |
| step tt_3v3_27, 180 pF | 41.3 | 17.1 |
| step ss_2v7_m40, 30 pF | 36.9 | 26.7 |
| step ss_2v7_m40, 100 pF | 40.4 | 19.8 |
| step ss_2v7_m40, 180 pF | 39.9 | 25.9 |
| step ff_3v6_105, 30 pF | 37.8 | 24.1 |
| step ff_3v6_105, 100 pF | 34.7 | 23.4 |
| step ff_3v6_105, 180 pF | 30.5 | 23.1 |

| Bench | Runs | Before, CPU-min | After, CPU-min |
|---|---|---|---|
| powerseq | 6 | 14.8 | 4.2 |
| slew | 3 | 6.1 | 1.3 |
| decide | 3 | 5.4 (second transient only) | 4.4 |
| step | 9 | 5.4 | 3.3 |
| slew, decide and step | 15 | 16.9 | 9.0 (8.5 with the second decide run at ff_3v6_105) |

## Figures

Every figure that the new decks print at the three corners, against the full sign-off run (`signoff sim` with nominal devices; the netlists of both are the same).

Power sequence (inp_dist_mv, out_err_mv, mode_max_v, t5_drop_v, switch_max_v, swin_drop_v). Every figure agrees within 1 uV, and out_err_mv within 0.64 uV. switch_max_v falls because the ringing has gone from it.

| Run | Before | After |
|---|---|---|
| powerseq tt_3v3_27, VDDA first | 0.0015, 0.905027, 4.89313E-07, 4E-06, 6.84882E-08, 0 | 0.0011, 0.904384, 4.79137E-07, 4E-06, 1.21013E-08, 0 |
| powerseq tt_3v3_27, VCCD first | 0, 0.904392, 1.09726E-08, 0, 2.68622E-08, 0 | 0, 0.904402, 8.87924E-09, 0, 9.70905E-09, 0 |
| powerseq ss_2v7_m40, VDDA first | 0.0024, 1.11125, 1.6263E-06, 2.3E-05, 1.46923E-07, 1E-06 | 0.0021, 1.11112, 1.68187E-06, 2.4E-05, 7.45133E-09, 1E-06 |
| powerseq ss_2v7_m40, VCCD first | 0.0001, 1.11117, 8.79413E-09, 0, 1.70288E-07, 0 | 0.0001, 1.11114, 7.8969E-09, 0, 7.15822E-09, 0 |
| powerseq ff_3v6_105, VDDA first | 0.0018, 0.744612, 5.03742E-07, 1.7E-05, 4.64472E-07, 3E-06 | 0.0017, 0.744361, 5.01419E-07, 1.6E-05, 4.99076E-08, 2E-06 |
| powerseq ff_3v6_105, VCCD first | 0.0016, 0.744383, 3.27836E-07, 2E-06, 6.4527E-08, 2E-06 | 0.0016, 0.744389, 3.25276E-07, 2E-06, 4.99002E-08, 2E-06 |

Slew (sr_rise_vus, sr_fall_vus, sr_vus). sr_vus, the row's figure, agrees within 0.002 %, and sr_fall_vus within 0.02 %.

| Run | Before | After |
|---|---|---|
| slew tt_3v3_27 | 1.12268, 1.45807, 1.12268 | 1.12269, 1.45784, 1.12269 |
| slew ss_2v7_m40 | 0.933505, 1.29006, 0.933505 | 0.933516, 1.29013, 0.933516 |
| slew ff_3v6_105 | 1.30582, 1.64932, 1.30582 | 1.30582, 1.64902, 1.30582 |

Decide (step_mv, residue_mv, seen_pos_mv, seen_neg_mv, wrong). step_mv, residue_mv and wrong are the same at every corner, and seen_pos_mv and seen_neg_mv agree within 0.3 uV. The faulty DAC unit of the planted fault (its extracted core from the full run, with the new deck at tt_3v3_27, plain ngspice) gives step_mv = 1.008, as before, so trim_step still catches it.

| Run | Before | After |
|---|---|---|
| decide tt_3v3_27 | 0.5048, 0.1262, 0.1892, -0.06365, 0 | 0.5048, 0.1262, 0.1892, -0.06365, 0 |
| decide ss_2v7_m40 | 0.513, 0.12825, 0.304, 0.0474, 0 | 0.513, 0.12825, 0.30395, 0.0475, 0 |
| decide ff_3v6_105 | 0.491, 0.12275, 0.03525, -0.20975, 0 | 0.491, 0.12275, 0.03525, -0.20945, 0 |

Step (ring_pct, overshoot_pct, settle_us). Every figure is the same.

| Run | Before | After |
|---|---|---|
| step tt_3v3_27, 30 pF | 0, 0.225, 0.536 | 0, 0.225, 0.536 |
| step tt_3v3_27, 100 pF | 0, 0.061, 0.401 | 0, 0.061, 0.401 |
| step tt_3v3_27, 180 pF | 0, 13.5205, 0.896 | 0, 13.5205, 0.896 |
| step ss_2v7_m40, 30 pF | 0, 0.11, 0.556 | 0, 0.11, 0.556 |
| step ss_2v7_m40, 100 pF | 0, 0.06, 0.411 | 0, 0.06, 0.411 |
| step ss_2v7_m40, 180 pF | 0, 6.6195, 0.801 | 0, 6.6195, 0.801 |
| step ff_3v6_105, 30 pF | 0, 0.5245, 0.511 | 0, 0.5245, 0.511 |
| step ff_3v6_105, 100 pF | 0, 2.663, 0.476 | 0, 2.663, 0.476 |
| step ff_3v6_105, 180 pF | 0, 22.359, 1.266 | 0, 22.359, 1.266 |

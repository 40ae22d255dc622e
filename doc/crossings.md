# Crossing corners

The three sign-off corners move every variable together. ss_2v7_m40 is slow, cold and at low supply with the passives high, and ff_3v6_105 is fast, hot and at high supply with the passives low. The specification's ranges (VDDA 2.7 V to 3.6 V, -40 C to 105 C, the PDK's process, resistor and capacitor corners) also allow combinations that pull the other way. We run the shortest bench of each block once at five such crossings before the corners are counted as closed.

| Corner | Process | VDDA | Temperature | R and C | VCCD | What it crosses |
|---|---|---|---|---|---|---|
| ff_2v7_105 | ff | 2.7 V | 105 C | low | 1.6 V | fast and hot devices at low supply |
| ss_2v7_m40_rclo | ss | 2.7 V | -40 C | low | 1.6 V | passives against slow devices |
| ff_3v6_105_rchi | ff | 3.6 V | 105 C | high | 1.95 V | passives against fast devices |
| sf_3v3_27 | sf | 3.3 V | 27 C | nominal | 1.8 V | slow nMOS, fast pMOS (output stage, DAC against its load) |
| fs_3v3_27 | fs | 3.3 V | 27 C | nominal | 1.8 V | fast nMOS, slow pMOS |

benches/crossings.toml holds these corners with the benches trimstep, vddshift, vcm, biasup, bgstart, decide, loop, step, slew, noise and powerseq. Every block is simulated from its schematic, with junction areas and the estimated wire loads, because the configuration gives no layout. The limits are those of signoff/gastrimamp.limits.toml and signoff/gastrimamp.toml, unchanged. Two rows are named differently here:

- trim_step is the trimstep bench's row (trim_step_sweep in gastrimamp.toml). It has no temperature and supply sweep, since each crossing sets both.
- trim_step_decide is the decide bench's row (trim_step in gastrimamp.toml).

The vddshift bench drives VDDA itself (each code held at 3.3 V, then 2.7 V and 3.6 V), so its row says so in a reason. Without it, `signoff run` stops that row with an error because the deck never reads {vdd}.

## Running

```
make crossings
```

This runs `signoff run benches/crossings.toml -j 2` and leaves its report in build/signoff/crossings. It is not part of `make test`, so CI never runs it. On two cores the run takes about 27 minutes.

## Results

All figures come from the schematic. Each cell is the worst value at that crossing over the loads and supply orders that the row takes, with the number of values in parentheses where there is more than one.

| Row | Figure | Limit | ff_2v7_105 | ss_2v7_m40_rclo | ff_3v6_105_rchi | sf_3v3_27 | fs_3v3_27 | Run | Status |
|---|---|---|---|---|---|---|---|---|---|
| trim_step | trimstep.step_mv | 0.45 to 0.55 mV | 0.490 | 0.511 | 0.492 | 0.505 | 0.503 | C4 | met |
| trim_step_decide | decide.step_mv | 0.45 to 0.55 mV | 0.507 | 0.512 | 0.511 | 0.540 | 0.537 | C1, C3 at ss_2v7_m40_rclo | met |
| vdd_shift | vddshift.shift_mv | <= 0.2 mV | 0.0732 | 0.0669 | 0.119 | 0.0772 | 0.0760 | C2 | met |
| vcm_error | vcm.vcm_err_mv | -0.05 to 0.05 mV | -0.0203 | 0.00584 | -0.0290 | 0.00348 | 0.0113 | C1 | met |
| bias_startup | biasup.up_err_pct | -1 to 1 % | -9.5e-06 | 8.9e-06 | 3.1e-06 | -1.1e-06 | -1.1e-05 | C4 | met |
| bg_start_state | bgstart.bga_v | >= 0.5 V | 0.542 (2) | 0.804 (2) | 0.543 (2) | 0.685 (2) | 0.688 (2) | C4 | met |
| bg_start_step | bgstart.step_mv | 0.40 to 0.60 mV | 0.454 (2) | 0.543 (2) | 0.455 (2) | 0.539 (2) | 0.537 (2) | C4 | met |
| decision | decide.wrong | <= 0 | 0 | 0 | 0 | 0 | 0 | C1 | met |
| gain_dc | loop.gain_db | >= 90 dB | 99.8 | 104 | 98.2 | 104 | 104 | C1 | met |
| ugb | loop.ugb_mhz | >= 1.5 MHz | 2.58 | 3.13 | 1.97 | 2.45 | 2.56 | C1 | met |
| pm_100p | loop.pm_deg | >= 50 deg | 70.7 | 71.4 | 71.8 | 74.1 | 73.4 | C1 | met |
| pm_30p_180p | loop.pm_deg | >= 40 deg | 49.0 (2) | 55.9 (2) | 57.3 (2) | 64.2 (2) | 58.7 (2) | C1 | met |
| pm_inner | loop.pm_inner_deg | >= 40 deg | 45.7 (3) | 49.4 (3) | 51.3 (3) | 50.3 (3) | 46.7 (3) | C1 | met |
| stable_step | step.ring_pct | <= 1 % | 0 (3) | 0 (3) | 0 (3) | 0 (3) | 0 (3) | C1 | met |
| slew | slew.sr_vus | >= 0.8 V/us | 1.39 | 1.30 | 1.11 | 1.30 | 1.19 | C1 | met |
| noise_1k | noise.en_nv | <= 60 nV/rtHz (stretch) | 76.2 | 57.4 | 70.7 | 62.1 | 60.9 | C1 | missed |
| powerseq_pin | powerseq.inp_dist_mv | <= 1 mV | 0.0018 (2) | 3.0e-04 (2) | 0.0019 (2) | 5.0e-04 (2) | 0 (2) | C1 | met |
| powerseq_out | powerseq.out_err_mv | <= 20 mV | 1.14 (2) | 0.966 (2) | 2.31 (2) | 1.52 (2) | 1.18 (2) | C1 | met |
| powerseq_mode | powerseq.mode_max_v | <= 0.3 V | 1.0e-07 (2) | 3.5e-07 (2) | 3.3e-07 (2) | 2.3e-07 (2) | 4.2e-08 (2) | C1 | met |
| powerseq_code | powerseq.t5_drop_v | <= 0.3 V | 1.8e-05 (2) | 2.3e-05 (2) | 1.7e-05 (2) | 1.4e-05 (2) | 5.0e-06 (2) | C1 | met |
| powerseq_switch | powerseq.switch_max_v | <= 0.3 V | 1.5e-06 (2) | 1.8e-07 (2) | 2.9e-07 (2) | 1.0e-06 (2) | 3.7e-08 (2) | C1 | met |
| powerseq_swin | powerseq.swin_drop_v | <= 0.3 V | 1.0e-06 (2) | 0 (2) | 1.0e-06 (2) | 0 (2) | 0 (2) | C1 | met |

| Run | What |
|---|---|
| C1 | `make crossings` on commit 64a4e05 with the crossings target added, 2026-12-25 (ngspice 45, sky130A combined models). Verdict SIGNOFF FAIL: trim_step and trim_step_decide missed, and vdd_shift ended in the error described above because its reason was not yet in the file. The spec check took 1626 s |
| C3 | after the replica in the bias block was given the pair's geometry (commit ace79c6), on commit 7383be1: `signoff sim benches/crossings.toml trimstep --corner NAME -j 1` at each of the five crossings and `signoff sim benches/crossings.toml decide --corner ss_2v7_m40_rclo -j 1`, 2026-12-25 |
| C2 | `signoff sim benches/crossings.toml vddshift --corner ff_2v7_105,ss_2v7_m40_rclo,ff_3v6_105_rchi,sf_3v3_27,fs_3v3_27 -j 2`, same tree with the reason added, 2026-12-25 |
| C4 | after the bandgap OTA and start-up change (doc/notes/bias-bandgap-false-state.md): `signoff sim benches/crossings.toml bgstart biasup trimstep --corner ff_2v7_105,ss_2v7_m40_rclo,ff_3v6_105_rchi,sf_3v3_27,fs_3v3_27 -j 3`, 2026-12-26. The other rows were not run again after that change |

The narrowest margins that are met sit at ff_2v7_105 with 180 pF: 45.7 deg of inner-loop phase margin and 49.0 deg of outer, against 40. The lowest unity-gain bandwidth (1.97 MHz) and slew rate (1.11 V/us) are at ff_3v6_105_rchi, the crossing with the capacitors at their high corner.

## Misses

The extra runs named below were made on the same tree as C1 on 2026-12-25, from the schematic.

### Trim step (bias block), mended

In C1 the trim step read 0.571 mV (trimstep) and 0.572 mV (decide) at ss_2v7_m40_rclo, above 0.55 mV. The crossing was not the cause: the step followed temperature (0.573 mV to 0.577 mV at -40 C, 0.507 mV at 105 C, at each of the three project corners with `signoff sim signoff/gastrimamp.toml trimstep --schematic`), and the decide bench read 0.573 mV at ss_2v7_m40 too. The replica that sets the unit current (xra and xrb in spice/gastrimamp_bias.spice) still had the input pair's earlier geometry, four fingers of L = 1 um a side, after the pair went to eight fingers of W = 20 um, L = 2 um. It no longer tracked gm1 over temperature, while the bandgap's slope was chosen to cancel the step's rise with a matched replica.

The replica now has the pair's eight fingers a side. Run C3 reads 0.490 mV to 0.511 mV at the five crossings (trimstep) and 0.512 mV at ss_2v7_m40_rclo (decide). The decide bench was not rerun at the other four crossings, whose C1 figures were already inside the row. The project row trim_step_sweep (trimstep at -40 C, 27 C and 105 C, 2.7 V and 3.6 V, every corner) keeps this case.

### Input noise (stretch row)

noise_1k reads 57.4 nV/rtHz to 76.2 nV/rtHz against 60, and misses at every crossing but ss_2v7_m40_rclo. The row is a stretch row and gates nothing. The crossings add little to it. `signoff sim signoff/gastrimamp.toml noise --corner tt_3v3_27,ss_2v7_m40,ff_3v6_105 --schematic -j 2` gave 61.4, 52.2 and 74.5 nV/rtHz, so the noise follows temperature, and the hot crossings come out worst. The noise bench prints only the total, so no breakdown was run. The breakdown at the project corners is in notes/amp-noise-attempts.md: the FBS and its replica make about 60 % of the power.

## Not run

- The whole and idle benches (calibrated offset, calibration time, quiescent current) at the crossings. They are the longest benches, and the blocks' shortest benches stand in for them here.
- Mismatch samples. Every crossing run uses nominal devices.
- Extracted layout. Every figure here is from the schematic.
- The drift bench and the application benches, which came later.
- The grown capacitors (Ca, Cm and C1 units of 28, 22.4 and 12.3 um, doc/notes/layout-mim-overlap.md). Every crossing figure here is from the smaller units, which are about 4 % to 6 % below them on the schematic.

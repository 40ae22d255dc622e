# Offset model

The model predicts what a power-up calibration leaves behind: the code that trim_sar reaches and the calibrated offset, rounding included. It lives in model/ and takes every number from block benches of the same corner and mismatch sample, so a wrong figure in the design shows up as a wrong parameter and not as a hidden fit.

## Equations

For a 6-bit code c with bits b_k(c), the follower offset in normal mode at 0.5 V is

    offset(c) = pretrim + sum over k of (b_k(c) - b_k(32)) w_k

where pretrim is the offset at the reset code 32 and w_k is bit k's own weight. A trial in calibration sees the reset-phase residue

    residue(c) = offset(c) + shift + half

with shift the reset phase less normal mode at code 32 (vcm_cal against 0.5 V, switch states) and half the half-step unit. The comparator reports that a trial over-corrects when

    polarity (residue(c) + n - threshold) > 0

and the search keeps each trial bit from bit 5 down unless it over-corrects, as trim_sar does. The calibrated offset is offset(final code). The distance to the nearest code boundary (design review R8) is the smallest |residue - threshold| over the six trials, in trim steps, since moving the pre-trim offset by that much flips that trial.

## Block benches

The model bench (model/bench.py, row model_agreement) runs three decks of benches/model and the whole-circuit deck benches/whole.sp in one folder, with signoff's header and netlist, so that the mismatch draws are those of one sample. The amplifier is the first instance in every deck, which keeps its draws in the same order. The pre-trim offset of the DAC deck and of the whole circuit agree to the last printed digit in the same run (-1.30809 mV and -1.3081 mV at tt_3v3_27).

| Deck | What it gives |
|---|---|
| dac.sp | operating points of the follower at codes 32, 0 and each bit alone (pretrim, w_0 to w_5), and in the reset phase at code 32 with the half-step unit off and on (shift, half) |
| threshold.sp | the reset-phase residue and its scale 1/gm1 from a current into V1, then eight transients of one trial that bisect the residue at which cmp, sampled 2 us after dec rises, flips (threshold to 3 uV, polarity) |
| parts.sp | input noise from 10 Hz to 10 MHz, the DC loop gain by a Tian probe at 1 Hz, and lone kit devices at the core's bias (a pair finger, the load with its resistor, a DAC unit, an Mc1 and an Ma finger, Rc2) for gm, current and resistance |

The threshold bench injects the residue into V1 as the decide bench does. The residue that it reads at code 32 with the half-step unit equals the DAC deck's to the printed digit, which ties the two decks together.

## Noise and mismatch

ngspice's transistors are silent in transient, so the prediction compared with the transistors is noiseless. The noise enters only the model's own draws, as an estimate from .noise of the follower in normal mode:

- noise from 33 kHz (one over the 30 us search) to 250 kHz (one over twice the 2 us decision) is drawn anew for each decision;
- noise from 10 Hz to 33 kHz is drawn once for a whole search, because it holds still while the six trials run.

Mismatch uses the kit's threshold coefficients (12 mV um for the thick-oxide pMOS, 8.2 mV um for the nMOS), the drawn areas and gm/Id of lone kit devices at the same bias:

- the pre-trim offset takes the pair (eight fingers of W = 20, L = 2 a side), the load (W = 32, L = 8, referred to the input by its degenerated gm over gm1) with its degeneration resistors, and the FBS against its replica in the bias block (below);
- each DAC unit (W = 0.5, L = 20) gets its own current error through its gm/Id, and a bit of 2^k units gets 1/sqrt(2^k) of it;
- every unit shares the error of the trim reference in the bias block, which sets them all: the replica pair's offset against the 33 mV between its gates, its nMOS mirror (W = 4, L = 4), the 1:8 copy of the difference current (eight fingers of W = 1, L = 4 against one) and the sixteen unit references. This shared part is about 5.6 % of the step at tt_3v3_27, against 0.4 % from the 63 units themselves (model bench, extracted core, run R3 of the README).

The threshold is held at its fitted value, and the mismatch of the rest of the bias block is left out. The 10,000 draws at each corner (seed 1) are written to offset_draws.txt in the bench's folder and summarised by rows model_outside and model_sigma.

## Against the seeds

In run R3 the eight CI seeds of the whole circuit (row offset_pretrim) gave a pre-trim offset of -0.61 mV mean and 1.54 mV rms at tt_3v3_27 (-0.82 and 1.50 mV at ss_2v7_m40, -0.44 and 1.60 mV at ff_3v6_105), where the nominal devices give -1.31 mV. The first draws took the pair and the load alone, 0.98 mV rms at every corner, which lies below what eight seeds allow (about 1.1 mV to 2.8 mV for 90 % confidence at tt_3v3_27).

The rest is the FBS. Mc1 sources its current into V1 through Rc1, Ma passes the current that Rc2 sinks at Va, and the replica in the bias block sets Ma's gate so that the two are equal. So the mismatch of Mc1 against Mb1, of Ma against Mb2 and of Rc2 against its copy each leaves a current in V1, which gm1 refers to the input:

    Mc1, Mb1:  sqrt(2) x I_FBS x (gm/Id) x 12 mV um / sqrt(12 x 40 x 12 um2) / gm1
    Ma, Mb2:   sqrt(2) x 8.2 mV um / sqrt(8 x 24 x 2 um2) / (Rc2 + 1 / gma) / gm1
    Rc2:       sqrt(2) x sigma(Rc2) x I_FBS x Rc2 / (Rc2 + 1 / gma) / gm1

I_FBS and gm/Id come from a lone Mc1 finger at pbias with its drain at vga, gma from a lone Ma finger that follows vga at an eighth of I_FBS, Rc2's head and body from a lone copy (all in parts.sp), and gm1 from the threshold bench, which measures the residue for a current into V1. The poly sigma uses the kit's res_high_po coefficients (2.06 %um on the body, 6.3 % on the head, as the PGA model reads them below), which come to 0.22 % for Rc2 (W = 1.41, L = 70). The load's degeneration resistors (L = 60) are counted the same way, as a source voltage I R sigma(R) on the degenerated load.

| Parts (mV rms, input-referred) | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 |
|---|---|---|---|
| Pair | 0.95 | 0.95 | 0.95 |
| Load | 0.25 | 0.24 | 0.27 |
| Load degeneration resistors | 0.08 | 0.09 | 0.08 |
| Mc1 against Mb1 | 0.75 | 0.78 | 0.74 |
| Ma against Mb2 | 0.37 | 0.32 | 0.44 |
| Rc2 against its copy | 1.05 | 1.01 | 1.08 |
| Total, model draws | 1.66 | 1.64 | 1.70 |
| Eight seeds of R3 | 1.54 | 1.50 | 1.60 |

The tt_3v3_27 column is the model bench run by `signoff sim signoff/gastrimamp.toml model --corner tt_3v3_27` on the working tree over 3636866 with the PGA cell (extracted core), whose calibrated figures equal those of R3, and that run is now the recorded case tests/cases/model/tt_nominal. The other two take parts.sp run alone with signoff's header of that corner and R3's fits. The DAC units at the reset code (about 0.06 mV), the second stage and the output stage, whose offsets reach the input divided by the first stage's gain, are still left out. One seed of R3 sits near -3.8 mV at every corner, 1.5 to 1.6 sigma of the new draws from the nominal offset.

The wider draws barely touch the calibrated offset, since the trim span (about ±16 mV) covers every seed many times over and the residue after rounding depends on the step, not on where the offset started. Over 10,000 draws its sigma went from 0.149 mV to 0.151 mV at tt_3v3_27 (0.153 mV and 0.146 mV at the other two corners, unchanged within 0.001 mV), and no draw leaves ±0.6 mV at any corner.

The step is held against the seeds by `make model`, which prints the kit-coefficient estimate (reference and units) beside the spread of the fitted steps. Two seeds at tt_3v3_27 (`make model C=tt_3v3_27 SEEDS=2` in the working tree, extracted core) gave steps of 0.466 mV and 0.538 mV around the nominal 0.509 mV, against an estimate of 5.6 % rms, and two at ss_2v7_m40 (`make model C=ss_2v7_m40 SEEDS=2` on a clean clone of f4ba9ad) gave 0.555 mV and 0.475 mV around 0.518 mV, against 6.0 %. So with mismatch the step leaves the 0.45 mV to 0.55 mV that row trim_step holds on nominal devices. With a linear DAC the rounding leaves at most half a step, 0.28 mV for a 0.555 mV step, and both seeds agreed with the model within 0.03 mV.

## Step spread left out of the first draws

The first cut of the draws gave each DAC unit its own current error and nothing else, which puts the step's spread at 0.4 %. The two seeds at tt_3v3_27 above then showed about 7 %. The cause is that every unit copies one reference, the replica pair with its mirror, the 1:8 copy and the unit references, so their mismatch moves all units together. The fix puts that shared part into the draws from the same kit coefficients and the gm/Id of lone devices at the reference's bias (parts.sp), which brings the estimate to 5.6 % to 6 %.

## Gain error in PGA mode

The PGA model (model/gain.py) gives the gain error of the noninverting PGA, OUT = PGA_REF + G (INP - PGA_REF), at each gain. Its parameters come from the ladder alone and from the amplifier in PGA mode, each in its own deck at the same corner. The fraction of OUT that reaches inn_i and the closed-loop slope are

    beta      = tap ratio x Rtot / (Rtot + Ron)
    OUT / INP = (1 - k) / (beta + 1 / A0)

with the tap ratio (tap - PGA_REF) / (ladder top - PGA_REF) of the ladder alone, Rtot the ladder from its top to PGA_REF, Ron SW_TOP's incremental resistance between the two levels of OUT at which a slope is taken, A0 the open-loop gain with the ladder and 25 kOhm on OUT, and k the change of inp_i - inn_i for each volt of input common mode. To first order the error is the sum of four terms:

| Term | Gain error |
|---|---|
| Ladder | 1 / (G x tap ratio) - 1 |
| SW_TOP | Ron / Rtot |
| Loop gain | -1 / T0, with T0 = A0 beta |
| Common mode | -k |

The common-mode term is needed because the input common mode of a noninverting stage moves with INP, so k enters at every gain. It grows as INP nears the bottom of the input range, and at G = 64 with PGA_REF at 0.35 V, where INP sits near 0.37 V, it is larger than the loop-gain term.

Ron is taken along the operating line, not as SW_TOP's static resistance. SW_TOP's drop rises faster than the ladder current near its worst level, so the incremental resistance there is well above the static one that benches/pga_gain.sp reports.

### PGA benches

The model bench pga_model (model/pga_bench.py) runs two decks of benches/model and the transistor deck benches/pga_gain.sp in one folder with signoff's header and netlist, with PGA_REF at the bottom of its range (ref_end = 0).

| Deck | What it gives |
|---|---|
| pga_ladder.sp | the ladder cell alone between ideal sources: the tap ratios at mid-scale against the G = 1 tap, which reads the ladder top, Rtot, SW_TOP's drop and current with the top swept from 0.05 V to VDDA - 0.05 V and PGA_REF held, and a lone unit's head and body |
| pga_amp.sp | the amplifier in PGA mode into 100 pF || 25 kOhm: at G = 1 a small signal on INP at the middle of each slope of the transistor bench (k), and at G = 64 a Tian probe between OUT and the ladder at 1 Hz with OUT at mid-scale and at SW_TOP's worst level (A0) |
| pga_gain.sp | the transistors' gain error at each gain and SW_TOP's worst level |

- The amplifier deck runs after the transistor deck, because it takes SW_TOP's worst level from it.
- A0 comes from G = 64, whose INP lies near that of G = 16 and G = 32. At the lower gains the input common mode is higher, but 1/T0 is then below 0.01 %.
- At G = 1 OUT follows INP, so the slope of inp_i - inn_i holds 1/A0 as well as k, and 1/A0 is taken out.
- The offset moves OUT off each level by G times the input error. The shift that the run at G = 64 shows is scaled to each gain before Ron is read, because near SW_TOP's worst level Ron changes by several ohms over 0.1 V.
- At each gain the model takes the worse of the two levels, as the transistor bench does, and the row pga_model_agreement holds the largest difference over the seven gains within ±0.03 pp.

### At tt_3v3_27

`signoff sim signoff/gastrimamp.toml pga_model --corner tt_3v3_27` on the working tree over commit 3636866 compared the model with the transistors on the extracted ladder and core, nominal devices, with SW_TOP's worst level at 2.465 V. The bench took 4 min 35 s, 3 min of it the transistor deck.

| G | 1 | 2 | 4 | 8 | 16 | 32 | 64 |
|---|---|---|---|---|---|---|---|
| Model's worse level | worst | worst | mid | mid | mid | worst | worst |
| Model (%) | 0.058 | 0.058 | 0.068 | 0.085 | 0.102 | 0.119 | 0.124 |
| Transistors (%) | 0.061 | 0.060 | 0.068 | 0.087 | 0.098 | 0.125 | 0.112 |
| Difference (pp) | -0.003 | -0.001 | 0.000 | -0.002 | +0.004 | -0.006 | +0.012 |

The row pga_model_agreement read +0.012 pp, at G = 64. There the terms are +0.071 % from SW_TOP (94 Ohm incremental between 2.28 V and 2.48 V, against 61 Ohm static at its worst level), -0.045 % from the loop gain (A0 = 103.1 dB), +0.098 % from the common mode and -0.0004 % from the ladder. The recorded case tests/cases/model_pga/tt_nominal is this run.

### Unit mismatch

The spread comes from 10,000 draws of the 67 units (seed 1). Each unit's sigma follows the kit's res_high_po subcircuit, read from models_resistors.spice: the body's sheet resistance moves by 2.06 %um / sqrt(W L) and the single head's by 6.3 % / sqrt(W), both with the drawn W = 5.73 um and L = 35 um, and the head and body resistances come from a lone unit in the ladder deck. That gives 0.160 % for one unit at tt_3v3_27. G = 1 takes the whole ladder and has no spread.

| G | 1 | 2 | 4 | 8 | 16 | 32 | 64 |
|---|---|---|---|---|---|---|---|
| 3 sigma, model draws (%) | 0 | 0.059 | 0.102 | 0.152 | 0.209 | 0.264 | 0.243 |
| 3 sigma, 60 ladder samples (%) | 0 | 0.065 | 0.098 | 0.157 | 0.210 | 0.264 | 0.287 |

In the draws G = 32 spreads most, since its lower segment is the single tap32 unit above Rg, and Rg's two series pairs in parallel have half a unit's sigma. The samples are the ladder deck run by hand on the extracted ladder at tt_3v3_27 with the kit's mismatch switch on (MC_MM_SWITCH = 1) and seeds 1 to 60, and their tap ratios move between samples, as they must before a spread is trusted. With 60 samples each sigma is known to about 9 %, so G = 64 lies two of those above the draws, G = 2 one, and the others within half of one.

## Use

- `make model C=tt_3v3_27 SEEDS=4` runs the model bench with nominal devices and with four samples at one corner through signoff sim and writes build/model/C/parameters.json and report.md.
- `make cases` types the logic bench's cases (tests/cases/logic_model.txt) from the fits in build/model, copying each corner's nominal fit into tests/cases/model first.
- `python3 model/bench.py --refit FOLDER` fits a finished run folder again without simulating, and `python3 model/pga_bench.py --refit FOLDER` does the same for the PGA model.
- `signoff sim signoff/gastrimamp.toml pga_model --corner tt_3v3_27` runs the PGA model bench at one corner, about 5 minutes, most of it the transistor deck.
- `python3 model/cases.py --record FOLDER LABEL` and `python3 model/pga_bench.py --record FOLDER LABEL` copy a nominal run into tests/cases/model/tt_nominal and tests/cases/model_pga/tt_nominal, which the pytest cases fit again.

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
| parts.sp | input noise from 10 Hz to 10 MHz, the DC loop gain by a Tian probe at 1 Hz, and lone kit devices at the core's bias (a pair finger, the load with its resistor, a DAC unit) for gm and current |

The threshold bench injects the residue into V1 as the decide bench does. The residue that it reads at code 32 with the half-step unit equals the DAC deck's to the printed digit, which ties the two decks together.

## Noise and mismatch

ngspice's transistors are silent in transient, so the prediction compared with the transistors is noiseless. The noise enters only the model's own draws, as an estimate from .noise of the follower in normal mode:

- noise from 33 kHz (one over the 30 us search) to 250 kHz (one over twice the 2 us decision) is drawn anew for each decision;
- noise from 10 Hz to 33 kHz is drawn once for a whole search, because it holds still while the six trials run.

Mismatch uses the kit's threshold coefficients (12 mV um for the thick-oxide pMOS, 8.2 mV um for the nMOS), the drawn areas and gm/Id of lone kit devices at the same bias:

- the pre-trim offset takes the pair (eight fingers of W = 20, L = 2 a side) and the load (W = 32, L = 8, referred to the input by its degenerated gm over gm1);
- each DAC unit (W = 0.5, L = 20) gets its own current error through its gm/Id, and a bit of 2^k units gets 1/sqrt(2^k) of it;
- every unit shares the error of the trim reference in the bias block, which sets them all: the replica pair's offset against the 33 mV between its gates, its nMOS mirror (W = 4, L = 4), the 1:8 copy of the difference current (eight fingers of W = 1, L = 4 against one) and the sixteen unit references. This shared part is about 5.6 % of the step at tt_3v3_27, against 0.4 % from the 63 units themselves (model bench, extracted core, run R3 of the README).

The threshold is held at its fitted value, and the mismatch of the rest of the bias block and of the load resistors is left out. The 10,000 draws at each corner (seed 1) are written to offset_draws.txt in the bench's folder and summarised by rows model_outside and model_sigma.

## Against the seeds

In run R3 the eight CI seeds of the whole circuit (row offset_pretrim) gave a pre-trim offset of -0.61 mV mean and 1.54 mV rms at tt_3v3_27 (-0.82 and 1.50 mV at ss_2v7_m40, -0.44 and 1.60 mV at ff_3v6_105), where the nominal devices give -1.31 mV and the kit coefficients with the pair's and the load's areas give 0.98 mV rms. The devices that the model leaves out (the FBS and its replica, the second stage) are the likely rest, though they were not simulated apart, and one seed sits near -3.8 mV at every corner. The model's draws are therefore narrower than the circuit's in pre-trim offset. This barely touches the calibrated offset, since the trim span (about ±16 mV) covers every seed many times over and the residue after rounding depends on the step, not on where the offset started.

The step is held against the seeds by `make model`, which prints the kit-coefficient estimate (reference and units) beside the spread of the fitted steps. Two seeds at tt_3v3_27 (`make model C=tt_3v3_27 SEEDS=2` in the working tree, extracted core) gave steps of 0.466 mV and 0.538 mV around the nominal 0.509 mV, against an estimate of 5.6 % rms, and two at ss_2v7_m40 (`make model C=ss_2v7_m40 SEEDS=2` on a clean clone of f4ba9ad) gave 0.555 mV and 0.475 mV around 0.518 mV, against 6.0 %. So with mismatch the step leaves the 0.45 mV to 0.55 mV that row trim_step holds on nominal devices. With a linear DAC the rounding leaves at most half a step, 0.28 mV for a 0.555 mV step, and both seeds agreed with the model within 0.03 mV.

## Step spread left out of the first draws

The first cut of the draws gave each DAC unit its own current error and nothing else, which puts the step's spread at 0.4 %. The two seeds at tt_3v3_27 above then showed about 7 %. The cause is that every unit copies one reference, the replica pair with its mirror, the 1:8 copy and the unit references, so their mismatch moves all units together. The fix puts that shared part into the draws from the same kit coefficients and the gm/Id of lone devices at the reference's bias (parts.sp), which brings the estimate to 5.6 % to 6 %.

## Use

- `make model C=tt_3v3_27 SEEDS=4` runs the model bench with nominal devices and with four samples at one corner through signoff sim and writes build/model/C/parameters.json and report.md.
- `make cases` types the logic bench's cases (tests/cases/logic_model.txt) from the fits in build/model, copying each corner's nominal fit into tests/cases/model first.
- `python3 model/bench.py --refit FOLDER` fits a finished run folder again without simulating.

# Input-noise attempts

The noise_1k stretch row asks for at most 60 nV/rtHz at the input at 1 kHz. It is judged on the noise bench (benches/noise.sp): the follower at 0.5 V into 100 pF || 25 kOhm, normal mode at the reset code, calibration switches open. The first landing read 280 nV/rtHz, and three attempts followed. Every figure below comes from `signoff sim --schematic` in a checkout of the state named, with the project's own benches: en_nv from the noise bench, contributions from the noise_parts bench, and the other rows from the loop and slew benches. No state was run on an extracted layout.

## Reading the contribution tables

benches/noise_parts.sp is the noise bench's circuit with ngspice's per-generator noise vectors switched on. It sums each device over its fingers and prints its share of the output noise power at 1 kHz, the input density that share alone would give (en_nv times the square root of the share), and the part of the device's own power that is flicker noise. In every state its en_nv equals the noise bench's (279.92, 181.69, 84.159 and 61.403 nV/rtHz at tt_3v3_27).

In every state 33 parts read nan: the calibration block's logic and switch nMOS that are fully on with no drain-source voltage, and the HSB's gdum inverter nMOS. An operating-point run of attempt 3 at tt_3v3_27 shows all 33 with Vgs at VDDA and Vds below 0.1 uV. A nan is the square root of a negative noise power (the kit's thermal noise model, see toolnotes.md). The finite shares add up to 100.000 % in every run, so the negative power is below 0.001 % and does not move en_nv.

Device names are those of the schematic. Mb1, Mb2 and Mb3 (Rvsrc from attempt 2) are the bias block's replica copies of Mc1, Ma and Mc2 (Rc2).

## Start: first landing (1940fe0)

The load was W=8 L=2 with its sources on VSS, Ma eight fingers of W=12 L=1, Mc2 eight fingers of W=22 L=8 held at the knee of its saturation by the replica, and the pair four fingers a side of W=20 L=1.

en_nv = 279.9 nV/rtHz at tt_3v3_27.

| Device | Share (%) | At the input (nV/rtHz) | Flicker (%) |
|---|---|---|---|
| Load, V1 side | 31.2 | 156.3 | 99 |
| Load, diode | 30.3 | 154.0 | 99 |
| Ma | 14.5 | 106.5 | 100 |
| Mb2 | 14.2 | 105.6 | 100 |
| Mc2 | 2.4 | 43.3 | 73 |
| Mb3 | 2.4 | 42.9 | 73 |
| Pair, each side | 1.45 | 33.7 | 93 |
| Mc1 | 0.96 | 27.4 | 56 |
| Mb1 | 0.94 | 27.1 | 56 |

Flicker noise was 97 % of the output power.

## Attempt 1: degenerated, longer load (c72ea0d)

The load carried the first-stage current at a gm/Id close to the pair's, so its flicker noise reached the input almost undivided. V1 is set by the second-stage input, so the load geometry is free. Both load devices went to W=16 L=4 with 15 kOhm of res_high_po (W=1.41 L=60, about 90 mV) in each source. Degeneration and length lower the flicker current without a large gate on the mirror node, whose pole sits near the unity-gain frequency.

en_nv = 181.7 nV/rtHz at tt_3v3_27.

| Device | Share (%) | At the input (nV/rtHz) | Flicker (%) |
|---|---|---|---|
| Ma | 35.1 | 107.7 | 100 |
| Mb2 | 34.5 | 106.8 | 100 |
| Mc2 | 5.8 | 43.8 | 73 |
| Mb3 | 5.7 | 43.4 | 73 |
| Pair, each side | 3.4 | 33.7 | 93 |
| Load, V1 side | 3.3 | 32.8 | 97 |
| Load, diode | 3.1 | 31.9 | 97 |
| Mc1 | 2.3 | 27.7 | 56 |
| Mb1 | 2.3 | 27.4 | 56 |

The load fell from 155 to 32 nV/rtHz a device. Ma and its replica were now 70 % of the power.

## Attempt 2: Rc2 in place of Mc2 (e5165fe)

Mc2 worked at its knee, so Va was a low impedance and the flicker noise of Ma's gate and of the replica turned into current in V1 with little loss. The FBS current now sinks through Rc2 (res_high_po W=1.41 L=70, 16 kOhm, Va near 0.55 V), and the replica through its copy Rvsrc in place of Mb3. Va is then a high impedance against Ma's gate, and gate noise reaches V1 divided by Rc2. Ma and Mb2 went to eight fingers of W=24 L=2 against their own flicker noise, and Rc1 (W=1.41 L=80) between Mc1 and FBS drops about Va, so Mc1 sees the drain voltage of its replica.

en_nv = 84.2 nV/rtHz at tt_3v3_27.

| Device | Share (%) | At the input (nV/rtHz) | Flicker (%) |
|---|---|---|---|
| Pair, each side | 16.0 | 33.7 | 93 |
| Load, V1 side | 15.2 | 32.8 | 97 |
| Load, diode | 14.3 | 31.9 | 97 |
| Mc1 | 10.4 | 27.1 | 56 |
| Mb1 | 10.2 | 26.9 | 56 |
| Mb2 | 5.7 | 20.1 | 98 |
| Ma | 5.4 | 19.6 | 98 |
| Rc2 | 1.4 | 9.9 | 0 |
| Rvsrc | 1.3 | 9.7 | 0 |

Ma and Mb2 fell from 107 to 20 nV/rtHz. The first stage (pair, load and load resistors) was now 62 % of the power.

## Attempt 3: larger pair, load and Mc1 (2b3745d, main)

The pair went to eight fingers a side of W=20 L=2 (gm1 near 90 uS), the load to W=32 L=8 with the same resistors, and Mc1 and Mb1 to twelve fingers of W=40 L=12. C1 went from 18 um to 12 um (0.3 pF), because the larger pair adds capacitance on V1. Ca became four units of 1.5 pF and Cm two units of 0.97 pF, which the MIM generator can draw. Main also carries the bandgap-referred bias block (trim string, ical and cascoded DAC units), so this state's figures include it.

en_nv = 61.4 nV/rtHz at tt_3v3_27.

| Device | Share (%) | At the input (nV/rtHz) | Flicker (%) |
|---|---|---|---|
| Mc1 | 15.0 | 23.8 | 36 |
| Mb1 | 14.8 | 23.6 | 36 |
| Mb2 | 12.2 | 21.4 | 98 |
| Ma | 11.6 | 20.9 | 98 |
| Pair, V1 side | 9.3 | 18.7 | 78 |
| Pair, mirror side | 9.3 | 18.7 | 78 |
| Load, V1 side | 7.9 | 17.2 | 87 |
| Load, diode | 7.6 | 17.0 | 87 |
| Rc2 | 2.9 | 10.5 | 0 |
| Rvsrc | 2.8 | 10.3 | 0 |
| Load resistors, each | 1.2 | 6.6 | 0 |
| HGB sink and input (xsink2, xin2) | 2.2 | 9.1 | 99 |

Flicker noise fell to 66 % of the output power. The pair and the load halved in density, Mc1 and Mb1 fell from 27 to 24 nV/rtHz, and Ma and Mb2 rose slightly, from 20 to 21 nV/rtHz.

## Rows moved

Loop and slew benches at tt_3v3_27, schematic. Phase margins are in degrees, and the inner margin is the worst of the three loads.

| State | en_nv (nV/rtHz) | Gain (dB) | UGB (MHz) | PM 30 pF | PM 100 pF | PM 180 pF | Inner | Slew (V/us) |
|---|---|---|---|---|---|---|---|---|
| Start | 279.9 | 102.3 | 3.16 | 88.2 | 78.9 | 61.3 | 57.2 | 1.26 |
| Attempt 1 | 181.7 | 102.4 | 3.09 | 84.6 | 75.2 | 57.9 | 57.3 | 1.26 |
| Attempt 2 | 84.2 | 103.3 | 2.91 | 87.8 | 80.2 | 58.9 | 47.3 | 1.25 |
| Attempt 3 | 61.4 | 104.3 | 2.50 | 79.6 | 74.5 | 63.3 | 48.2 | 1.25 |

- Attempt 1 cost about 3.5 degrees at 100 pF and at 180 pF.
- Attempt 2 took 10 degrees off the inner margin (at 180 pF), gave back 5 degrees at 100 pF and added 1 dB of gain.
- Attempt 3 lowered the unity-gain frequency by 0.4 MHz, gained 4.4 degrees at 180 pF and lost 5.7 degrees at 100 pF.

Slew did not move. The earlier states were not run at ss_2v7_m40 or ff_3v6_105.

## State of noise_1k

Attempt 3 is the best design. On the schematic it holds every binding row that has been run on it, at every corner:

| Row | Bench | Worst figure | Where |
|---|---|---|---|
| gain_dc | loop | 100.9 dB | ff_3v6_105 |
| ugb | loop | 2.40 MHz | ss_2v7_m40 |
| pm_100p | loop | 69.8 deg | ff_3v6_105 |
| pm_30p_180p | loop | 51.6 deg | ff_3v6_105, 180 pF |
| pm_inner | loop | 47.4 deg | ss_2v7_m40, 180 pF |
| stable_step | step | 0 % | every corner and load |
| slew | slew | 1.03 V/us | ss_2v7_m40 |

The offset, calibration, decision, quiescent-current and trim rows (whole, decide, idle, trimstep, vddshift, vcm and biasup benches) were not run on this design in this record. The idle bench did not run here because the d_cosim library (build/cosim/trim_sar_cosim.so) was not built in this worktree.

noise_1k reads 61.4 nV/rtHz at tt_3v3_27, 52.2 at ss_2v7_m40 and 74.5 at ff_3v6_105, so it is met at ss_2v7_m40 only. At tt_3v3_27 the output noise power must fall by 4.5 %, and at ff_3v6_105 by 35 %.

Contributions of attempt 3 at ff_3v6_105:

| Device | Share (%) | At the input (nV/rtHz) | Flicker (%) |
|---|---|---|---|
| Mb2 | 14.9 | 28.7 | 98 |
| Ma | 14.2 | 28.0 | 98 |
| Mc1 | 13.7 | 27.5 | 30 |
| Mb1 | 13.5 | 27.3 | 30 |
| Load, V1 side | 7.9 | 21.0 | 84 |
| Pair, each side | 7.7 | 20.7 | 73 |
| Load, diode | 7.7 | 20.6 | 85 |
| Rc2 | 3.4 | 13.6 | 0 |
| Rvsrc | 3.2 | 13.4 | 0 |

The FBS and its replica (Mc1, Mb1, Ma, Mb2, Rc2 and Rvsrc) make 59 % of the power at tt_3v3_27 and 63 % at ff_3v6_105. All of it enters V1 as a current and is divided by gm1 alone. An operating-point run of the same circuit gives the figures behind this:

| Quantity | tt_3v3_27 | ff_3v6_105 |
|---|---|---|
| gm1, one side of the pair | 89.5 uS | 79.1 uS |
| FBS current | 33.6 uA | 31.7 uA |
| gm of Mc1, twelve fingers | 297 uS | 258 uS |
| gm of Ma, eight fingers | 571 uS | 436 uS |
| Load gate capacitance on the mirror node | 1.09 pF | 1.07 pF |

- Mc1 and Mb1 are mostly thermal noise. Mc1 runs at gm/Id near 9, so its gm is over three times gm1, and its drain noise current goes straight into V1. Mb1's noise current moves vga, and Ma copies it into V1 one for one.
- Ma and Mb2 are flicker noise of their gates, turned into current through Rc2 and Rvsrc.
- The pair works in weak inversion (Vgs within 10 mV of Vth at tt_3v3_27), so more width gives it almost no more gm1. gm1 grows only with the 10 uA tail current.
- From tt_3v3_27 to ff_3v6_105 gm1 falls by 12 % and the temperature rises from 300 K to 378 K, which raises every contribution that reaches V1 as a current.

## What a further step would cost

The savings below are estimates from the ff_3v6_105 table. None of these changes was simulated.

- Degenerate Mc1 and Mb1 with res_high_po, as the load is. With a source resistor of twice 1/gm, and taking the channel noise factor as 2/3, their thermal power falls to about 0.45 of its value and their flicker power to a ninth, which saves about 18 % of the output power. The resistor drops about 0.23 V. Mc1 and Mb1 share pbias with the tail, so they would need wider fingers or a gate bias of their own to keep 33.6 uA, on top of the 11,500 um2 of gate they already have. Their headroom at ss_2v7_m40 would need a check.
- Halve the flicker power of Ma and Mb2 by doubling their gate area, which saves about 14 %. gma must stay above 5 gm1, and it is only 5.5 gm1 at ff_3v6_105, so the width must double with the length. That doubles Ma's drain capacitance on FBS, which is V1. The pole on V1 then moves down, against an inner margin of 47.4 degrees (limit 40).
- Double the load's area, which saves about 6.6 %. The mirror node would carry about 2.2 pF of gate instead of 1.09 pF. With the load's degenerated gm near 32 uS, its pole would move from about 4.7 MHz to about 2.3 MHz, below the 3.0 MHz unity-gain frequency at 180 pF and ff_3v6_105, where pm_30p_180p already reads 51.6 degrees.

The three steps together would save about 39 % against the 35 % needed at ff_3v6_105, so none of them alone is enough. The other way is more tail current. Twice the tail would nearly double gm1 and cut the FBS and resistor contributions at the input to about a quarter of their power. The pair's own flicker noise would stay as it is, and the load's would rise with its gm. The unity-gain frequency would rise with gm1, so Ca, Cm and C1 would have to grow to hold the margins. Doubling Ca and Cm alone adds about 8 pF of MIM, or 4,000 um2. The trim DAC's replica pair, whose unit current follows gm1, would have to follow as well, so every row would need to be run again.

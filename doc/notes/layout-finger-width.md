# Finger widths of the drawn core

The first drawing split wide devices into fingers of 10 um to 12 um (the pair as W=10 fingers, the load as W=4, Mf, M301 and its clamp reference as ten W=10 fingers, Mc1 and Mc2 as W=10 and W=11). LVS matched, because parallel fingers are merged, but the follower's DC point moved (core_gain, extracted, first drawing, against the schematic):

| Corner | OUT at 0.5 V in, drawn | OUT, schematic | Gain, drawn | Gain, schematic |
|---|---|---|---|---|
| tt_3v3_27 | 0.4950 V | 0.4995 V | 101.62 dB | 102.26 dB |
| ss_2v7_m40 | 0.4942 V | 0.4993 V | 102.19 dB | 102.78 dB |
| ff_3v6_105 | 0.4955 V | 0.4998 V | 97.00 dB | 97.63 dB |

The kit's g5v0d10v5 models are binned in W (bins end at 7, 10, 15, 20 and 100 um), and Magic extracts each finger as one device of the finger's width. The fingers therefore took other model bins than the schematic's devices. The load's fingers became equal in width to the W=4 second-stage input, which the schematic sizes apart, and the Mc1 and Mc2 fingers no longer matched the bias block's replica, which is still simulated from its W=40, W=12 and W=22 schematic devices. Which device moved the DC point most was not isolated.

Every finger is now drawn at its schematic device's width, and the extracted core gives the schematic's figures.

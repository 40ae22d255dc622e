# PGA model against the gain bench at ss_2v7_m40

Row pga_model_agreement holds the model's nominal gain error within ±0.03 percentage points of the transistors' at every gain. In the first sign-off of the PGA (`make test` in the working tree at commit dd85eff, run R4 of the README) it was met at tt_3v3_27 (-0.014 pp, G = 64) and ff_3v6_105 (+0.006 pp, G = 1) and missed at ss_2v7_m40 by 0.003 pp: +0.033 pp at G = 64, where the other six gains agree within 0.014 pp.

The miss comes from the transistor figure, not from the model. The gain bench reads OUT on transient staircases (doc/notes/bench-pga-gain-dc.md), and at G = 64 its figure moves by more than the window when only the bench's numerics change. Runs of the same deck at ss_2v7_m40 with PGA_REF at 0.35 V, on the same netlist, with ngspice outside the sign-off:

| Attempt | G = 64 hold | reltol | OUT span | G = 64 error |
|---|---|---|---|---|
| 1, first cut | 48 us (10 time constants) | 1e-5 | 0.2 V | +0.144 % |
| 2, sign-off deck | 72 us (15 time constants) | 1e-5 | 0.2 V | +0.080 % |
| 3 | 200 us | 1e-5 | 0.2 V | +0.142 % |
| 4 | 72 us | 1e-6 | 0.5 V | +0.090 % |

The model gives +0.113 % there, from SW_TOP (+0.103 %), the loop gain (-0.047 %) and the input common mode (+0.057 %). The spread of about 0.06 pp is 120 uV at OUT, or 2 uV at the input, and does not shrink with a longer hold or a tighter tolerance, so it is not a settling error of one time constant. At tt_3v3_27 the DC-sweep version of the bench gave +0.127 % at G = 64 against +0.112 % and +0.137 % from two staircase decks. DC points of this circuit each need gmin stepping and take 8 s, which is why the bench runs staircases.

The row stays in signoff/pending with its best figure until the transistor figure at G = 64 is repeatable to a few thousandths of a percent, most likely from DC points or .tf at each level.

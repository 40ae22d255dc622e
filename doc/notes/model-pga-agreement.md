# PGA model against the gain bench

The gain model (model/gain.py, model/pga_bench.py) is fitted at each corner from the ladder alone, the amplifier in PGA mode and the transistor gain bench in the same run, and gives the gain error at every gain and level of OUT as the sum of four terms: the ladder's tap ratio, SW_TOP's incremental resistance over the whole ladder, the finite loop gain and the input stage's common-mode error. The amplifier bench runs at exactly the INP values that the gain bench printed for each point, and SW_TOP's resistance is taken along the ladder's load line at the level of OUT that the gain bench reached. Row pga_model_agreement holds the model's nominal gain error within ±0.03 percentage points of the transistors' at every gain and both levels, with PGA_REF at 0.35 V.

## Agreement since the gain bench reads operating points

Runs `signoff sim signoff/gastrimamp.toml pga_model --corner CORNER --samples 0` on the working tree over commit 0a8e077, nominal devices, extracted core and ladder (folders build/work_pga/new_model_CORNER). Model and transistor figures are each at the worse level of the model at that gain.

| Corner | Worst difference | At | Model at G = 64 | Transistors at G = 64 |
|---|---|---|---|---|
| tt_3v3_27 | -0.0010 pp | G = 64, mid-scale | +0.1057 % | +0.1067 % |
| ss_2v7_m40 | -0.0010 pp | G = 64, worst level | +0.0783 % | +0.0790 % |
| ff_3v6_105 | -0.0016 pp | G = 32, worst level | +0.2558 % | +0.2570 % |

The row is met at every corner, with 0.028 pp to spare. The model now reads about 0.001 pp low at the high gains at every corner, the same sign everywhere, which is the size of the second-order terms that the four-term sum leaves out.

## The miss of the staircase bench

In the first sign-off of the PGA (run R4 of the README) the row was met at tt_3v3_27 (-0.014 pp, G = 64) and ff_3v6_105 (+0.006 pp, G = 1) and missed at ss_2v7_m40 by 0.003 pp: +0.033 pp at G = 64, where the other six gains agreed within 0.014 pp. The miss came from the transistor figure, which the gain bench then read from transient staircases. Runs of that deck at ss_2v7_m40 with PGA_REF at 0.35 V, on one netlist, with ngspice outside the sign-off:

| Attempt | G = 64 hold | reltol | OUT span | G = 64 error |
|---|---|---|---|---|
| 1, first cut | 48 us (10 time constants) | 1e-5 | 0.2 V | +0.144 % |
| 2, sign-off deck | 72 us (15 time constants) | 1e-5 | 0.2 V | +0.080 % |
| 3 | 200 us | 1e-5 | 0.2 V | +0.142 % |
| 4 | 72 us | 1e-6 | 0.5 V | +0.090 % |

The model gave +0.113 % there. The spread of about 0.06 pp is 120 uV at OUT and did not shrink with a longer hold or a tighter tolerance. The bench now reads the small-signal gain from operating points (doc/notes/bench-pga-gain-dc.md), whose G = 64 figure holds within a few thousandths of a percent when only the tolerance changes, and the staircase bench's G = 64 figure at ss_2v7_m40 (+0.080 %) turns out to have been close to the operating-point figure (+0.079 %).

## Nominal error with the mismatch spread

Row pga_gain_3sigma adds to the model's nominal error at each gain (the worse level) its 3-sigma spread over 10,000 draws of ladder unit mismatch, on the side where the nominal error lies, and holds the worst gain within ±0.5 %. Same runs as above.

| G | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 |
|---|---|---|---|
| 1 | +0.068 | +0.155 | +0.066 |
| 2 | +0.115 | +0.111 | +0.118 |
| 4 | +0.170 | +0.174 | +0.180 |
| 8 | +0.237 | +0.241 | +0.265 |
| 16 | +0.312 | +0.307 | +0.376 |
| 32 | +0.376 | +0.360 | +0.488 |
| 64 | +0.348 | +0.320 | +0.4997 |

The terms of the model at G = 64, OUT at mid-scale, in percent:

| Term | tt_3v3_27 | ss_2v7_m40 | ff_3v6_105 |
|---|---|---|---|
| Ladder, nominal tap ratio | -0.000 | -0.001 | 0.000 |
| SW_TOP | +0.039 (51 Ohm) | +0.065 (95 Ohm) | +0.041 (48 Ohm) |
| Finite loop gain | -0.039 | -0.045 | -0.056 |
| Input common mode | +0.106 | +0.058 | +0.271 |
| 3 sigma of unit mismatch | 0.243 | 0.242 | 0.244 |

At ff_3v6_105 the sum at G = 64 is +0.4997 %, inside the limit by 0.0003 pp, which is less than the model's own 0.0012 pp offset from the transistors there: the transistors' nominal (+0.2570 %) with the same spread gives +0.501 %. The row therefore has no margin at that corner. The common-mode term of the input stage near the bottom of its range (+0.27 %) is the part that must come down.

# PGA gain bench, gain from operating points

The gain bench (benches/pga_gain.sp) reads the closed-loop gain at each gain code and level of OUT as the small-signal gain at 1 Hz, four decades below the lowest closed-loop pole, from the operating point at that level. Each `ac` run keeps its operating point as a plot of its own (`keepopinfo`), so one operating point gives both the level that OUT reached and the gain there. There are 14 points: G = 1 to 64 with OUT at mid-scale and at SW_TOP's worst level.

- SW_TOP's worst level comes from a lone copy of the ladder at G = 1, whose top and bottom are ramped together over 100 us with 1 V across it. The peak of its resistance is flat over about 40 mV, so it is taken as the vertex of a parabola through the highest point of a uniform 0.5 us grid and its two neighbours.
- The amplifier runs at the reset code, so the input offset (a few millivolts) would move OUT up to 0.26 V off its level at G = 64. The offset found at each gain, (OUT - PGA_REF) / gain - (INP - PGA_REF), sets INP for the next gain up, whose common mode lies closest to it. OUT then lands within 2 mV of its level at every gain, G = 32 and G = 64 included.
- INP is held at or below VDDA - 1.5 V, the top of the specified input range. At G = 1 that bound stops OUT at VDDA - 1.5 V at both levels at ss_2v7_m40, and at SW_TOP's worst level at tt_3v3_27 and ff_3v6_105. The first form of this bench held INP below VDDA - 1.3 V, the top of the input range measured on nominal devices, and in the sign-off run R6 mismatch sample 1 at ss_2v7_m40 read +0.587 % at G = 1 with INP at 1.4 V, where the pair's tail runs out of headroom. At 1.2 V the same two samples read +0.084 % and +0.055 % at G = 1 (signoff sim on the extracted core and ladder).
- The bench prints err_pct_mid_gN, err_pct_worst_gN, the level of OUT and INP at each point, err_pct_gN (the worse level) and err_pct (the worst gain). The gain model reads the levels and INP values, so it runs the amplifier at the same points.

## Operating points

Every operating point of the whole circuit needs gmin stepping. Newton from the junction defaults fails after its 100 iterations at every point, and the last Newton pass at the end of gmin stepping then converges, so the solution is found. The deck therefore sets these options:

| Option | Effect on one operating point at tt_3v3_27 |
|---|---|
| noopiter | skips the 100 Newton iterations that always fail, about 25 % less time |
| klu | halves the time of each gmin step |
| keepopinfo | the operating point of each `ac` run stays readable, so no separate `op` is run |

Figures from plain ngspice runs of one copy of the tt_3v3_27 deck with four `ac` runs at G = 64, alone on the machine with four other simulations beside it: 11.7 s with the defaults, 8.7 s with noopiter, 5.0 s with noopiter and klu. The gain read at 1 Hz was the same to eleven digits in all three, and with reltol at 1e-4, 1e-5 and 1e-6.

In a plain DC sweep of the bias block the note of the first cut found that Newton converged again once the diode-connected pMOS of the bandgap mirror (xbg_pdiode) was taken out, so the stall is in the bandgap loop. A cure at the circuit would sit in the bias block, outside this bench, and was not tried.

## Repeatability

Two runs that differ only in reltol (parameter tolerance, 1e-4 and 1e-6) give the G = 64 figures below, from `signoff sim signoff/gastrimamp.toml pga_gain --corner CORNER --samples 0 --at ref_end=0 --at tolerance=1e-4,1e-6` on the working tree over commit 0a8e077, nominal devices, extracted core and ladder (run folders build/work_pga/rep_CORNER).

| Corner | Level | reltol 1e-4 | reltol 1e-6 | Difference |
|---|---|---|---|---|
| ss_2v7_m40 | mid-scale | +0.0790351 % | +0.0790351 % | 0 |
| ss_2v7_m40 | SW_TOP's worst (1.7106 V, 1.71066 V) | +0.0779304 % | +0.0778592 % | 0.00007 pp |
| ff_3v6_105 | mid-scale | +0.25702 % | +0.25702 % | 0 |
| ff_3v6_105 | SW_TOP's worst (2.92169 V, 2.92161 V) | +0.19452 % | +0.194574 % | 0.00005 pp |

The figure at mid-scale does not move in its sixth digit. At SW_TOP's worst level the small difference comes from the level itself, which the lone ladder's transient finds 0.1 mV apart in the two runs.

## Earlier forms of the bench

The first cut took each gain code and input level as a point of one nested DC sweep at reltol 1e-6, and a run at tt_3v3_27 had not finished after 12 minutes, because every DC point fell back to gmin stepping (3.5 s to 10 s each). The second form held each gain code and input level on transient staircases, one operating point in all, and took the slope between two levels. Its G = 64 figure moved by 0.06 percentage points with the hold and the tolerance alone (doc/notes/model-pga-agreement.md), because the settling tail and the time-step error of 120 uV at OUT entered the slope, and at G = 32 and G = 64 OUT sat up to 0.26 V off the level it meant to test.

Three slips were found in the first runs of the present form:

- A `save` line for the lone ladder's ramp kept v(out) out of every later plot, so the first run read no gain at all. The gain points now add v(out) to the saved vectors.
- The worst level hopped by 14 mV between two runs that differed only in the ramp's time step, and moved the G = 64 figure by 0.006 pp (the gain error near that level changes by about 0.45 % a volt). Trapezoidal integration left a ripple of 0.1 Ohm on the lone ladder's resistance from the capacitive current, larger than the curvature of the flat peak. The ramp now runs with Gear integration and the peak is a parabola's vertex, and 0.2 us, 0.5 us and 1 us steps then agree within 0.2 mV.
- ngspice pastes a control variable as text, and `$&` of a vector keeps only as many digits as numdgt allows, so the figures stay as vectors in one plot of their own and read each run's plots by name.

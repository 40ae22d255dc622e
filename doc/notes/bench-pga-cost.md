# Cost of the PGA benches

The spec check gives pga_loop, pga_gain and pga_model 35 CPU-minutes in all. They take 12 runs of pga_gain (three corners by two PGA_REF ends nominal, and three corners by two mismatch samples), 21 runs of pga_loop (seven gains by three corners) and three runs of pga_model. Nearly all of their time goes to operating points of the whole circuit, each of which needs gmin stepping, and every `ac` run solves its operating point again.

The benches now cut that time without dropping a corner, sample, load, gain or PGA_REF end:

- pga_gain reads 14 operating points with one `ac` run each, and no transient staircase (doc/notes/bench-pga-gain-dc.md).
- pga_loop drops its separate `op` (the first `ac` run keeps its operating point for out_dc_v) and the closed-loop runs at 30 pF and 180 pF, whose bandwidths no row or document reads. It keeps the two Tian runs of the outer and the inner loop at every load, 13 `ac` runs in place of 15 and an `op`.
- Every deck of the three benches that simulates the whole circuit sets `noopiter` and `klu`, and the model's amplifier bench drops its two `op` runs as well.

## CPU time

Plain ngspice runs of copies of the decks (signoff's .spiceinit, one thread, /usr/bin/time, user seconds), on the working tree over commit 0a8e077 with the extracted core and ladder, on a machine shared with up to four other simulations. Decks of the other corners were the tt_3v3_27 decks with the corner's lines of the header.

| Run | Before, s | After, s |
|---|---|---|
| pga_gain, tt_3v3_27 | 132 | 29 |
| pga_gain, ss_2v7_m40 | 173 | 37 |
| pga_gain, ff_3v6_105 | 169 | 29 |
| pga_loop G = 1, tt_3v3_27 | 65 | 26 |
| pga_loop G = 64, tt_3v3_27 | 53 | 16 |
| pga_loop G = 1, ss_2v7_m40 | 124 | 40 |
| pga_loop G = 64, ss_2v7_m40 | 85 | 22 |
| pga_loop G = 1, ff_3v6_105 | 126 | 46 |
| pga_loop G = 64, ff_3v6_105 | 88 | 22 |
| pga_model amplifier deck, tt_3v3_27 | 84 | 31 |
| pga_model ladder deck, tt_3v3_27 | 10 | 10 |

Over the spec check, with gains 2 to 32 taken as the mean of G = 1 and G = 64 and the model's amplifier deck at the other corners scaled as the loop bench scales:

| Bench | Runs | Before, CPU-min | After, CPU-min |
|---|---|---|---|
| pga_gain | 12 | 31.6 | 6.3 |
| pga_loop | 21 | 31.6 | 10.0 |
| pga_model | 3 | 14.8 | 4.2 |
| Total | 36 | 78.0 | 20.5 |

## What was not changed

Newton from the junction defaults fails at every operating point of the whole circuit after its 100 iterations, while the last Newton pass at the end of gmin stepping converges from the stepped solution. A DC sweep of the bias block alone, in the first cut of the gain bench, converged again once the bandgap mirror's diode-connected pMOS (xbg_pdiode) was taken out, so the start-up guess of the bandgap loop is where Newton is lost. A cure in the bias block, such as a start-up state that Newton can leave, was not tried, since it is a change to the circuit. Raising itl1 to 2000 or changing reltol, abstol or vntol did not let the first Newton pass converge, and gminfactor at 100 saved nothing.

ngspice solves the operating point again in every `ac` run of a nonlinear circuit (`noopac` applies only to linear ones), so the loop bench's 13 runs still cost 13 operating points. Fewer frequency points would save little, because one operating point costs as much as some hundreds of frequency points. Taking the three loads from one set of runs by the compensation theorem, or dropping the inner loop at 100 pF, which no row reads, would save about a third more of the loop bench and needs a change of the post script's interface.

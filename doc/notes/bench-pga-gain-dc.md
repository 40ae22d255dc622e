# PGA gain bench, DC points too slow

The first cut of the PGA gain bench took each gain code and input level as a point of one nested DC sweep, with reltol at 1e-6. One run at tt_3v3_27 with signoff sim, on the extracted core and PGA cell, had not finished after 12 minutes. The figures below come from plain ngspice runs of copies of that run's deck and of the loop bench's, outside the sign-off.

- Every DC point of the whole circuit falls back to gmin stepping, from a cold start and from the solution of the point before alike. The same holds for the bias block alone, and for the loop bench when it is given a DC sweep. Taking out the diode-connected pMOS of the bandgap mirror (xbg_pdiode), outside the design, lets Newton converge again, so the bandgap loop is where it stalls. Each point costs 3.5 s to 10 s of the whole circuit.
- The tight reltol made it worse by an order of magnitude and bought nothing: at reltol 1e-4 and 1e-5 the loop bench's DC points agree to 1e-11 V.

The bench now runs two transients, one operating point each. The first ramps a lone copy of the ladder to find SW_TOP's worst level, the second holds each gain code and input level on staircases long enough for the closed loop to settle (15 time constants at G = 64). A run takes about 3 minutes at tt_3v3_27, against about 5 minutes for the 28 DC points at 8 s each.

Two slips on the way, both found in the first transient runs:

- The lone ladder's bottom first followed a B-source that jumped by 2 V at one instant, and the transient stopped there with a time step too small. It now follows a ramp of its own.
- A parameter in braces inside a B-source expression is pasted in as text, so `- {vdd - 1.3}` read as `- vdd - 1.3` and the clamp of INP never acted at G = 1 (the input was driven 0.5 V out of range and the gain read -41 %). Every parameter inside a B-source now sits in parentheses.

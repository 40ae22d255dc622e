# Decide-phase kick from the switch gate lines

The first full run on the extracted core (the clean-clone CI run of commit 248d5f0) failed the decision row at every corner: two wrong decisions of four, both negative quarter-step trials read high. On the schematic the same bench made no wrong decision.

## Cause

A copy of the decide bench that also prints V1 just before dec rises and 50 ns later gave the kick that the decide phase puts on V1, at tt_3v3_27:

| Core | V1 kick (mV) | wrong |
|---|---|---|
| schematic | +1.0 | 0 |
| extracted | -15.1 | 2 |

The extracted netlist had 8.5 fF between gsw (the SW_C gate line) and c1 (Mc1's drain, above Rc1), and 9.4 fF between gsw and varep. They came from neighbouring metal2 tracks in the channels: c1 sat next to gsw in the pMOS channel, and varep next to gsw in the nMOS channel. gsw falls by VDDA when the decide phase starts, so about 28 fC left c1. Mc1 is a current source, so that charge was drawn through Rc1 from FBS and V1, and V1 fell by about 15 mV. The comparator then turned high for a residue of -0.12 mV.

## Fix

The channel track order now keeps gsw, gdum and dec apart from c1, va, plate and varep, with a VSS track or an empty track and a static bias line (nbias, cref2) between them. The couplings of gsw to c1 and to varep are below 0.05 fF in the new extraction. The largest couplings of the switching lines to analog nets are now gsw to nbias (4.9 fF) and dec to cref2 (6.1 fF), both low-impedance bias lines.

The same copy of the decide bench on the extracted core, one corner at a time:

| Corner | V1 kick (mV) | wrong |
|---|---|---|
| tt_3v3_27 | +2.7 | 0 |
| ss_2v7_m40 | +0.4 | 0 |
| ff_3v6_105 | +3.2 | 0 |

The decide bench itself is unchanged. A line that swings the full supply must never run beside a high-impedance node of the first stage or the FBS.

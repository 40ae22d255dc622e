# Reads of the whole bench after DONE

The whole bench reads OUT twice after DONE, in windows of whole clock periods, and prints the offset from the later one (offset_mv), the earlier less the later (offset_settle_mv), and OUT at DONE less the later read, divided by the gain (done_error_mv). As a buffer the reads start 1 us and 3 us after DONE. In PGA mode the G = 64 loop settles with a time constant of 4.8 us (tt) to 6.3 us (ss, 105 C), so the reads start 10 us and 16 us after DONE. Each run stops shortly after its last read, and the stop is sized for DONE at edge 32 after EN as a buffer and edge 39 in PGA mode. All windows follow the measured EN and DONE.

With the logic that raises DONE one cycle after the ladder closes (edge 30), the PGA runs show the settling tail of design review finding G1 at every corner (signoff sim, nominal devices, extracted core and ladder):

| Corner | PGA_REF | offset_mv | offset_settle_mv | done_error_mv |
|---|---|---|---|---|
| tt_3v3_27 (EN at 12.3 us) | 0.35 V | 0.0435 | -0.0931 | -1.416 |
| ss_2v7_m40 | 0.35 V | -0.1210 | -0.1777 | -2.522 |
| ss_2v7_m40 | 1.2 V | 0.0061 | -0.1399 | -1.773 |
| ff_3v6_105 | 0.35 V | -0.0057 | -0.0882 | -1.371 |
| ff_3v6_105 | 2.1 V | 0.3165 | 0.2426 | 3.377 |

So done_error_pga misses, and pga_offset still carries up to about 0.1 mV of tail at the later read, until the logic adds the final follower phase and moves DONE to edge 39. As a buffer the same runs give done_error_mv of 0.0009 mV (tt_3v3_27 and ff_3v6_105) and 0.055 mV (ss_2v7_m40), and offset_settle_mv of 0.0001 mV.

In PGA mode no pre-trim offset is printed. INP waits at PGA_REF from the start, but the G = 64 loop can't settle from power-up before EN.

## Truncation tolerance

ngspice cuts trtol from 7 to 1 in any circuit with XSPICE parts, and the whole circuit holds the trim logic in d_cosim. The bench sets `xtrtol=7` and `noopiter` (doc/notes/bench-model-cost.md), which takes a calibration from 106 to 144 CPU-s down to 50 to 74 CPU-s. We ran every whole-bench condition of the sign-off at the three corners with nominal devices both ways (the sign-off run R6 and `signoff sim` of the changed deck). Ten of the eleven runs gave the same code, the same offset and pre-trim offset within 0.001 mV, done_error within 0.0005 mV and cal_time within 2 ns. In the eleventh (tt_3v3_27, G = 64, PGA_REF at 1.8 V) the offset sits half a step from a code boundary, where the last decision is made at almost no residue, and the search ended one code apart: code 34 and +0.295 mV against code 33 and -0.243 mV. Both are inside ±0.6 mV, and the row holds either way. Mismatch samples 1 and 2 at tt_3v3_27 in op-amp mode gave the same code, offset and pre-trim offset to every printed digit.

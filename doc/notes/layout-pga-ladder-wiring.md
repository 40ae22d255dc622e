# Wire resistance inside the ladder

The sign-off extracts capacitance only, so pga_ratio sees the units and SW_TOP but not the wires between units. A run of the same bench on a resistance extraction of the first drawing read tap ratio errors up to +0.15 % at G = 8, against -0.04 % with capacitance only (tt_3v3_27).

| Gain | Capacitance only | With wire resistance, first drawing | With wire resistance, metal4 twins |
|---|---|---|---|
| 1 | -0.0386 | -0.0427 | -0.0427 |
| 2 | -0.0392 | 0.0240 | -0.0167 |
| 4 | -0.0391 | 0.1082 | 0.0121 |
| 8 | -0.0390 | 0.1499 | 0.0257 |
| 16 | -0.0390 | -0.0525 | -0.0278 |
| 32 | -0.0389 | -0.0465 | -0.0211 |
| 64 | -0.0390 | -0.0833 | -0.0454 |

Figures in %, from `signoff sim` of pga_ratio at tt_3v3_27 on a copy of signoff/gastrimamp_pga.toml with parasitics = "rc", extracted.

## Cause

The interleaving gives each upper segment about the same total length of track, because a segment with half the units hops twice as far between them. The tap8 segment (four units, 8 kOhm) hops about 15 places (93 um) on each side and crosses 22 places between the halves, so by sheet resistance its tracks of 1.4 um metal2 added about 30 Ohm to it, 0.4 % of the segment. The error at a gain is the extra resistance below its tap against the whole ladder's, so G = 4 and G = 8 read high.

## Fix

Every track of the ladder channels has a metal4 twin of the same width, joined to it through via2 and via3 arrays at each jumper. A jumper within 1.5 um of a tap switch's metal3 drain keeps its metal2 landing only. The cell's size did not change, its DRC and LVS stay clean, and the worst gain moved from +0.150 % to -0.045 %.

We kept the interleaving. Bridging the tap4 and tap8 units in pairs would shorten their hops further, but it gives up the matching of G = 2 to 8 against a bowl-shaped gradient.

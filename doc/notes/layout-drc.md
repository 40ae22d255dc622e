# DRC failures while drawing the core

Three rules failed on the first drawings of the core. Each was found by `signoff run signoff/gastrimamp_core.toml --only drc,lvs` and fixed in layout/gastrimamp_core.tcl.

| Rule | Deck | Cause | Fix |
|---|---|---|---|
| capm.11, capm.2b_a | Magic, KLayout | The metal3 trunks stood 1 um from the capacitors' bottom plates, against 1.34 um and 1.2 um | Trunks now keep 2 um from every bottom plate |
| met1.3a | Magic | The pMOS ring bars were joined to the VDDA strap over their whole width, which made metal1 over 3 um wide, and the narrow DAC stubs on the strap's other edge fell within its halo | Ring bars join the straps through 0.8 um stubs |
| LU.3 | Magic | Mc1 as one eight-finger W=40 device left its middle fingers more than 15 um from the well tap | Mc1 is split into wells of a few fingers (now four wells of three L=12 fingers) |

The redraw to the current schematic (layout-core.md) met no new DRC failure. It was checked while drawing with Magic's full rules and the kit's KLayout deck run directly on build/layout/gastrimamp_core.gds, and signed off in run L2 of layout-core.md.

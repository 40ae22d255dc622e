# DRC failures while drawing the PGA cell

Four rules failed on the first drawings of gastrimamp_pga. Each was found by `signoff run signoff/gastrimamp_pga.toml --only drc,lvs` and fixed in layout/gastrimamp_pga.tcl.

| Rule | Deck | Cause | Fix |
|---|---|---|---|
| nwell.8 | Magic | The upright default pMOS of each shifter stood 1.4 um apart, and HV n-wells need 2.0 um even on one net | The stack pitch now leaves 2.1 um between the wells |
| met1.6, m1.6 | Magic, KLayout | The 1.8 V input devices (L = 0.15 um) have a gate contact at both ends, and the far one, with no wire on it, held less than 0.083 um2 of metal1 | A metal1 bar of 0.4 um is drawn over the far gate contact of every 1.8 V device |
| met3.2, m3.2 | Magic, KLayout | The drains of xg*_na and xg*_pa (both g*_a) landed 0.75 um apart on their track, with 0.25 um between their via pads | Two jumpers of one net that land within 1.2 um are joined on their own layer at the track |
| via2.2 | Magic, KLayout | The gate riser of the default stack landed 0.32 um from the source jumper of xg*_d, both gain_lv*, so the two via2 cuts nearly touched | The riser moved between the third and fourth default devices, and the script now stops when two vias of one net land closer than 0.6 um |

A first move of the riser, between the first and second default devices, made a loop in the band channel's constraints (gain_lv* had to lie both above and below g*_b), which the script reports before it draws anything.

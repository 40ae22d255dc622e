# SW_TOP body-switch drains off their wells

The first LVS of gastrimamp_pga failed with 88 nets in the layout against 86 in the schematic. Netgen reported two well nets of the layout, each with two MOS bodies and one drain (the deep n-well's isolated p-well and the n-well of the pMOS pair), and two lone drain nets, against top_pw and top_nw in the schematic, each with two bodies and two drains.

## Cause

The drains of xtop_nbs and xtop_pbs leave on metal3 jumpers left of the devices and drop to the metal2 lines that join the guard rings of SW_TOP (top_pw below the nMOS, top_nw above the pMOS). Those lines were drawn from the gate columns to the risers only, so they stopped about 1 um short of the jumpers. Each body switch then drove a net of its own, and the wells were joined only through xtop_nbo and xtop_pbo in the band.

## Fix

The well lines now start at the drain jumpers. LVS matches 218 devices and 12 ports, and the extracted netlist shows top_pw on the bodies of xtop_n and xtop_nbs and on the drains of xtop_nbs and xtop_nbo, so the isolated p-well is extracted as its own net.

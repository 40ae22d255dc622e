# PGA_REF shorted to VSS

A redraw of gastrimamp_pga failed LVS with "the ports VSS and PGA_REF are shorted (that net is the substrate's)", and the extraction, pga_ratio and the fault check could not run.

## Cause

The script named the place of the last dummy in a variable, and the loop that collects runs of neighbouring heads later used the same name for the run it was extending. The dummy ties were drawn after that loop, so one of them went to the last run collected, the bottom heads of Rg at places 35 and 36, and its metal1 jumper joined PGA_REF to the VSS strap.

## Fix

The dummy place and the run have their own names (last_unit, run). Run PG1 of layout-pga.md then passed LVS.

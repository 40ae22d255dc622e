# Calibration common mode

vcm_cal is ical through a res_high_po_0p35 in the calibration block, and the offset is trimmed at that level rather than at the user's 0.5 V. ical was a pMOS copy of pbias (5 uA from the fixed IBIAS), so vcm_cal followed the resistor's process spread and temperature coefficient.

## Failure

The vcm bench reads vcm_cal in the reset phase (operating point), then takes the follower offset in normal mode at that level and at 0.5 V. Before the fix, on the schematic:

| Corner | vcm_cal at -40 C | at 27 C | at 105 C | Largest offset error |
|---|---|---|---|---|
| tt | 0.521 V | 0.534 V | 0.559 V | 0.011 mV |
| ss, passives high | 0.572 V | 0.589 V | 0.617 V | 0.023 mV |
| ff, passives low | 0.470 V | 0.481 V | 0.502 V | -0.002 mV |

The offset error met 0.05 mV at these points, but only because the amplifier's DC common-mode rejection is high. The level was 117 mV off at its worst.

## Fix

ical is now a copy of one branch of the bandgap current in the bias block (see the note on the trim step over temperature, supply and passives), and the calibration block's resistor is 90 um, half of the bandgap's R1. vcm_cal is then the bandgap voltage times a resistor ratio of one poly.

| Corner | vcm_cal at -40 C | at 27 C | at 105 C | Largest offset error |
|---|---|---|---|---|
| tt | 0.534 V | 0.511 V | 0.480 V | -0.0043 mV |
| ss, passives high | 0.536 V | 0.513 V | 0.482 V | -0.0044 mV |
| ff, passives low | 0.533 V | 0.509 V | 0.479 V | -0.0044 mV |

vcm bench, schematic, at 2.7 V and 3.6 V at each temperature, worst of the two given. The level moves by less than 0.7 mV between 2.7 V and 3.6 V. The remaining ±30 mV is the bandgap's deliberate temperature slope, which keeps the trim step flat. The project row vcm_error holds the offset error within ±0.05 mV at every corner.

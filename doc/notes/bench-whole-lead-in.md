# Lead-in of the whole bench

The whole bench starts from zero supplies, and its pre-trim offset is read in the clock period before EN. To cut its cost, VDDA and IBIAS now ramp in 2 us and VCCD from 1 us to 3 us, where they took 10 us and 5 us to 15 us before. A first try put EN 3 us after the supplies (EN at 5.3 us). The buffer then read -1.35 mV to -1.72 mV in successive half periods instead of the settled -1.3081 mV (tt_3v3_27, nominal devices), and it came within 0.0001 mV only 11 us after the supplies started.

The cause is the trim unit's bias line (ubias). It follows VDDA up to 3.25 V during the ramp and then slews down to its level of 2.14 V at about 0.27 V/us, so it needs about 6 us after VDDA is up, plus an exponential tail of about 0.7 us. With the old 10 us ramp the slew was hidden inside the ramp. Until ubias has settled, the trim step and the offset at the reset code are both off, so a calibration started earlier would be run with a wrong step.

EN now rises at 14.3 us (the clock edge at 14 us plus 0.3 us, as before), and the pre-trim read covers 13.25 us to 14.25 us. The drift bench uses the same supplies and EN. The figures below come from `signoff sim` runs of the whole bench at gain code 0 and nominal devices (the 20.3 us row from the bench before the change), on the extracted core and ladder. The 5.3 us try was a plain ngspice run of the same deck with EN held low.

| EN at | Pre-trim, tt_3v3_27 | Offset | Code |
|---|---|---|---|
| 20.3 us (old ramps) | -1.3081 mV | 0.2055 mV | 35 |
| 12.3 us | -1.3084 mV | 0.2055 mV | 35 |
| 14.3 us | -1.3081 mV | 0.2055 mV | 35 |

A bench or a user that starts a calibration within about 8 us of VDDA (EN tied to VCCD, as the powerup bench does, with fast supplies) would meet the same unsettled step. The powerup bench ramps VDDA over 10 us, so it does not show this.

# PGA gain error from the pair's diode side

In the first sign-off of the PGA (run R4) the gain error at ff_3v6_105 with PGA_REF at 0.35 V grew with the gain, from +0.055 % at G = 1 to +0.263 % at G = 64. With the model's three-sigma spread from the ladder's unit mismatch (0.266 %) that left no margin against ±0.5 %. SW_TOP gives only +0.045 % there and the finite loop gain -0.069 %, so about +0.29 % came from elsewhere.

## Cause

The input common mode of the PGA is PGA_REF + (OUT - PGA_REF) / G, so it falls with the gain: about 1.8 V at G = 1, 0.53 V at G = 8 and 0.37 V at G = 64 with OUT at mid-scale. The loop then holds inn_i at inp_i less the offset, and any change of offset with the common mode adds to the gain as -dVos/dVcm.

We swept INP slowly from 0.25 V to 1 V with the amplifier as a follower in op-amp mode at ff_3v6_105, on the extracted core of R4 with ngspice outside the sign-off, and read the slope of OUT - INP. It was 0.36 % at 0.37 V, 0.11 % at 0.5 V and 0.03 % at 0.7 V. The pair's diode-side drain (the mirror node) sat at 0.98 V, the load's Vgs at 5 uA plus 90 mV across its 15 kOhm degeneration, while V1 sat at 0.86 V, set by the FFS device. With the gates at 0.37 V and |Vtp| near 0.55 V at 105 C, the diode-side half of the pair was in triode and the V1 side was at its edge. The two halves then split the tail current differently as the common mode moves.

## Fix

The load degeneration was halved to 7.5 kOhm (res_high_po, L = 30 um instead of 60 um), so the mirror node sits at 0.92 V at ff_3v6_105. In the same sweep the slope at 0.37 V fell to 0.13 %. The other levers we swept were 5 kOhm (0.085 %) and a load twice as wide (0.092 %). The wider load would have doubled the mirror node's capacitance, whose pole sits near the unity-gain frequency. The halved degeneration keeps part of its flicker-noise benefit and leaves the drawn core's outline unchanged, because the two resistors only get shorter.

The cost is noise. On the extracted core, noise_1k went from 61.4, 52.2 and 74.4 nV/rtHz in run R4 to 65.0, 55.8 and 78.0 nV/rtHz in run R8 at tt_3v3_27, ss_2v7_m40 and ff_3v6_105. That stretch row was already unmet at tt_3v3_27 and ff_3v6_105. The loop moved little at ff_3v6_105 between the same runs (pm_30p_180p 49.4 to 48.8 degrees, pm_100p 67.4 to 68.6 degrees, ugb 2.33 to 2.40 MHz).

The staircase gain bench of R4, run once more with signoff sim on the changed core at ff_3v6_105 with PGA_REF at 0.35 V (a working run, extracted core and ladder), read +0.106 % at G = 64 where it had read +0.263 %. In run R8 the gain bench at operating points reads at most +0.100 % at ff_3v6_105 over every gain, level and PGA_REF end, and the model's nominal error plus its three-sigma spread (pga_gain_3sigma) at most +0.364 %.

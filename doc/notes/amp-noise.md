# Input noise

The input noise is judged on the noise bench (benches/noise.sp) against the noise_1k stretch row, at most 60 nV/rtHz at 1 kHz. The bench runs the follower at 0.5 V into 100 pF || 25 kOhm in normal mode at the reset code, with the calibration switches open. The current design misses the row at tt_3v3_27 and ff_3v6_105 and meets it at ss_2v7_m40. The figures, the three attempts that led here and what a further step would cost are in amp-noise-attempts.md.

## Noise paths

Every source that matters reaches the input as a current in V1, divided by gm1:

- the pair, through its own drain current
- the load, a degenerated nMOS mirror, through the mirror node and its V1-side device
- Mc1, whose drain current flows through Rc1 into FBS, which is V1
- Mb1, the replica of Mc1, whose current moves vga, so Ma copies it into V1
- the gate flicker noise of Ma and of its replica Mb2, turned into current through Rc2 and Rvsrc
- the thermal noise of Rc2, Rvsrc and the load resistors

The HGB and the bias block add about 3 % of the output power. The pair works in weak inversion, so gm1 is set by the tail current and hardly by the pair's size.

## Contributions by device

benches/noise_parts.sp prints each device's share of the output noise power at the corner it runs at:

    signoff sim signoff/gastrimamp.toml noise_parts --corner tt_3v3_27 --schematic -j 1

Fingers are summed into one device. Parts whose noise power is negative read nan and are listed by name. In the current design they are 33 nMOS of the calibration block and the HSB that are fully on with no drain-source voltage, and their power is below 0.001 % of the total. SW_C itself reads finite (amp-switch-noise.md).

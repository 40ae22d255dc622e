# Systematic offset at the slow and fast corners

The first cut had Mc1 W=80 L=2, Ma W=48 L=0.5 and Mc2 W=44 L=2, with the replica Mb1 to Mb3 at one eighth of each width. At tt_3v3_27 the follower offset was 2.7 mV, but at ss_2v7_m40 it was +11.8 mV and at ff_3v6_105 -15.2 mV (op.sh, nominal devices), which leaves almost nothing of the ±15.75 mV trim span for mismatch.

## Cause

Whatever the FBS sources into V1 and does not sink again must be supplied by the input pair, so the imbalance Mc1 - Ma appears divided by gm1. The Tian probe source between fbs and v1 reads this current directly: 1.34 uA at ff_3v6_105.

- The kit shifts Vth by a term that scales with 1/W (the delvto expression of nfet_g5v0d10v5 and pfet_g5v0d10v5), and the size of that shift differs between corners. A W=5.5 replica and a W=44 main device then see different thresholds at ss and ff, and the 1:8 ratio no longer holds.
- Ma at L=0.5 has a large drain conductance, and its drain (V1) sits 0.1 V to 0.15 V below the drain of its replica (vga).

## Fix

- Mc1, Ma and Mc2 are each eight instances of the replica device, so every finger has the replica's own width.
- Mc1 and Mb1 went to L=4 and Ma and Mb2 to L=1.

After this change the offset was -0.83, -1.43 and -0.22 mV at tt_3v3_27, ss_2v7_m40 and ff_3v6_105 (op.sh and dac.sh at code 32), with an FBS imbalance of 95 nA, 185 nA and 31 nA. With the sizes of amp-mismatch-offset.md it was -0.51, -0.73 and +0.34 mV. The noise attempts and the drawn core later moved it to -1.31, -1.51 and -1.17 mV (model bench, extracted core, nominal devices), well inside the trim span.

Mc2 must stay stronger than Mc1 in saturation at every corner, or the replica leaves Mc2's knee and the balance is lost. At 8 % stronger (W=5.2) Va rose to 0.52 V at ss_2v7_m40 and the offset went to -4.8 mV, so Mc2 stays at W=5.5 (10 %).

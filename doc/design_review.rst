Design review
=============

The plan was read before any circuit was drawn by reviewers who had no part in
it and were given only the requirements and the plan. They worked concrete
cases by hand and with small numerical models, and ran no circuit simulation.
Every finding changed the plan, and no requirement was eased. The table gives
each finding with the test or run that now covers it, or the later part that
will.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt_3v3_27, step 0.5 mV, pre-trim offset +0.70 mV, ideal comparator: a
       plain search ends on code 32 (+0.45 mV) although code 33 leaves
       -0.05 mV, so the residue spans a whole step.
     - serious
     - One extra DAC unit, on during trials only, shifts each trial by half a
       step, so the search rounds.
     - Logic test (tests/logic), offsets 0.01 step either side of the code
       boundaries near mid code and at both ends of the span, for the ideal
       DAC and each corner's fitted model, run by the test command and, in
       Verilator, as the logic bench. Model pytest cases at the same points.
       Rows main_typical, main_corners and offset_cal.
   * - R2
     - ss_2v7_m40, the previous trial left OUT at a rail: a quarter-step
       residue needs 7 us to 18 us to decide against 3 us planned.
     - serious
     - Every trial starts with a reset phase (follower of vcm_cal, SW_C
       closed, sense inverter auto-zeroed), then decides from balance. The
       sequence is recounted at 30 cycles.
     - Row decision (decide bench at 180 pF, a rail trial before each
       quarter-step trial, every corner). It first failed on the switch kick
       of SW_C and on V2 left at VDDA after a low-rail trial, which a gate
       drive that closes the dummy after SW_C opens and a weak V2 clamp
       mended (notes, decisions after a rail trial). Row cal_time.
   * - R3
     - C1 about 0.25 pF: the inner active loop crosses at 14 MHz to 36 MHz
       with 27 to 41 degrees of margin while the outer margin reads 95
       degrees.
     - serious
     - C1 is budgeted on V1 and Ca follows the Butterworth condition with it.
       The inner loop has its own Tian probe and row.
     - Rows pm_inner, pm_100p, pm_30p_180p (loop bench, both probes) and
       stable_step, every corner.
   * - R4
     - VDDA at 3.6 V for 100 us before VCCD: the up shifters have no state,
       SW_SH can close onto the user's pins.
     - serious
     - Each up shifter has a weak VDDA-side default to normal mode and the
       reset code, which its VCCD input overrides.
     - Project rows powerseq_pin, powerseq_out, powerseq_mode,
       powerseq_code, powerseq_switch and powerseq_swin (powerseq bench,
       VDDA first and VCCD first, every corner). The bench found the defaults lost at ff_3v6_105, which a foot
       device on VCCD in each shifter mended (notes, up-shifter default lost
       when hot).
   * - R5
     - ss_2v7_m40: a fixed 0.125 mV residue is 25 % easier than a quarter of
       the 0.40 mV step.
     - moderate
     - The decide bench measures the step in the same run and applies plus
       and minus a quarter of it.
     - Row decision. The bench prints step_mv and residue_mv.
   * - R6
     - A unit current copied from the tail gives a step of 0.39 mV at -40 C
       and 0.62 mV at 105 C, and the error budget reaches 0.615 mV.
     - moderate
     - The unit current comes from a replica of the input pair driven by a
       small fixed differential voltage, so the step tracks gm1.
     - Project row trim_step (decide bench, every corner). Row offset_cal.
   * - R7
     - EN rises with the buffer at 2.0 V: once SW_C opens, Ca's plate follows
       OUT below ground and forward-biases a junction.
     - moderate
     - Calibration starts with a follower reset with SW_C closed, and Ca's
       plate is held at a replica of Va while SW_C is open.
     - Project row start_high (whole bench entered at 2.0 V, tt_3v3_27 and
       ss_2v7_m40).
   * - R8
     - Offset 0.03 mV from a code boundary: an ideal model picks the other
       code and disagrees with the transistors by a whole step.
     - moderate
     - The model takes the measured pre-trim offset, step and comparator
       threshold from block benches of the same corner, and prints the
       distance to the nearest boundary.
     - Row model_agreement and row model_boundary. In run R3 the nominal
       devices at tt_3v3_27 lay 0.04 steps from a boundary, and the model
       still picked the transistors' code (error 0.026 mV).
   * - R9
     - Two synchroniser cycles were left out of the count: 31 cycles, 37 with
       the reset phases.
     - moderate
     - The sequence is 30 cycles: 2 synchroniser, 3 entry reset, 6 bits of
       4, 1 restore.
     - Row cal_time (whole bench). The logic test counts the cycles from EN
       to DONE.

Second review of the plan
=========================

A second reading of the plan against the specification found one more case.
Nothing was simulated for it. It held for the plan, whose trim search was
called synchronous, and the first landing had already made the EN reset
asynchronous, so only its test was missing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VDDA and VCCD come up with EN low and no clock. With a synchronous
       reset the flops keep their random power-up states, so SW_IN can be
       open and SW_F closed until a clock arrives, and a clock stopped in
       a calibration followed by EN low leaves the amplifier stuck there.
     - serious
     - Every state and output flop of trim_sar is cleared asynchronously
       while EN is low, and only the release is synchronised.
     - Reset test (Icarus, flops unknown at power-up, EN low before any
       clock) and logic bench (Verilator, flops random at power-up). Both
       abort a calibration with the clock stopped (L5 below).

Review of the first landing
===========================

The project's own benches were run outside CI between and beyond the three
corners, and the netlists were read.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The trim step leaves its row away from the three corners (0.39 mV to
       0.63 mV over -40 C to 105 C, 2.7 V to 3.6 V and the passives'
       extremes), because the unit current came from a bias current across
       res_high_po and plain pMOS copies from VDDA. A step that moves after
       calibration moves the trimmed offset with the code's distance from
       mid code (0.77 mV to 1.5 mV when VDDA moved).
     - serious
     - The string and vcm_cal take copies of a bandgap current through the
       same poly, the DAC units and their references are cascoded, and the
       replica has the pair's geometry.
     - Project rows trim_step_sweep (trimstep bench at -40 C, 27 C and
       105 C, 2.7 V and 3.6 V, every corner) and vdd_shift (held offset at
       codes 0, 32 and 63 when VDDA moves to 2.7 V and 3.6 V, at most
       0.2 mV). Planted fault: a string segment left out.
   * - L2
     - vcm_cal followed the resistor, reaching 0.62 V at the slow corner at
       105 C, so the offset was trimmed away from the user's 0.5 V.
     - moderate
     - vcm_cal is a bandgap branch copy through half of R1, so it holds
       between 0.48 V and 0.54 V. Its remaining slope is the bandgap's.
     - Project row vcm_error (vcm bench, offset at the corner's vcm_cal
       less the offset at 0.5 V, within 0.05 mV).
   * - L3
     - noise_1k read 280 nV/rtHz at tt_3v3_27 against 60. Most of it came
       from the first-stage load and from Ma and its replica, whose gate
       noise reached V1 through a low-impedance Va.
     - stretch
     - Three recorded attempts: the load degenerated and lengthened, Rc2 a
       resistor instead of an nMOS at its knee, and the pair doubled at
       L = 2 with longer Mc1. The row stays unmet at 61 nV/rtHz (tt) and
       74 nV/rtHz (ff_3v6_105), on the schematic and with the core
       extracted.
     - Row noise_1k (stretch, printed) and the note on the noise attempts.
   * - L4
     - The step bench reads the ringing 4 us after the step, so it shows 0 %
       at every corner while ff_3v6_105 with 180 pF overshoots by about 17 %
       and still rings by 1 % at 0.5 us.
     - minor
     - None to the circuit, since every margin row holds. The row stays as
       it is, and the step bench also prints the settling time to 0.1 %.
     - Step bench, settle_us at each load and corner (0.72 us at
       ff_3v6_105 with 180 pF on the schematic, signoff sim of the step
       bench).
   * - L5
     - The reset test powers up without a clock but aborts only with a
       running clock.
     - moderate
     - The reset test stops the clock high in the middle of a calibration,
       then lowers EN. The logic bench stops it high and low at four points.
     - Project row reset_abort (reset.abort_wrong_outputs, 0) and row
       logic_bench (39 cases). A synchronous EN reset fails both.
   * - L6
     - The extraction adds metal4-to-metal3 overlap inside each MIM
       footprint (0.27 pF across Ca, 86 fF across Cm, 13 fF across C1) on
       top of the devices, although the capm plate shields it. The margin
       rows read the extra compensation: without it, ff_3v6_105 at 180 pF
       had 40.8 degrees where the loop bench showed 45.4.
     - serious
     - Ca, Cm and C1 units grown to hold the extracted values with the
       devices alone (28, 22.4 and 12.3 um). The loop_mim bench takes the
       overlap out of the extracted core and reruns the loop deck.
     - Rows pm_100p_mim, pm_30p_180p_mim and pm_inner_mim at every corner
       and load; the note on the MIM overlap.

Review of the programmable-gain and power-down plan
===================================================

The plan's sections on the programmable-gain mode and on power-down were read
with the whole plan and the specification by a reviewer who had no part in
them, working by hand on the signed-off figures and the kit's model
parameters. Nothing was simulated. No requirement was eased. P1 and P6
belong to power-down, which is not built yet, so no test covers them and
they stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - EN rises, a calibration starts and PD pulses high at 10 us. The
       logic aborts to the reset code, PD falls with EN still high and no
       new edge of EN arrives, so the part runs at code 32 with its
       pre-trim offset. The same follows EN rising under PD, or EN and PD
       changing in one write.
     - serious
     - Calibration starts on the synchronised level of EN high, PD low and
       DONE low.
     - Not built: power-down has no port, logic or bench yet. Listed in
       signoff/pending.
   * - P2
     - Mid-supply PGA_REF at ff_3v6_105: with a CMRR of 67.7 dB the offset
       trimmed at 0.5 V moves by 0.21 mV at 1.0 V and about 0.54 mV at
       1.8 V. A ground reference at G = 64 puts INP below the input range.
     - serious
     - In PGA mode SW_SH samples PGA_REF instead of vcm_cal (a pair of
       nMOS in the calibration block selects the level), so the trim is
       found at the PGA's common mode. PGA_REF is specified from 0.35 V to
       VDDA - 1.5 V.
     - Row pga_offset (whole bench calibrating at G = 64, PGA_REF at
       0.35 V and at VDDA - 1.5 V, every corner) and rows pga_gain_error
       and pga_gain_mismatch at both ends.
   * - P3
     - OUT near 1.2 V at ss_2v7_m40: a plain transmission gate of 100 um
       and 300 um reads about 420 Ohm, 0.33 % of gain error.
     - serious
     - SW_TOP switches each device's body to the ladder top while on (the
       nMOS in an isolated p-well over deep n-well), and to its rail while
       off. It is 48 um and 144 um at L = 0.5 um, sized with a DC sweep of
       the switch at ss_2v7_m40.
     - Rows pga_gain_error and pga_gain_mismatch, which find SW_TOP's
       worst level in each run with a ramp of a lone ladder and measure the
       gain there as well as at mid-scale; sw_top_ohm is printed beside
       them. Row pga_ratio of the drawn cell.
   * - P4
     - 1.5 pF of ladder capacitance, 5 kOhm tap switches and 1 pF on inn_i
       cost 24 degrees at G = 2 and 4 degrees at G = 1.
     - moderate
     - Phase-margin rows at every gain. The G = 1 tap switch is 20 um and
       20 um (about 400 Ohm at ss_2v7_m40, scaled from a DC sweep of
       lone devices in doc/notes/pga-design.md), and a 0.45 pF MIM capacitor across
       the top 32 units leads the tap pole.
     - Rows pga_pm_100p, pga_pm_30p_180p and pga_pm_inner (pga_loop bench,
       Tian probes between OUT and the ladder and in the FBS path, every
       gain and corner).
   * - P5
     - The finite-gain line of the gain-error budget used 0.04 % where
       64 / 10^(95/20) gives 0.114 %.
     - moderate
     - A0 is taken with the ladder's load, and the gain error is measured
       on transistors at every gain.
     - Rows pga_gain_error and pga_gain_mismatch at G = 64, and the model's
       gain error against the transistors (row pga_model_agreement).
   * - P6
     - Code 31, gain code 7 and PD hold ten shifters away from their
       defaults, 0.57 uA at ff_3v6_105 and about 1.0 uA at the hot
       crossing with VCCD at 1.6 V, against an iq_pd of 1 uA.
     - moderate
     - In power-down the logic presents the reset code and gain code 0 to
       the shifters. The gain code already reaches its shifters through the
       logic, so power-down can do that.
     - Not built: power-down has no port, logic or bench yet. Listed in
       signoff/pending.

Review of the programmable-gain landing
=======================================

The PGA cell, its benches, model and layout script were read against the plan,
with two short cases run (the whole circuit at G = 64 at tt_3v3_27, and the
PGA cell alone at ff_3v6_105).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - tt_3v3_27, G = 64, PGA_REF at 1.8 V. The last decision left OUT
       0.19 V off when the ladder closed, DONE rose one cycle later, and
       OUT then settled with a time constant of 4.8 us. pga_offset read
       that tail.
     - serious
     - Every calibration ends with two cycles of follower at the final
       code, then the restore, and DONE rises one cycle later as a buffer
       and eight cycles later in PGA mode (edges 32 and 39 after EN).
       The whole bench reads OUT at DONE and twice after it.
     - Rows done_error and done_error_pga (OUT at DONE against its settled
       value, input-referred, ±0.1 mV, every corner), pga_offset_settle
       (the two reads after DONE agree within ±0.02 mV), cal_time, and
       the logic bench and Icarus reset test on the new sequence.
   * - G2
     - Op-amp mode at ff_3v6_105 with PGA_REF at 0 V: the off tap
       switches draw 2 nA to 6 nA out of inn_i and SW_TOP 8.9 nA from
       OUT.
     - moderate
     - Not built: it comes with power-down, which redesigns the off
       state of the PGA cell.
     - Not covered yet. Listed in signoff/pending (review_g2, ib_in).
   * - G3
     - Four runs of the staircase gain deck at ss_2v7_m40 that differ only
       in hold, tolerance and span read +0.080 % to +0.144 % at G = 64,
       and G = 32 and G = 64 ran up to 0.26 V away from the level they
       meant to test.
     - moderate
     - The gain is the small-signal gain at 1 Hz from the operating point
       at each gain and level, and the offset found at each gain sets the
       input of the next, so OUT reaches its level within 2 mV at every
       gain.
     - Rows pga_gain_error, pga_gain_mismatch and pga_model_agreement.
       Two runs at reltol 1e-4 and 1e-6 agree within 0.0001 percentage
       points at G = 64 at ss_2v7_m40 and ff_3v6_105
       (doc/notes/bench-pga-gain-dc.md).
   * - G4
     - The PGA cell's layout script packs its channel tracks with a
       left-edge router, and repeats the core script's helper procedures.
     - moderate
     - Not built: it comes with the bias block's layout.
     - Not covered yet. Listed in signoff/pending (review_g4).

Review of the repair and power-down plan
========================================

The plan after the fixes for G1 to G4 was read with the logic's cycle count,
the measured settling time constants and the first landing's logs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - At ss_2v7_m40 a buffer whose last decision left OUT at the rail
       would still be slewing one cycle after the restore, and in PGA mode
       a live input moves OUT for 5.4 time constants after the ladder
       closes.
     - serious
     - The final follower at the final code in every mode, and DONE at a
       fixed count per mode no later than edge 39. DONE is defined for an
       input at the calibration level, and the datasheet gives the
       settling after DONE for a live input.
     - Rows done_error, done_error_pga and cal_time at every corner; the
       pga_settle bench of make report (calibration exit at G = 64 with
       INP 10 mV above PGA_REF, and a gain change to G = 64).
   * - H2
     - DONE held through power-down is high while OUT is invalid.
     - serious
     - Not built: it comes with power-down.
     - Not covered yet. Listed in signoff/pending (review_h2).
   * - H3
     - The firmware calibrates at gain code 0 and then sets gain code 7
       with PGA_REF at 2.1 V, so the trim found at 0.5 V is used at
       another common mode.
     - moderate
     - Built in part: the logic samples the gain code as the calibration
       starts and presents it until DONE, so SW_SH's level and the DONE
       count keep that mode. The trim-valid flag that a mode change
       clears comes with power-down.
     - Logic bench cases with the gain code changed during the search
       (0 to 7, 7 to 0, 3 to 6) and the reset test's aborts in both
       modes. The rest is listed in signoff/pending (review_h3).
   * - H4
     - ff_3v6_105, PGA_REF at 0.35 V, G = 64: a nominal error of +0.263 %
       and the model's 3-sigma of 0.266 % give 0.529 % against 0.5 %.
     - serious
     - The error grew with the gain because the input common mode falls
       to 0.37 V at G = 64, where the pair's diode side was in triode.
       The input load's degeneration was halved, which keeps it
       saturated (doc/notes/pga-gain-input-cm.md). SW_TOP and PGA_REF's
       range are unchanged.
     - Row pga_gain_3sigma (the model's nominal error plus its 3-sigma
       on the same side, every gain and corner), pga_gain_error at both
       ends of PGA_REF's range, and pga_model_agreement, which ties the
       model to the transistors.
   * - H5
     - The spec check cost about 340 CPU-minutes, and the first savings
       named left it near 215.
     - serious
     - The calibration benches start EN 14.3 us after power-up and stop
       soon after their reads, with a 40 ns step and KLU. The PGA gain
       bench reads 14 operating points, the loop benches reuse operating
       points, and the benches that only report moved to make report.
     - The README's run table gives the spec check's CPU-minutes and the
       make test time of each landing, and meas/cost.py tabulates each
       bench's CPU time from a run folder (doc/notes/sign-off-cost.md).

Findings after the repair landing
=================================

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - tt, -40 C, one mismatch sample: the bandgap OTA's offset held the
       loop off, and the trim step fell to 0.155 mV.
     - serious
     - OTA sixteen times larger, kick released by a ratio comparator.
     - Rows bg_start_state, bg_start_step, trim_step_mismatch.
   * - D1
     - EN tied to VCCD leaves the flops in their power-up state. With a
       1 us ramp the calibration ended on code 31 at -1.42 mV.
     - moderate
     - README and datasheet: EN is the logic's only reset.
     - No bench, documents only.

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
       boundaries near mid code and at both ends of the span, run by the test
       command and, in Verilator, as the logic bench. Rows main_typical, main_corners and offset_cal. Model cases at
       the same points wait for the Python model.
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
     - Row model_agreement, once the Python model is built (listed in
       signoff/pending).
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

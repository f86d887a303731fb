.. ---------------------------------------------------------------------------
.. design_review.rst   Review findings of the plan and what covers them
.. ---------------------------------------------------------------------------

==========================
Ascrel design review
==========================

The plan was reviewed against the specification before design work, by hand
calculation at the worst corners. A second review of the plan added two
cases on the stability of the common-mode loop and of the class-AB servo.
Each finding below has the fix that was made and the bench figure, test or
run that covers it. Bench figures are named BENCH.FIGURE and are printed at
every corner of the sign-off unless a corner is named. Rows of the project's
own configuration are named where a finding is held to a limit.

1. Findings of the first review
===============================

The findings of the first review are listed in the following table, most
severe first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Coarse follower loop at trim 15: at coarse D = 3 node A holds one dC,
       so the coarse loop crosses near 80 MHz, and the source fixture's 1 pF
       at the coarse input puts the X pole at 45 to 80 MHz. Phase margin 13
       to 37 deg.
     - high
     - dC2 = 2 dC3 = 0.6 pF, so both stages cross near 36 MHz. The coarse
       input branch carries 50 uA in a wide common-gate device.
     - stability.coarse_loop_pm_t15_deg and coarse_loop_fx_t15_mhz apart
       from the fine loop's (row loop_pm), and trim.peaking_db at maximum
       gain.
   * - R2
     - A level shifter referenced to the threshold alone moves I_Q from 3 to
       190 uA between 3.0 and 3.6 V.
     - high
     - A replica half at 1/4 scale in bias_generator, servoed so that it
       carries (8 + T)/16 of I_Q/4.
     - power.iq_coarse_p_ua to power.iq_fine_n_ua and power.iq_error_pct
       (row iq_servo, at most 20 %), and the power bench run at tt with
       vdd 3.0 and 3.6 V (55.1 and 55.2 uA a half at trim 15, 57.5 uA
       intended).
   * - R3
     - A separate input device above the CSC stack rests in triode at
       ss_cold, and body effect takes the lower levels out of saturation at
       half of I_M.
     - high
     - The CSC_n pair is the input device. The bias lines come from stacked
       diode replicas on a resistor ladder, each at the source potential of
       the level it biases.
     - transconductor.sat_margin_min_mv at I_M with the outputs at the
       compliance edge (row csc_saturation, at least 50 mV), and
       transconductor.ratio_p_d6 and ratio_n_d6.
   * - R4
     - The common mode of each stage is seen only at node A, and the fine
       loop gain through the load is 0.15 at fine code 0.
     - high
     - Each cmfb senses A+ and A- of its own stage against the replica node
       ar and trims one unit of the input branch. Its output is cascoded.
     - stability.coarse_cm_pm_*, fine_cm_pm_*, the crossovers and
       stability.cm_gain_min_db (row cm_loop_gain, at least 40 dB),
       tone.out_cm_ua (row output_cm), and tone.cm_inject_out_ua with 1 uA
       of common mode pushed into each input (row cm_injection, at most
       5 uA).
   * - R5
     - With only CSC_n equalized, channel-length modulation favours the
       demultiplexer branches by about 2 % a level at ff_hot.
     - medium
     - Every demultiplexer branch has its own equalizing device, gated from
       the next level's bias. The last level's tail share goes through an
       always-on twin of its demultiplexer switch.
     - gain.coarse_ratio_p, coarse_ratio_n, fine_ratio_p and fine_ratio_n at
       maximum gain, and the transconductor bench at every corner.
   * - R6
     - A constant-input bench reads wake-up as about 0.1 us when the in-band
       gain needs 2 us.
     - medium
     - wakeup and startup drive a 10 MHz, 0.5 uA tone and take the amplitude
       of each cycle.
     - The settle_time tests of tests/measure.test (a tone that settles at a
       known 0.6 us, from above and from below), and wakeup.settle_us and
       startup.settle_us at every corner.
   * - R7
     - The offset budget left out the division mismatch, about 27 uA of
       sigma at maximum gain.
     - medium
     - The steps bench prints the output offset at maximum gain for each of
       its 30 samples.
     - steps.offset_ua over 30 samples at tt. The datasheet that reports it
       is not built yet.
   * - R8
     - Fitting the fine stage with the source fixture on its input puts the
       fitted pole about 20 % high.
     - medium
     - Each stage is to be characterised with its real neighbour.
     - Not built yet: the model bench and its cascade bandwidth figure are
       on the pending list.

2. Cases of the second review
=============================

The two cases of the second review are listed in the following table. Both
were run on the first-cut circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The common-mode loop was to be checked at trim 15 only, but its
       margin is worst at trim 0, where the follower is slowest and the
       common-mode gain highest. The case held: 28.6 deg in the coarse stage
       at trim 0 against 63 deg at trim 15.
     - high
     - One controlled unit in each input branch and a cascoded cmfb output
       (design notes, section 1). The loop is now run at trim 0 and 15 over
       every word.
     - stability.cmfb_pm_trim0_deg (row cmfb_pm_trim0, at least 45 deg) beside
       stability.cmfb_pm_deg, and stability.loop_pm_trim0_deg (row
       loop_pm_trim0).
   * - S2
     - The class-AB replica servo is a feedback amplifier whose stability was
       not shown. The first measurement gave 52 deg at trim 15, above the
       limit but with little margin.
     - medium
     - The servo loop is a port pair of bias_generator (servo_out against
       servo_in) that the top level joins, and its capacitor is 2 pF.
     - stability.servo_pm_deg at trim 0 and 15, loaded by all four level
       shifters (row servo_pm, at least 45 deg).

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
     - stability.coarse_loop_pm_deg and coarse_loop_fx_mhz apart from the
       fine loop's (row loop_pm), and trim.peaking_db at maximum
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
     - stability.coarse_cm_pm_deg, fine_cm_pm_deg, the crossovers and
       stability.cm_gain_min_db at trim 15 and 0 (rows cm_loop_gain and
       cm_loop_gain_trim0, at least 40 dB),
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
     - Each stage is characterised with its real neighbour: the coarse
       stage into a fine stage at code 0, the fine stage driven by a coarse
       stage at code 0 (benches/model_stages.sp).
     - model.model_bw_mhz beside model.macro_bw_mhz at maximum gain. At tt
       the model cascade gives 20.8 MHz against 24.7 MHz, so the gap is
       open.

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
     - stability_trim0.cmfb_pm_deg (row cmfb_pm_trim0, at least 45 deg)
       beside stability.cmfb_pm_deg, and stability_trim0.loop_pm_deg (row
       loop_pm_trim0).
   * - S2
     - The class-AB replica servo is a feedback amplifier whose stability was
       not shown. The first measurement gave 52 deg at trim 15, above the
       limit but with little margin.
     - medium
     - The servo loop is a port pair of bias_generator (servo_out against
       servo_in) that the top level joins, and its capacitor is 2 pF.
     - stability.servo_pm_deg and stability_trim0.servo_pm_deg, loaded by
       all four level shifters (rows servo_pm and servo_pm_trim0, at least
       45 deg).

3. Findings of the review of the first cut
==========================================

The review of the first cut and of the plan for layout and model ran the
landed circuit through the sequences of an automatic gain control loop and
read each netlist against the layout to come. Its findings R9 to R14 are
listed in the following table with the repair that was made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - The common mode of the follower loops had loop gain above 1 between
       5 and 25 MHz with no margin printed. A supply step during a tone
       rang for three lobes of about 130 uA of output common-mode current.
     - high
     - Both halves of each follower loop are broken in phase and every unity
       crossing is judged. A 4 kOhm rppd zero in series with each cmfb
       compensation capacitor damps the loop (design notes, sections 12 and
       13).
     - stability.follower_cm_pm_deg and stability_trim0.follower_cm_pm_deg
       over every word (rows follower_cm_pm and follower_cm_pm_trim0, at
       least 45 deg). The cmstep bench steps 2 uA of common mode into each
       input at maximum gain and prints cmstep.peak_ua and cmstep.lobes
       (rows cmstep_peak, at most 100 uA, and cmstep_lobes, at most 2).
   * - R10
     - Power-down release threw about 1 mA of output common-mode current
       into the next stage and took the output pins out of 1.3 V to
       VDD - 1.3 V for up to 0.5 us.
     - high
     - The bias generator holds nodes A and B of every follower at preset
       voltages that follow the trimmed replica, and each cmfb holds its
       output, until one hold ends, timed from the moment vbp is up, so
       that the bias lines settle before the loops close (design notes,
       sections 17 and 24).
     - wakeup.outside_compliance_us, edges interpolated between time points
       (rows wakeup_compliance, wakeup_compliance_trims and
       wakeup_compliance_tone, 0 us), and wakeup.settle_us (rows wakeup,
       wakeup_trims and wakeup_tone, at most 1 us), at every corner, at
       trim 0, 8 and 15 from both histories.
   * - R11
     - gain.sp, power.sp and transconductor.sp read devices inside the fine
       division networks by name, which voids every run once the networks
       are extracted.
     - high
     - benches/sensed.sp builds bench copies of the fine stage and of the
       macro with 0 V sense sources in the leads of transconductor_p3 and
       transconductor_n3. The transconductor bench reads bench replicas of
       its inner nodes.
     - Every bench at every corner of the sign-off with the layout key set,
       and tests/sensed.test, which keeps the bench copies in step with
       spice/fine_stage.sp and spice/ascrel.sp.
   * - R12
     - The bias stack used equal diodes on resistor-ladder taps, so the
       specification's law (W/L)_i = 2^(n-1) a / (i+1)^2 was absent.
     - medium
     - The P networks of both stages are biased from law-sized P diodes on
       the rail, 20 uA each, with every CSC level in its own NWell tied to
       that level's common source (design notes, section 10). The N
       networks keep the body-tracking ladder taps, since the law-only
       variant missed 50 mV at every unit size tried (table below).
     - transconductor.sat_margin_min_mv at every corner (row
       csc_saturation, at least 50 mV), and at the crossing corners of
       signoff/crossings.toml (row csc_saturation_crossing).
   * - R13
     - Each word change injected 35 to 110 fC of common-mode charge, 75 to
       240 uA for about 1 ns.
     - medium
     - The decoder's true and complement lines have matched, slowed edges,
       and the capacitor-array switches are a quarter of their former width
       (design notes, sections 15 and 16).
     - wordchange.cm_charge_max_fc and wordchange.cm_peak_max_ua, printed
       figures with no row. Worst 44 fC at tt and 129 fC at ss_cold on the
       schematic, against 134 and 401 fC before the repair. The bench is
       not run in the sign-off, as no row uses it.
   * - R14
     - An AABB slip passes DRC, LVS and the division bench. xm0a and xm0b of
       transconductor_n3 had one finger each.
     - medium
     - layout/transconductor.tcl draws every steering pair ABBA with a dummy
       finger at each end. tcl/centroid.tcl reads the finger positions back
       from the layout and requires the centroids of each pair to coincide.
       xm0a and xm0b have two fingers.
     - tests/centroid.test (a placement with a known answer, ABBA against
       AABB, a missing finger) and the layout fault
       tests/faults/centroid_slip.patch, with build = "make layout", in
       signoff/transconductor_p3.toml.
   * - R15
     - A model driven from the decoder's outputs hides a decoder slip, and
       stage fits at macro words put 9 of the 16 compared words in the fit.
     - medium
     - Each model decodes its own pin word, the fine clamp included, as a
       continuous function of the pin voltages. The stage fits drive the
       decoded lines from bench sources with the neighbour at code 0, and
       fit the bit weights from single-bit words only.
     - benches/model.tcl prints model.fit_words and the compared words in
       its log, and model.gain_error_max_db over all 16 pin words (row
       model_gain, at most 0.5 dB at tt). The fault
       tests/faults/clamp_from_fine0.patch (clamp gate from fine0) turns
       FINE = 5 into D = 4 in the transistors and fails model_gain.
   * - R16
     - Complementary square laws are exactly linear while both devices
       conduct, so a model built from them alone shows no IM3.
     - medium
     - Each stage's odd-order term k3 is fitted from a two-tone run of that
       stage in transistors (5 and 6 MHz, its largest word). The fit from
       the DC sweep is printed beside it, because the follower loop holds
       the class-AB term to almost zero at DC (design notes, section 21).
     - model.model_im3_dbc beside model.macro_im3_dbc at every corner of
       the model bench. At tt the model gives -73.4 dBc against -70.8 dBc
       in transistors.

The law-only variant of the N stack was run once on the transconductor
bench at ss_cold and ss_hot, with each law-sized diode at 20 uA and the unit
width W1 of the law at L = 0.45 um. Its smallest saturation margins are
listed in the following table, against a limit of at least 50 mV.

.. list-table::
   :header-rows: 1

   * - Unit width W1 (um)
     - ss_cold (mV)
     - ss_hot (mV)
   * - 0.6
     - -64
     - -143
   * - 0.8
     - +13
     - -42
   * - 1.0
     - -17
     - -15
   * - 1.3
     - -59
     - -56
   * - 2.0
     - -125
     - -137

No unit size serves both ends: a narrow unit leaves the lower levels too
little headroom at ss_hot, a wide one starves the top level at ss_cold. The
N networks therefore keep the ladder taps, whose margins are those of row
csc_saturation.

4. Findings of the review of the signed-off macro
=================================================

The review of the signed-off macro ran it through a receiver's sequences
and a new user's first steps. Its findings R17 to R22 are listed in the
following table with the repair that was made. Figures are from
`signoff sim` at one corner at a time on the extracted fine networks, and
from the sign-off named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - With the trim bits high, the power-down release left the output
       pins outside 1.3 V to VDD - 1.3 V for 7.8 to 9.2 ns, with 214 to
       259 uA of output common mode. The presets were diodes sized for
       trim 8, and six timers released the halves and the cmfbs apart.
     - high
     - The bias generator makes the presets from a copy of the trim DAC,
       so they follow the trimmed replica, and one hold releases the whole
       macro, counted from the moment vbp is up. The common-gate divider
       is boosted during the hold (design notes, section 24).
     - wakeup.settle_us, wakeup.outside_compliance_us and
       wakeup.cm_peak_ua at every corner: rows wakeup and
       wakeup_compliance at trim 0 from a power-down operating point, rows
       wakeup_trims and wakeup_compliance_trims at trim 8 and 15 from it,
       rows wakeup_tone and wakeup_compliance_tone at trim 0, 8 and 15
       after a power-down entered during a tone.
   * - R18
     - A 100 mV supply step with 10 ns edges during a tone drove 58 to
       91 uA of output common mode with three swings above 10 uA.
     - medium
     - The fixed capacitor at node A of the coarse followers was tied to
       VSS, so node A followed only part of the step and the P pairs
       threw a common-mode current into the fine stage. 30 % of the fixed
       capacitance of node A is now tied to VDD in both stages, and the
       servo has 4 pF with a 4 kOhm zero and a bypass on the replica's
       shifter like the halves' (design notes, section 26).
     - benches/supply.tcl at the searched trim code and at trim 15, every
       corner: supply.peak_ua (row supply_step_peak, at most 100 uA) and
       supply.lobes on each edge against 10 % of the overall peak (row
       supply_step_lobes, at most 2).
   * - R19
     - Version B of the coarse input branch met the noise stretch row and
       was dropped for a wake-up excursion at ss_cold.
     - medium
     - Tried again on the sequenced wake-up: its pins stayed inside
       compliance, but its active operating point at ss_cold did not
       converge by any stepping method, so it is not kept (design notes,
       section 25). The noise row stays missed.
     - noise.input_pa_rthz at every corner (stretch row noise, on the
       pending list with four attempts), and steps.offset_ua over the 30
       seeds at tt, printed for the datasheet.
   * - R20
     - The model cascade was 14 to 18 % below the transistors' bandwidth
       at maximum gain.
     - medium
     - Each stage's transfer is fitted at every word from its own AC run
       with its real neighbour as two poles, and its input impedance as a
       pole and a zero (design notes, section 23).
     - model.bw_error_pct (row model_bandwidth, at most 5 % at tt), and
       doc/records, section 5, from `make records` at every corner.
   * - R21
     - A new user's `make sim` stopped for want of the layout, then ran
       the 30 mismatch samples for 13 minutes, and the plots needed
       matplotlib, which nothing installed.
     - medium
     - `make setup` installs the project's packages, `make sim` builds the
       model and the layout and runs one corner without samples unless
       SAMPLES is set, `make plots` installs matplotlib when it is missing
       and `make pictures` names the KLayout module it needs.
     - The README's `make setup`, `make sim` and `make test` on a fresh
       clone with an empty HOME: each exits 0, `make sim` in about 1.5
       minutes on 8 cores.
   * - R22
     - CI took 189 CPU minutes, so a 2-core machine would need about 100
       of its 120 minutes.
     - low
     - One steps run a sample serves both mismatch rows, the corner rows
       of the fine steps come from the gain bench, the trim search
       bisects, and the start-up and common-mode step records end sooner
       (design notes, section 27). Merging the parallel fingers of the
       drawn networks saved a third more but lost the operating point at
       ss_hot, so it was dropped.
     - .ci/run prints the wall and CPU time of each configuration and, as
       its last lines, of the whole run.

5. Findings of the review of the margin work
============================================

The review of the margin work ran a clean clone of it as CI runs it and
split a 30-seed steps run by stage. Its findings R34 and R35 are listed in
the following table with the repair that was made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R34
     - Newton from zero failed at every corner, so every operating point
       ran dynamic gmin stepping (5.8 s a point on the gain deck at tt,
       against 0.7 s by Newton from the solution). The stepping's path was
       narrow: version B of the input branch lost it at ss_cold and the
       merged-finger extraction at ss_hot, and CI cost 193 CPU minutes.
     - high
     - The benches start from nodesets written by benches/nodesets.tcl
       from the macro solved at ss_cold, as lines of the supply, with no
       start on the word and trim logic and the active levels on the
       power-down and hold lines (design notes, section 28). noopiter left
       the configuration, the merged-finger extraction is simulated again,
       and version B was tried on the new start (section 29).
     - Row convergence (benches/convergence.tcl, zero failures at every
       corner); tests/nodeset_bench.test, the gain bench at tt with and
       without the start; the noise row; the CPU time that .ci/run prints.
   * - R35
     - A second coarse stage adds an independent coarse draw to the gain
       law over mismatch: sigma 0.405 dB at 50.7 dB against 1.5 dB, with
       no mismatch row planned on the gain law of the three-stage macro.
     - medium
     - The steps bench prints each sample's coarse ratio error (word 8
       against word 0) and fine ratio error (code 6 against code 0), for
       the sizing of the three-stage macro. The coarse networks were not
       changed.
     - steps.coarse_error_db and steps.fine_error_db over the 30 samples
       at tt (datasheet, section on mismatch).

6. Finding of the review of the stability bench
===============================================

A review of the stability bench found the case R36, listed in the following
table with its repair.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R36
     - Coarse follower common mode at 41.8 deg (ff_hot, trim 15, maximum
       gain), unseen because no loop ran with the other stage's word set.
     - high
     - 1 pF from vbp1 to VDD (design notes, section 31).
     - loop_pm and follower_cm_pm at all 14 words.

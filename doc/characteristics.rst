.. Printed by doc/characteristics.py from spec/values.csv of the clean-clone sign-off of .ci/run.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Worst
     - At
     - Corners
     - Netlist
   * - gain_error
     - gain.error_max_db
     - at most 1.5 dB
     - 0.0778 dB
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - gain_max
     - gain.max_db
     - at least 32 dB
     - 33.77 dB
     - ss_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - fine_step
     - steps.fine_step_min_db
     - at least 1 dB
     - 1.926 dB
     - tt sample 28
     - tt, 30 samples
     - schematic, fine networks extracted with fingers merged
   * - bw_min
     - trim.bw_min_mhz
     - at least 10 MHz
     - 22.38 MHz
     - ss_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - bw_ratio
     - trim.bw_ratio
     - at most 1.5
     - 1.088
     - ss_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - bw_stretch
     - trim.bw_min_mhz
     - at least 20 MHz (stretch)
     - 22.38 MHz
     - ss_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - im3
     - im3.im3_dbc
     - at most -35 dBc
     - -57.82 dBc
     - tt
     - tt
     - schematic, fine networks extracted with fingers merged
   * - noise
     - noise.input_pa_rthz
     - at most 5 pA/rtHz (stretch)
     - 6.084 pA/rtHz
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - wakeup
     - wakeup.settle_us
     - at most 1 us
     - 0.5 us
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - active_power
     - power.active_mw
     - at most 4 mW
     - 2.156 mW
     - tt
     - tt
     - schematic, fine networks extracted with fingers merged
   * - pd_current
     - power.pd_current_ua
     - at most 1 uA
     - 0.02018 uA
     - ff_hot
     - ff_hot
     - schematic, fine networks extracted with fingers merged
   * - function_sweep
     - sweep.gain_error_max_db
     - at most 1.5 dB
     - 0.0664 dB
     - tt
     - tt
     - schematic, fine networks extracted with fingers merged
   * - fine_clamp
     - sweep.clamp_error_db
     - at most 0.2 dB
     - 0 dB
     - tt
     - tt
     - schematic, fine networks extracted with fingers merged
   * - function_tone
     - tone.gain_error_max_db
     - at most 1.5 dB
     - 0.0373 dB
     - ss_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - output_cm
     - tone.out_cm_ua
     - at most 5 uA
     - 0.5284 uA
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - loop_pm
     - stability.loop_pm_deg
     - at least 45 deg
     - 70.33 deg
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - cmfb_pm
     - stability.cmfb_pm_deg
     - at least 45 deg
     - 91.17 deg
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - startup
     - startup.settle_us
     - at most 5 us
     - 0.1 us
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - model_gain
     - model.gain_error_max_db
     - at most 0.5 dB
     - 0.0375 dB
     - tt
     - tt
     - model against transistors
   * - iq_servo
     - power.iq_error_pct
     - at most 20 %
     - 8.921 %
     - ss_cold
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - csc_saturation
     - transconductor.sat_margin_min_mv
     - at least 50 mV
     - 69.34 mV
     - ss_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - cm_loop_gain
     - stability.cm_gain_min_db
     - at least 40 dB
     - 52.87 dB
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - cm_loop_gain_trim0
     - stability_trim0.cm_gain_min_db
     - at least 40 dB
     - 58.3 dB
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - cm_injection
     - tone.cm_inject_out_ua
     - at most 5 uA
     - 0.5284 uA
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - loop_pm_trim0
     - stability_trim0.loop_pm_deg
     - at least 45 deg
     - 75.44 deg
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - cmfb_pm_trim0
     - stability_trim0.cmfb_pm_deg
     - at least 45 deg
     - 75.11 deg
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - servo_pm
     - stability.servo_pm_deg
     - at least 45 deg
     - 82.73 deg
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - servo_pm_trim0
     - stability_trim0.servo_pm_deg
     - at least 45 deg
     - 81.78 deg
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - follower_cm_pm
     - stability.follower_cm_pm_deg
     - at least 45 deg
     - 70.33 deg
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - follower_cm_pm_trim0
     - stability_trim0.follower_cm_pm_deg
     - at least 45 deg
     - 79.77 deg
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - cmstep_peak
     - cmstep.peak_ua
     - at most 100 uA
     - 57.64 uA
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - cmstep_lobes
     - cmstep.lobes
     - at most 2
     - 2
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - model_bandwidth
     - model.bw_error_pct
     - at most 5 %
     - 2.973 %
     - tt
     - tt
     - model against transistors
   * - supply_step_peak
     - supply.peak_ua
     - at most 100 uA
     - 81.3 uA
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - supply_step_lobes
     - supply.lobes
     - at most 2
     - 2
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - wakeup_compliance
     - wakeup.outside_compliance_us
     - at most 0 us
     - 0 us
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - convergence
     - convergence.failures
     - at most 0
     - 0
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - wakeup_trims
     - wakeup.settle_us
     - at most 1 us
     - 0.5 us
     - ss_hot history=0 trim=8
     - tt, ss_cold, ss_hot, ff_hot; history 0; trim 8, 15
     - schematic, fine networks extracted with fingers merged
   * - wakeup_compliance_trims
     - wakeup.outside_compliance_us
     - at most 0 us
     - 0 us
     - tt history=0 trim=8
     - tt, ss_cold, ss_hot, ff_hot; history 0; trim 8, 15
     - schematic, fine networks extracted with fingers merged
   * - wakeup_tone
     - wakeup.settle_us
     - at most 1 us
     - 0.5 us
     - tt history=1 trim=0
     - tt, ss_cold, ss_hot, ff_hot; history 1; trim 0, 8, 15
     - schematic, fine networks extracted with fingers merged
   * - wakeup_compliance_tone
     - wakeup.outside_compliance_us
     - at most 0 us
     - 0 us
     - tt history=1 trim=0
     - tt, ss_cold, ss_hot, ff_hot; history 1; trim 0, 8, 15
     - schematic, fine networks extracted with fingers merged
   * - fine_step_corners
     - gain.fine_step_min_db
     - at least 1 dB (stretch)
     - 2.155 dB
     - tt
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - im3_corners
     - im3.im3_dbc
     - at most -35 dBc (stretch)
     - -56.51 dBc
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - function_sweep_corners
     - sweep.gain_error_max_db
     - at most 1.5 dB (stretch)
     - 0.0813 dB
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - active_power_corners
     - power.active_mw
     - at most 4 mW (stretch)
     - 2.627 mW
     - ff_hot
     - tt, ss_cold, ss_hot, ff_hot
     - schematic, fine networks extracted with fingers merged
   * - gain_error_mismatch
     - steps.error_max_db
     - at most 1.5 dB
     - 0.8813 dB
     - tt sample 13
     - tt, 30 samples
     - schematic, fine networks extracted with fingers merged

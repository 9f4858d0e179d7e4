Simulator tolerance
===================

Every bench ran at tt in fast mode at the configuration's reltol of 1e-4 and at 1e-05, with the extracted
fh_core and the schematics of the other blocks,
by ``make tolerance`` at revision 46fd5d2 (clean). The largest move is 0.57 % of a row's limit,
against the 1 % that a converged figure may move.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - reltol 1e-4
     - reltol 1e-05
     - Limit
     - Moved, % of limit
   * - function
     - slow=0.0
     - 0.179
     - 0.178
     - 8 mV
     - 0.01
   * - function_typical
     - slow=0.0
     - 0.179
     - 0.178
     - 8 mV
     - 0.01
   * - sampler_stress
     - slow=0.0
     - 97.95
     - 97.95
     - 100 %
     - 0.01
   * - settle_fast
     - slow=0.0
     - 25.06
     - 25.04
     - 40 ns
     - 0.04
   * - stress
     - slow=0.0
     - 98.27
     - 98.38
     - 100 %
     - 0.11
   * - supply_fast
     - slow=0.0
     - 0.5355
     - 0.5355
     - 0.9 mA
     - 0.00
   * - pm_hold
     - slow=0.0
     - 72.25
     - 72.25
     - 60 deg
     - 0.00
   * - pm_sample
     - slow=0.0
     - 70.38
     - 70.38
     - 60 deg
     - 0.00
   * - gain
     - slow=0.0 vout=0.5
     - 76.54
     - 76.54
     - 66 dB
     - 0.00
   * - gain
     - slow=0.0 vout=0.9
     - 78.21
     - 78.21
     - 66 dB
     - 0.00
   * - gain
     - slow=0.0 vout=1.3
     - 77.46
     - 77.46
     - 66 dB
     - 0.00
   * - offset_sigma
     - slow=0.0, sigma of 30 samples
     - 0.06629
     - 0.06403
     - 6 mV
     - 0.04
   * - sfdr_fast
     - slow=0.0
     - 81.27
     - 81.14
     - 60 dB
     - 0.23
   * - sfdr_typical
     - slow=0.0
     - 81.27
     - 81.14
     - 66 dB
     - 0.21
   * - clock_delay
     - slow=0.0
     - 1.196
     - 1.194
     - 2 ns
     - 0.09
   * - clock_gap_max
     - slow=0.0
     - 0.7998
     - 0.799
     - 2 ns
     - 0.04
   * - clock_gap_min
     - slow=0.0
     - 0.5405
     - 0.5406
     - 0.3 ns
     - 0.03
   * - clock_p1e_lead
     - slow=0.0
     - 0.472
     - 0.4703
     - 0.3 ns
     - 0.57
   * - clock_p1e_overlap
     - slow=0.0
     - 1.087
     - 1.085
     - 2 ns
     - 0.06
   * - overrange_recovery
     - slow=0.0
     - 0.0923
     - 0.0861
     - 8 mV
     - 0.08
   * - overrange_sampler_stress
     - slow=0.0
     - 117.5
     - 117.5
     - 100 %
     - 0.04
   * - overrange_stress
     - slow=0.0
     - 102.5
     - 102.4
     - 100 %
     - 0.04
   * - model_settle
     - slow=0.0
     - 8.37
     - 8.351
     - 10 %
     - 0.19
   * - model_settle_slow
     - slow=0.0
     - 18.57
     - 18.58
     - 10 %
     - 0.10
   * - noise
     - slow=0.0
     - 380.4
     - 380.4
     - 300 uV
     - 0.00
   * - startup_junction
     - ramp=10n slow=0.0
     - 0.7707
     - 0.7707
     - 0.4 V
     - 0.00
   * - startup_junction
     - ramp=1u slow=0.0
     - 0.5108
     - 0.5108
     - 0.4 V
     - 0.00
   * - startup_sampler_stress
     - ramp=10n slow=0.0
     - 106.9
     - 107.1
     - 100 %
     - 0.11
   * - startup_sampler_stress
     - ramp=1u slow=0.0
     - 107.8
     - 107.8
     - 100 %
     - 0.01

The datasheet's own benches have no row and so no limit. Each figure that the datasheet takes from them is set
against its own size, or a held error against the 8 mV band that defines start-up and mode change.
The largest move is 0.11 %, against the same 1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-4
     - reltol 1e-05
     - Against
     - Moved, %
   * - mode_change.mode_samples_to_slow
     - 1
     - 1
     - itself
     - 0.00
   * - mode_change.mode_samples_to_fast
     - 1
     - 1
     - itself
     - 0.00
   * - mode_change.mode_first_error_to_slow_mv
     - 0.277
     - 0.276
     - 8 mV
     - 0.01
   * - mode_change.mode_first_error_to_fast_mv
     - 0.579
     - 0.579
     - 8 mV
     - 0.00
   * - timing.adc_after_p2_ns
     - 1.952
     - 1.954
     - itself
     - 0.08
   * - timing.adc_before_p1e_ns
     - 2.327
     - 2.327
     - itself
     - 0.01
   * - powerup.powerup_samples
     - 4
     - 4
     - itself
     - 0.00
   * - powerup.powerup_first_error_mv
     - 926.5
     - 926.4
     - itself
     - 0.01
   * - powerup.powerup_stress_pct
     - 97.47
     - 97.58
     - itself
     - 0.11
   * - powerup.powerup_sampler_stress_pct
     - 104.1
     - 104.1
     - itself
     - 0.01
   * - powerup.powerup_junction_v
     - 0.7205
     - 0.7205
     - itself
     - 0.00
   * - mode_toggle.toggle_spoiled
     - 2
     - 2
     - itself
     - 0.00
   * - mode_toggle.toggle_worst_mv
     - 45.71
     - 45.71
     - 8 mV
     - 0.05
   * - pins.vin_below_ua_300
     - -0.1241
     - -0.1241
     - itself
     - 0.00
   * - pins.vin_below_ua_500
     - -25.77
     - -25.77
     - itself
     - 0.00
   * - pins.vin_below_ua_700
     - -255.9
     - -255.9
     - itself
     - 0.00

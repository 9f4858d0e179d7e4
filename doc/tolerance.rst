Simulator tolerance
===================

Every bench ran at tt in fast mode at the configuration's reltol of 1e-4 and at 1e-05, with the extracted
fh_core and the schematics of the other blocks,
by ``make tolerance`` at revision 15c96af (clean). The largest move is 0.47 % of a row's limit,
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
     - 0.182
     - 0.181
     - 8 mV
     - 0.01
   * - function_typical
     - slow=0.0
     - 0.182
     - 0.181
     - 8 mV
     - 0.01
   * - sampler_stress
     - slow=0.0
     - 97.96
     - 97.96
     - 100 %
     - 0.00
   * - settle_fast
     - slow=0.0
     - 25.1
     - 25.09
     - 40 ns
     - 0.02
   * - stress
     - slow=0.0
     - 96.4
     - 96.51
     - 100 %
     - 0.10
   * - supply_fast
     - slow=0.0
     - 0.5351
     - 0.535
     - 0.9 mA
     - 0.00
   * - pm_hold
     - slow=0.0
     - 72.23
     - 72.23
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
     - 0.06612
     - 0.06409
     - 6 mV
     - 0.03
   * - sfdr_fast
     - slow=0.0
     - 80.32
     - 80.42
     - 60 dB
     - 0.17
   * - sfdr_typical
     - slow=0.0
     - 80.32
     - 80.42
     - 66 dB
     - 0.15
   * - clock_delay
     - slow=0.0
     - 1.196
     - 1.194
     - 2 ns
     - 0.09
   * - clock_gap_max
     - slow=0.0
     - 0.7985
     - 0.7979
     - 2 ns
     - 0.03
   * - clock_gap_min
     - slow=0.0
     - 0.5396
     - 0.5396
     - 0.3 ns
     - 0.00
   * - clock_p1e_lead
     - slow=0.0
     - 0.4722
     - 0.4708
     - 0.3 ns
     - 0.47
   * - clock_p1e_overlap
     - slow=0.0
     - 1.087
     - 1.086
     - 2 ns
     - 0.05
   * - overrange_recovery
     - slow=0.0
     - 0.0921
     - 0.0885
     - 8 mV
     - 0.05
   * - overrange_sampler_stress
     - slow=0.0
     - 117.6
     - 117.6
     - 100 %
     - 0.04
   * - overrange_stress
     - slow=0.0
     - 102.3
     - 102.3
     - 100 %
     - 0.01
   * - model_settle
     - slow=0.0
     - 8.511
     - 8.522
     - 10 %
     - 0.11
   * - model_settle_slow
     - slow=0.0
     - 18.61
     - 18.62
     - 10 %
     - 0.10
   * - noise
     - slow=0.0
     - 380.3
     - 380.3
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
     - 0.5109
     - 0.5109
     - 0.4 V
     - 0.00
   * - startup_sampler_stress
     - ramp=10n slow=0.0
     - 106.9
     - 107
     - 100 %
     - 0.07
   * - startup_sampler_stress
     - ramp=1u slow=0.0
     - 107.8
     - 107.8
     - 100 %
     - 0.00

The datasheet's own benches have no row and so no limit. Each figure that the datasheet takes from them is set
against its own size, or a held error against the 8 mV band that defines start-up and mode change.
The largest move is 0.07 %, against the same 1 %.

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
     - 0.28
     - 0.281
     - 8 mV
     - 0.01
   * - mode_change.mode_first_error_to_fast_mv
     - 0.577
     - 0.577
     - 8 mV
     - 0.00
   * - timing.adc_after_p2_ns
     - 1.953
     - 1.954
     - itself
     - 0.07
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
     - 925.6
     - 925.6
     - itself
     - 0.01
   * - powerup.powerup_stress_pct
     - 95.58
     - 95.6
     - itself
     - 0.02
   * - powerup.powerup_sampler_stress_pct
     - 103.9
     - 103.9
     - itself
     - 0.02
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
     - 0.04
   * - pins.vin_below_ua_300
     - -0.3159
     - -0.3159
     - itself
     - 0.00
   * - pins.vin_below_ua_500
     - -42.7
     - -42.7
     - itself
     - 0.00
   * - pins.vin_below_ua_700
     - -232.6
     - -232.6
     - itself
     - 0.00

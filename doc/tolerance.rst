Simulator tolerance
===================

Every bench ran at tt in fast mode at the configuration's reltol of 1e-4 and at 1e-05, with the extracted
fh_core and the schematics of the other blocks,
by ``make tolerance`` at revision e8f4c59 (clean). The largest move is 0.72 % of a row's limit,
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
     - 1.192
     - 1.161
     - 8 mV
     - 0.39
   * - function_typical
     - slow=0.0
     - 1.192
     - 1.161
     - 8 mV
     - 0.39
   * - sampler_stress
     - slow=0.0
     - 101.7
     - 101.7
     - 100 %
     - 0.01
   * - settle_fast
     - slow=0.0
     - 33.97
     - 33.96
     - 40 ns
     - 0.02
   * - stress
     - slow=0.0
     - 102.4
     - 102.4
     - 100 %
     - 0.00
   * - supply_fast
     - slow=0.0
     - 0.4704
     - 0.4703
     - 0.9 mA
     - 0.00
   * - pm_hold
     - slow=0.0
     - 67.64
     - 67.64
     - 60 deg
     - 0.00
   * - pm_sample
     - slow=0.0
     - 65.56
     - 65.56
     - 60 deg
     - 0.00
   * - gain
     - slow=0.0 vout=0.5
     - 75.18
     - 75.18
     - 66 dB
     - 0.00
   * - gain
     - slow=0.0 vout=0.9
     - 76.84
     - 76.84
     - 66 dB
     - 0.00
   * - gain
     - slow=0.0 vout=1.3
     - 76.09
     - 76.09
     - 66 dB
     - 0.00
   * - offset_sigma
     - slow=0.0, sigma of 30 samples
     - 0.2092
     - 0.2023
     - 6 mV
     - 0.12
   * - sfdr_fast
     - slow=0.0
     - 84.92
     - 84.49
     - 60 dB
     - 0.72
   * - sfdr_typical
     - slow=0.0
     - 84.92
     - 84.49
     - 66 dB
     - 0.65
   * - clock_delay
     - slow=0.0
     - 1.187
     - 1.186
     - 2 ns
     - 0.07
   * - clock_gap_max
     - slow=0.0
     - 0.7778
     - 0.7764
     - 2 ns
     - 0.07
   * - clock_gap_min
     - slow=0.0
     - 0.518
     - 0.5175
     - 0.3 ns
     - 0.17
   * - clock_p1e_lead
     - slow=0.0
     - 0.4857
     - 0.4848
     - 0.3 ns
     - 0.30
   * - clock_p1e_overlap
     - slow=0.0
     - 1.098
     - 1.097
     - 2 ns
     - 0.04
   * - overrange_recovery
     - slow=0.0
     - 1.115
     - 1.112
     - 8 mV
     - 0.03
   * - overrange_sampler_stress
     - slow=0.0
     - 118.7
     - 118.7
     - 100 %
     - 0.01
   * - overrange_stress
     - slow=0.0
     - 106
     - 105.9
     - 100 %
     - 0.02
   * - model_settle
     - slow=0.0
     - 4.133
     - 4.152
     - 10 %
     - 0.19
   * - model_settle_slow
     - slow=0.0
     - 3.496
     - 3.496
     - 10 %
     - 0.00

The datasheet's own benches have no row and so no limit. Each figure that the datasheet takes from them is set
against its own size, or a held error against the 8 mV band that defines start-up and mode change.
The largest move is 0.38 %, against the same 1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-4
     - reltol 1e-05
     - Against
     - Moved, %
   * - noise.noise_sample_uv
     - 336.6
     - 336.6
     - itself
     - 0.00
   * - noise.noise_hold_uv
     - 348.7
     - 348.7
     - itself
     - 0.00
   * - noise.noise_uv
     - 484.6
     - 484.6
     - itself
     - 0.00
   * - noise.noise_amp_weighted_uv
     - 477.6
     - 477.6
     - itself
     - 0.00
   * - noise.noise_unweighted_uv
     - 82.28
     - 82.28
     - itself
     - 0.00
   * - startup.startup_ns
     - 97.8
     - 97.8
     - itself
     - 0.00
   * - startup.startup_samples
     - 1
     - 1
     - itself
     - 0.00
   * - startup.vout_peak_v
     - 0.8617
     - 0.8617
     - itself
     - 0.00
   * - startup.startup_worst_after_mv
     - 1.133
     - 1.103
     - 8 mV
     - 0.38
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
     - 1.217
     - 1.192
     - 8 mV
     - 0.31
   * - mode_change.mode_first_error_to_fast_mv
     - 1.141
     - 1.142
     - 8 mV
     - 0.01
   * - timing.adc_after_p2_ns
     - 1.961
     - 1.962
     - itself
     - 0.09
   * - timing.adc_before_p1e_ns
     - 2.328
     - 2.327
     - itself
     - 0.03

Simulator tolerance
===================

Every bench ran at tt in fast mode at the configuration's reltol of 1e-4 and at 1e-05, with the extracted
fh_core and the schematics of the other blocks,
by ``make tolerance`` at revision 1e65a7e (clean). The largest move is 0.37 % of a row's limit,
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
     - 0.485
     - 0.493
     - 8 mV
     - 0.10
   * - function_typical
     - slow=0.0
     - 0.485
     - 0.493
     - 8 mV
     - 0.10
   * - sampler_stress
     - slow=0.0
     - 102.1
     - 102.1
     - 100 %
     - 0.01
   * - settle_fast
     - slow=0.0
     - 25.42
     - 25.42
     - 40 ns
     - 0.00
   * - stress
     - slow=0.0
     - 100.8
     - 101
     - 100 %
     - 0.20
   * - supply_fast
     - slow=0.0
     - 0.5297
     - 0.5296
     - 0.9 mA
     - 0.00
   * - pm_hold
     - slow=0.0
     - 72.32
     - 72.32
     - 60 deg
     - 0.00
   * - pm_sample
     - slow=0.0
     - 70.34
     - 70.34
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
     - 0.1843
     - 0.1813
     - 6 mV
     - 0.05
   * - sfdr_fast
     - slow=0.0
     - 84.01
     - 84.2
     - 60 dB
     - 0.32
   * - sfdr_typical
     - slow=0.0
     - 84.01
     - 84.2
     - 66 dB
     - 0.29
   * - clock_delay
     - slow=0.0
     - 1.187
     - 1.186
     - 2 ns
     - 0.09
   * - clock_gap_max
     - slow=0.0
     - 0.7779
     - 0.7764
     - 2 ns
     - 0.08
   * - clock_gap_min
     - slow=0.0
     - 0.5179
     - 0.5175
     - 0.3 ns
     - 0.13
   * - clock_p1e_lead
     - slow=0.0
     - 0.4859
     - 0.4848
     - 0.3 ns
     - 0.37
   * - clock_p1e_overlap
     - slow=0.0
     - 1.098
     - 1.097
     - 2 ns
     - 0.04
   * - overrange_recovery
     - slow=0.0
     - 0.4517
     - 0.4371
     - 8 mV
     - 0.18
   * - overrange_sampler_stress
     - slow=0.0
     - 117.8
     - 117.8
     - 100 %
     - 0.03
   * - overrange_stress
     - slow=0.0
     - 105.9
     - 105.8
     - 100 %
     - 0.03
   * - model_settle
     - slow=0.0
     - 9.627
     - 9.626
     - 10 %
     - 0.01
   * - model_settle_slow
     - slow=0.0
     - 19.12
     - 19.11
     - 10 %
     - 0.10
   * - noise
     - slow=0.0
     - 380.8
     - 380.8
     - 300 uV
     - 0.00

The datasheet's own benches have no row and so no limit. Each figure that the datasheet takes from them is set
against its own size, or a held error against the 8 mV band that defines start-up and mode change.
The largest move is 0.10 %, against the same 1 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - reltol 1e-4
     - reltol 1e-05
     - Against
     - Moved, %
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
     - 0.9004
     - 0.9004
     - itself
     - 0.00
   * - startup.startup_worst_after_mv
     - 0.48
     - 0.488
     - 8 mV
     - 0.10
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
     - 0.59
     - 0.585
     - 8 mV
     - 0.06
   * - mode_change.mode_first_error_to_fast_mv
     - 0.248
     - 0.242
     - 8 mV
     - 0.08
   * - timing.adc_after_p2_ns
     - 1.961
     - 1.962
     - itself
     - 0.09
   * - timing.adc_before_p1e_ns
     - 2.328
     - 2.327
     - itself
     - 0.02

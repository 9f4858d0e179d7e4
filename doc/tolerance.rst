Simulator tolerance
===================

Every bench ran at tt in fast mode at the configuration's reltol of 1e-4 and at 1e-05, with the extracted
fh_core and the schematics of the other blocks,
by ``make tolerance`` at revision ff69f8c (clean). The largest move is 0.35 % of a row's limit,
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
     - 0.888
     - 0.86
     - 8 mV
     - 0.35
   * - function_typical
     - slow=0.0
     - 0.888
     - 0.86
     - 8 mV
     - 0.35
   * - sampler_stress
     - slow=0.0
     - 103.2
     - 103.2
     - 100 %
     - 0.01
   * - settle_fast
     - slow=0.0
     - 34.67
     - 34.66
     - 40 ns
     - 0.01
   * - stress
     - slow=0.0
     - 102.5
     - 102.5
     - 100 %
     - 0.00
   * - supply_fast
     - slow=0.0
     - 0.4706
     - 0.4706
     - 0.9 mA
     - 0.00
   * - pm_hold
     - slow=0.0
     - 67.46
     - 67.46
     - 60 deg
     - 0.00
   * - pm_sample
     - slow=0.0
     - 65.37
     - 65.37
     - 60 deg
     - 0.00
   * - gain
     - slow=0.0 vout=0.5
     - 74.89
     - 74.89
     - 66 dB
     - 0.00
   * - gain
     - slow=0.0 vout=0.9
     - 76.56
     - 76.56
     - 66 dB
     - 0.00
   * - gain
     - slow=0.0 vout=1.3
     - 75.82
     - 75.82
     - 66 dB
     - 0.00
   * - offset_sigma
     - slow=0.0, sigma of 30 samples
     - 0.1302
     - 0.1255
     - 6 mV
     - 0.08
   * - sfdr_fast
     - slow=0.0
     - 84.54
     - 84.73
     - 60 dB
     - 0.31
   * - sfdr_typical
     - slow=0.0
     - 84.54
     - 84.73
     - 66 dB
     - 0.28
   * - clock_delay
     - slow=0.0
     - 1.187
     - 1.186
     - 2 ns
     - 0.07
   * - clock_gap_max
     - slow=0.0
     - 0.7777
     - 0.7764
     - 2 ns
     - 0.06
   * - clock_gap_min
     - slow=0.0
     - 0.518
     - 0.5175
     - 0.3 ns
     - 0.17
   * - clock_p1e_lead
     - slow=0.0
     - 0.4963
     - 0.4956
     - 0.3 ns
     - 0.23
   * - clock_p1e_overlap
     - slow=0.0
     - 1.091
     - 1.091
     - 2 ns
     - 0.02
   * - overrange_recovery
     - slow=0.0
     - 0.8174
     - 0.7992
     - 8 mV
     - 0.23
   * - overrange_sampler_stress
     - slow=0.0
     - 123.7
     - 123.7
     - 100 %
     - 0.00
   * - overrange_stress
     - slow=0.0
     - 105.8
     - 105.8
     - 100 %
     - 0.07

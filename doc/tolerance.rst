Simulator tolerance
===================

Every bench ran at tt in fast mode at the configuration's reltol of 1e-4 and at 1e-05, with the extracted
fh_core and the schematics of the other blocks,
by ``make tolerance`` at revision 23374be (clean). The largest move is 0.72 % of a row's limit,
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

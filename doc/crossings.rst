Crossings
=========

Each crossing is a process corner at a supply end and a temperature end, named process, supply and
temperature (lowv is 1.62 V, highv 1.98 V, cold -40 C, hot 85 C), and tt with the passives at their high
end at -40 C and their low end at 85 C at 1.8 V. Each cell is the worst figure over the row's modes and
output levels. The benches simulate the extracted fh_core and the schematics of the other blocks, from
``make crossings`` at revision d1a662c. A figure in bold misses its row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - pm_hold (min 60)
     - gain (min 66)
     - pm_sample (min 60)
     - clock_delay (max 2)
     - clock_p1e_lead (min 0.3)
     - clock_p1e_overlap (min 0.1, max 2)
     - clock_gap_min (min 0.3)
     - clock_gap_max (max 2)
     - gain_headroom (min 72)
   * - tt_lowv_cold
     - 67.21
     - 75.1
     - 64.65
     - 1.458
     - 0.6199
     - 1.356
     - 0.6419
     - 0.9586
     - 
   * - tt_lowv_hot
     - 67.06
     - 71.36
     - 65.24
     - 1.496
     - 0.6019
     - 1.419
     - 0.67
     - 0.9909
     - 
   * - tt_highv_cold
     - 67.06
     - 76.39
     - 65.25
     - 0.9255
     - 0.3868
     - 0.825
     - 0.3883
     - 0.5945
     - 
   * - tt_highv_hot
     - 67.28
     - 73.8
     - 65.88
     - 1.071
     - 0.4225
     - 0.994
     - 0.4676
     - 0.7022
     - 
   * - ss_lowv_cold
     - 66.88
     - 75.55
     - 64.41
     - 1.704
     - 0.7413
     - 1.566
     - 0.7389
     - 1.123
     - 
   * - ss_lowv_hot
     - 66.58
     - 72.11
     - 64.52
     - 1.744
     - 0.7201
     - 1.71
     - 0.7682
     - 1.159
     - 72.11
   * - ss_highv_cold
     - 66.52
     - 76.88
     - 64.76
     - 1.061
     - 0.4535
     - 0.9407
     - 0.4382
     - 0.6823
     - 
   * - ss_highv_hot
     - 66.81
     - 74.69
     - 65.33
     - 1.234
     - 0.4979
     - 1.19
     - 0.5317
     - 0.8115
     - 
   * - ff_lowv_cold
     - 67.63
     - 74.52
     - 65.44
     - 1.264
     - 0.5299
     - 1.184
     - 0.5608
     - 0.826
     - 
   * - ff_lowv_hot
     - 67.57
     - 70.2
     - 65.97
     - 1.298
     - 0.5135
     - 1.218
     - 0.5887
     - 0.8572
     - **70.2**
   * - ff_highv_cold
     - 67.69
     - 75.74
     - 65.86
     - 0.8199
     - 0.3377
     - 0.7356
     - 0.3483
     - 0.5247
     - 
   * - ff_highv_hot
     - 67.81
     - 72.46
     - 66.48
     - 0.9412
     - 0.3652
     - 0.8658
     - 0.417
     - 0.6158
     - 
   * - sf_lowv_cold
     - 67.11
     - 75.71
     - 66.34
     - 1.564
     - 0.676
     - 1.488
     - 0.6986
     - 1.032
     - 
   * - sf_lowv_hot
     - 66.72
     - 72.43
     - 65.36
     - 1.523
     - 0.6163
     - 1.46
     - 0.7006
     - 1.021
     - 
   * - sf_highv_cold
     - 66.65
     - 76.91
     - 65.22
     - 0.9503
     - 0.4018
     - 0.8563
     - 0.407
     - 0.6153
     - 
   * - sf_highv_hot
     - 66.9
     - 74.89
     - 65.7
     - 1.075
     - 0.4256
     - 1.001
     - 0.4822
     - 0.7138
     - 
   * - fs_lowv_cold
     - 67.62
     - 73.84
     - 64.44
     - 1.403
     - 0.5975
     - 1.28
     - 0.5959
     - 0.9099
     - 
   * - fs_lowv_hot
     - 67.72
     - 67.19
     - 65.69
     - 1.498
     - 0.607
     - 1.408
     - 0.6459
     - 0.9758
     - **67.19**
   * - fs_highv_cold
     - 67.8
     - 75.11
     - 65.62
     - 0.9164
     - 0.3819
     - 0.8082
     - 0.3732
     - 0.5807
     - 
   * - fs_highv_hot
     - 67.98
     - 69.37
     - 66.54
     - 1.079
     - 0.4278
     - 1
     - 0.4559
     - 0.6956
     - 
   * - tt_passives_high_cold
     - 68.53
     - 76.31
     - 67
     - 1.123
     - 0.4742
     - 1.021
     - 0.4798
     - 0.727
     - 
   * - tt_passives_low_hot
     - 65.7
     - 73.71
     - 63.59
     - 1.238
     - 0.4923
     - 1.159
     - 0.5476
     - 0.8166
     - 

Missed: gain_headroom at ff_lowv_hot, gain_headroom at fs_lowv_hot.

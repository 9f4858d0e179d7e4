Crossings
=========

Each crossing is a process corner at a supply end and a temperature end, named process, supply and
temperature (lowv is 1.62 V, highv 1.98 V, cold -40 C, hot 85 C), tt with the passives at their high
end at -40 C and their low end at 85 C at 1.8 V, and ss and fs at 1.62 V and 85 C with the passives high,
where fast settling is slowest. Each cell is the worst figure over the row's modes and output levels. The
rows ending in _target are the design's own targets, which leave room for mismatch and extraction, and
gate nothing. The benches simulate the extracted fh_core and the schematics of the other blocks, from
``make crossings`` at revision 6fef370. A figure in bold misses its row, and one in italics misses
its target.

.. list-table::
   :header-rows: 1

   * - Crossing
     - settle_fast (max 40)
     - settle_slow (max 160)
     - pm_hold (min 60)
     - gain (min 66)
     - sfdr_fast (min 60)
     - function (max 8)
     - pm_sample (min 60)
     - stress (max 100)
     - sampler_stress (max 100)
     - clock_delay (max 2)
     - clock_p1e_lead (min 0.3)
     - clock_p1e_overlap (min 0.1, max 2)
     - clock_gap_min (min 0.3)
     - clock_gap_max (max 2)
     - gain_headroom (min 72)
     - settle_fast_target (max 36)
     - settle_slow_target (max 144)
     - pm_hold_target (min 63)
     - pm_sample_target (min 63)
   * - tt_lowv_cold
     - 32.35
     - 87.65
     - 67.21
     - 75.1
     - 83.18
     - 0.502
     - 64.65
     - **103.2**
     - **101.6**
     - 1.458
     - 0.6199
     - 1.356
     - 0.6419
     - 0.9586
     - 
     - 32.35
     - 87.65
     - 67.21
     - 64.65
   * - tt_lowv_hot
     - 38.29
     - 100.4
     - 67.06
     - 71.36
     - 79.54
     - 0.551
     - 65.24
     - **102.5**
     - **101.4**
     - 1.496
     - 0.6019
     - 1.419
     - 0.67
     - 0.9909
     - 
     - *38.29*
     - 100.4
     - 67.06
     - 65.24
   * - tt_highv_cold
     - 29.75
     - 82.63
     - 67.06
     - 76.39
     - 88.37
     - 2.047
     - 65.25
     - **102.5**
     - **101.9**
     - 0.9255
     - 0.3868
     - 0.825
     - 0.3883
     - 0.5945
     - 
     - 29.75
     - 82.63
     - 67.06
     - 65.25
   * - tt_highv_hot
     - 35.99
     - 96.05
     - 67.28
     - 73.8
     - 85.55
     - 1.073
     - 65.88
     - **101.9**
     - **101.7**
     - 1.071
     - 0.4225
     - 0.994
     - 0.4676
     - 0.7022
     - 
     - 35.99
     - 96.05
     - 67.28
     - 65.88
   * - ss_lowv_cold
     - 32.71
     - 86.97
     - 66.88
     - 75.55
     - 80.98
     - 0.391
     - 64.41
     - **102.9**
     - **101.6**
     - 1.704
     - 0.7413
     - 1.566
     - 0.7389
     - 1.123
     - 
     - 32.71
     - 86.97
     - 66.88
     - 64.41
   * - ss_lowv_hot
     - 37.61
     - 99.31
     - 66.58
     - 72.11
     - 77.08
     - 0.507
     - 64.52
     - **102.7**
     - **101.4**
     - 1.744
     - 0.7201
     - 1.71
     - 0.7682
     - 1.159
     - 72.11
     - *37.61*
     - 99.31
     - 66.58
     - 64.52
   * - ss_highv_cold
     - 29.07
     - 81.62
     - 66.52
     - 76.88
     - 84.98
     - 1.98
     - 64.76
     - **102.6**
     - **101.9**
     - 1.061
     - 0.4535
     - 0.9407
     - 0.4382
     - 0.6823
     - 
     - 29.07
     - 81.62
     - 66.52
     - 64.76
   * - ss_highv_hot
     - 35.11
     - 94.78
     - 66.81
     - 74.69
     - 84.1
     - 1.237
     - 65.33
     - **102**
     - **101.8**
     - 1.234
     - 0.4979
     - 1.19
     - 0.5317
     - 0.8115
     - 
     - 35.11
     - 94.78
     - 66.81
     - 65.33
   * - ff_lowv_cold
     - 32.87
     - 88.74
     - 67.63
     - 74.52
     - 85.7
     - 0.73
     - 65.44
     - **103.1**
     - **101.5**
     - 1.264
     - 0.5299
     - 1.184
     - 0.5608
     - 0.826
     - 
     - 32.87
     - 88.74
     - 67.63
     - 65.44
   * - ff_lowv_hot
     - 39.48
     - 102
     - 67.57
     - 70.2
     - 82.08
     - 0.662
     - 65.97
     - **102.1**
     - **101.3**
     - 1.298
     - 0.5135
     - 1.218
     - 0.5887
     - 0.8572
     - **70.2**
     - *39.48*
     - 102
     - 67.57
     - 65.97
   * - ff_highv_cold
     - 30.61
     - 83.92
     - 67.69
     - 75.74
     - 93.25
     - 1.934
     - 65.86
     - **102.4**
     - **101.8**
     - 0.8199
     - 0.3377
     - 0.7356
     - 0.3483
     - 0.5247
     - 
     - 30.61
     - 83.92
     - 67.69
     - 65.86
   * - ff_highv_hot
     - 37.27
     - 97.74
     - 67.81
     - 72.46
     - 86.87
     - 1.088
     - 66.48
     - **101.6**
     - **101.6**
     - 0.9412
     - 0.3652
     - 0.8658
     - 0.417
     - 0.6158
     - 
     - *37.27*
     - 97.74
     - 67.81
     - 66.48
   * - sf_lowv_cold
     - 33.7
     - 86.44
     - 67.11
     - 75.71
     - 86.08
     - 0.679
     - 66.34
     - **102.5**
     - **102**
     - 1.564
     - 0.676
     - 1.488
     - 0.6986
     - 1.032
     - 
     - 33.7
     - 86.44
     - 67.11
     - 66.34
   * - sf_lowv_hot
     - 37.34
     - 98.18
     - 66.72
     - 72.43
     - 82.23
     - 0.628
     - 65.36
     - **102.4**
     - **101.9**
     - 1.523
     - 0.6163
     - 1.46
     - 0.7006
     - 1.021
     - 
     - *37.34*
     - 98.18
     - 66.72
     - 65.36
   * - sf_highv_cold
     - 28.94
     - 80.78
     - 66.65
     - 76.91
     - 89.68
     - 1.945
     - 65.22
     - **102.5**
     - **102.1**
     - 0.9503
     - 0.4018
     - 0.8563
     - 0.407
     - 0.6153
     - 
     - 28.94
     - 80.78
     - 66.65
     - 65.22
   * - sf_highv_hot
     - 34.74
     - 93.61
     - 66.9
     - 74.89
     - 87.02
     - 1.172
     - 65.7
     - **101.9**
     - **101.9**
     - 1.075
     - 0.4256
     - 1.001
     - 0.4822
     - 0.7138
     - 
     - 34.74
     - 93.61
     - 66.9
     - 65.7
   * - fs_lowv_cold
     - 33.43
     - 90.38
     - 67.62
     - 73.84
     - 79.97
     - 0.35
     - 64.44
     - **103.2**
     - **101.3**
     - 1.403
     - 0.5975
     - 1.28
     - 0.5959
     - 0.9099
     - 
     - 33.43
     - 90.38
     - 67.62
     - 64.44
   * - fs_lowv_hot
     - **41.87**
     - 105.7
     - 67.72
     - 67.19
     - 76.38
     - 0.541
     - 65.69
     - **102.3**
     - **101.1**
     - 1.498
     - 0.607
     - 1.408
     - 0.6459
     - 0.9758
     - **67.19**
     - *41.87*
     - 105.7
     - 67.72
     - 65.69
   * - fs_highv_cold
     - 31.17
     - 85.58
     - 67.8
     - 75.11
     - 87.04
     - 1.818
     - 65.62
     - **102.5**
     - **101.6**
     - 0.9164
     - 0.3819
     - 0.8082
     - 0.3732
     - 0.5807
     - 
     - 31.17
     - 85.58
     - 67.8
     - 65.62
   * - fs_highv_hot
     - 39.48
     - 101.5
     - 67.98
     - 69.37
     - 81.21
     - 0.999
     - 66.54
     - **101.8**
     - **101.4**
     - 1.079
     - 0.4278
     - 1
     - 0.4559
     - 0.6956
     - 
     - *39.48*
     - 101.5
     - 67.98
     - 66.54
   * - tt_passives_high_cold
     - 32.29
     - 90.28
     - 68.53
     - 76.31
     - 86.42
     - 1.231
     - 67
     - **102.7**
     - **101.9**
     - 1.123
     - 0.4742
     - 1.021
     - 0.4798
     - 0.727
     - 
     - 32.29
     - 90.28
     - 68.53
     - 67
   * - tt_passives_low_hot
     - 34.8
     - 91.32
     - 65.7
     - 73.71
     - 84.43
     - 1.096
     - 63.59
     - **102.1**
     - **101.6**
     - 1.238
     - 0.4923
     - 1.159
     - 0.5476
     - 0.8166
     - 
     - 34.8
     - 91.32
     - 65.7
     - 63.59
   * - ss_lowv_hot_passives_high
     - 39.71
     - 106.1
     - 67.98
     - 72.11
     - 76.93
     - 0.47
     - 66.37
     - **102.6**
     - **101.5**
     - 1.746
     - 0.7225
     - 1.713
     - 0.7678
     - 1.159
     - 72.11
     - *39.71*
     - 106.1
     - 67.98
     - 66.37
   * - fs_lowv_hot_passives_high
     - **43.79**
     - 112.6
     - 69.05
     - 67.19
     - 74.22
     - 0.512
     - 67.47
     - **102.1**
     - **101.1**
     - 1.499
     - 0.6086
     - 1.409
     - 0.6457
     - 0.9755
     - **67.19**
     - *43.79*
     - 112.6
     - 69.05
     - 67.47

Missed: stress at every crossing; sampler_stress at every crossing; gain_headroom at ff_lowv_hot, fs_lowv_hot, fs_lowv_hot_passives_high; settle_fast at fs_lowv_hot, fs_lowv_hot_passives_high.

Targets missed: settle_fast_target at tt_lowv_hot, ss_lowv_hot, ff_lowv_hot, ff_highv_hot, sf_lowv_hot, fs_lowv_hot, fs_highv_hot, ss_lowv_hot_passives_high, fs_lowv_hot_passives_high.

Crossings
=========

Each crossing is a process corner at a supply end and a temperature end, named process, supply and
temperature (lowv is 1.62 V, highv 1.98 V, cold -40 C, hot 85 C), tt with the passives at their high
end at -40 C and their low end at 85 C at 1.8 V, and ss and fs at 1.62 V and 85 C with the passives high,
where fast settling is slowest. Each cell is the worst figure over the row's modes and output levels. The
rows ending in _target are the design's own targets, which leave room for mismatch and extraction, and
gate nothing. The benches simulate the extracted fh_core and the schematics of the other blocks, from
``make crossings`` at revision c59e183. A figure in bold misses its row, and one in italics misses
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
     - 24.32
     - 70.24
     - 68.34
     - 76.78
     - 83.22
     - 0.336
     - 67.3
     - **101**
     - **102**
     - 1.459
     - 0.6204
     - 1.356
     - 0.6418
     - 0.9587
     - 
     - 24.32
     - 70.24
     - 68.34
     - 67.3
   * - tt_lowv_hot
     - 29.87
     - 79.67
     - 67.54
     - 72.41
     - 80.1
     - 0.308
     - 66.16
     - **100.8**
     - **101.7**
     - 1.496
     - 0.6021
     - 1.419
     - 0.6699
     - 0.991
     - 
     - 29.87
     - 79.67
     - 67.54
     - 66.16
   * - tt_highv_cold
     - 17.05
     - 66
     - 68.63
     - 77.32
     - 86.98
     - 0.921
     - 67.91
     - **101**
     - **102.4**
     - 0.9253
     - 0.387
     - 0.8253
     - 0.3881
     - 0.5944
     - 
     - 17.05
     - 66
     - 68.63
     - 67.91
   * - tt_highv_hot
     - 27.23
     - 76.09
     - 67.87
     - 74.89
     - 85.55
     - 0.2681
     - 66.66
     - **100.8**
     - **102**
     - 1.07
     - 0.4221
     - 0.9941
     - 0.468
     - 0.7027
     - 
     - 27.23
     - 76.09
     - 67.87
     - 66.66
   * - ss_lowv_cold
     - 24.41
     - 69.67
     - 67.87
     - 77.11
     - 79.73
     - 0.271
     - 66.71
     - **101**
     - **102**
     - 1.704
     - 0.7414
     - 1.566
     - 0.7389
     - 1.123
     - 
     - 24.41
     - 69.67
     - 67.87
     - 66.71
   * - ss_lowv_hot
     - 29.7
     - 78.81
     - 67.04
     - 73.19
     - 77.47
     - 0.296
     - 65.59
     - **100.9**
     - **101.7**
     - 1.744
     - 0.7205
     - 1.711
     - 0.7683
     - 1.159
     - 73.19
     - 29.7
     - 78.81
     - 67.04
     - 65.59
   * - ss_highv_cold
     - 21.15
     - 65.17
     - 68.13
     - 77.67
     - 88.38
     - 0.995
     - 67.48
     - **101**
     - **102.5**
     - 1.061
     - 0.4535
     - 0.9406
     - 0.4382
     - 0.6825
     - 
     - 21.15
     - 65.17
     - 68.13
     - 67.48
   * - ss_highv_hot
     - 27.12
     - 75.11
     - 67.4
     - 75.83
     - 84.01
     - 0.216
     - 66.2
     - **100.8**
     - **102.1**
     - 1.234
     - 0.4978
     - 1.19
     - 0.5316
     - 0.8118
     - 
     - 27.12
     - 75.11
     - 67.4
     - 66.2
   * - ff_lowv_cold
     - 18.98
     - 71.04
     - 68.9
     - 76.22
     - 84.7
     - 0.447
     - 67.95
     - **100.9**
     - **101.8**
     - 1.264
     - 0.53
     - 1.184
     - 0.5609
     - 0.8261
     - 
     - 18.98
     - 71.04
     - 68.9
     - 67.95
   * - ff_lowv_hot
     - 29.89
     - 80.99
     - 68.06
     - 71.17
     - 80.47
     - 0.323
     - 66.73
     - **100.7**
     - **101.5**
     - 1.298
     - 0.5136
     - 1.218
     - 0.5888
     - 0.8572
     - **71.17**
     - 29.89
     - 80.99
     - 68.06
     - 66.73
   * - ff_highv_cold
     - 17.72
     - 66.91
     - 69.18
     - 76.86
     - 89.16
     - 0.63
     - 68.38
     - **100.8**
     - **102.3**
     - 0.8202
     - 0.3384
     - 0.7357
     - 0.3482
     - 0.5248
     - 
     - 17.72
     - 66.91
     - 69.18
     - 68.38
   * - ff_highv_hot
     - 21.24
     - 77.49
     - 68.41
     - 73.45
     - 87.21
     - 0.4601
     - 67.15
     - **100.6**
     - **102**
     - 0.9412
     - 0.3652
     - 0.866
     - 0.417
     - 0.6159
     - 
     - 21.24
     - 77.49
     - 68.41
     - 67.15
   * - sf_lowv_cold
     - 20.65
     - 70.29
     - 68.11
     - 77.12
     - 84.53
     - 0.424
     - 67.5
     - **100.9**
     - **102.4**
     - 1.564
     - 0.676
     - 1.488
     - 0.6986
     - 1.032
     - 
     - 20.65
     - 70.29
     - 68.11
     - 67.5
   * - sf_lowv_hot
     - 29.24
     - 79
     - 67.19
     - 73.54
     - 81.73
     - 0.293
     - 66.14
     - **100.8**
     - **102.1**
     - 1.523
     - 0.6164
     - 1.46
     - 0.7006
     - 1.021
     - 
     - 29.24
     - 79
     - 67.19
     - 66.14
   * - sf_highv_cold
     - 17.01
     - 65.5
     - 68.26
     - 77.59
     - 85.78
     - 0.736
     - 67.87
     - **100.9**
     - **102.7**
     - 0.9504
     - 0.4021
     - 0.8562
     - 0.4068
     - 0.6153
     - 
     - 17.01
     - 65.5
     - 68.26
     - 67.87
   * - sf_highv_hot
     - 26.52
     - 75.19
     - 67.49
     - 76.06
     - 88.54
     - 0.2989
     - 66.54
     - **100.7**
     - **102.3**
     - 1.074
     - 0.4254
     - 1.001
     - 0.4823
     - 0.714
     - 
     - 26.52
     - 75.19
     - 67.49
     - 66.54
   * - fs_lowv_cold
     - 24.6
     - 71.15
     - 68.89
     - 75.47
     - 79.85
     - 0.246
     - 67.27
     - **101.1**
     - **101.6**
     - 1.403
     - 0.5975
     - 1.28
     - 0.5959
     - 0.91
     - 
     - 24.6
     - 71.15
     - 68.89
     - 67.27
   * - fs_lowv_hot
     - 25.49
     - 83.16
     - 68.2
     - 67.89
     - 77.52
     - 0.334
     - 66.42
     - **101**
     - **101.4**
     - 1.498
     - 0.6072
     - 1.408
     - 0.6458
     - 0.9757
     - **67.89**
     - 25.49
     - 83.16
     - 68.2
     - 66.42
   * - fs_highv_cold
     - 17.78
     - 67.09
     - 69.22
     - 76.55
     - 86
     - 0.829
     - 68.08
     - **101**
     - **102**
     - 0.9164
     - 0.3817
     - 0.8084
     - 0.3737
     - 0.5809
     - 
     - 17.78
     - 67.09
     - 69.22
     - 68.08
   * - fs_highv_hot
     - 24.88
     - 79.79
     - 68.55
     - 70.1
     - 83.44
     - 0.345
     - 67.02
     - **101**
     - **101.7**
     - 1.079
     - 0.4278
     - 1.001
     - 0.4559
     - 0.6957
     - 
     - 24.88
     - 79.79
     - 68.55
     - 67.02
   * - tt_passives_high_cold
     - 22.36
     - 70.02
     - 70.54
     - 77.34
     - 85.66
     - 0.674
     - 70.13
     - **101**
     - **102.4**
     - 1.123
     - 0.4744
     - 1.021
     - 0.4798
     - 0.7271
     - 
     - 22.36
     - 70.02
     - 70.54
     - 70.13
   * - tt_passives_low_hot
     - 28.02
     - 71.4
     - 65.7
     - 74.53
     - 84.36
     - 0.392
     - 63.87
     - **100.8**
     - **101.8**
     - 1.238
     - 0.4925
     - 1.159
     - 0.5476
     - 0.8164
     - 
     - 28.02
     - 71.4
     - 65.7
     - 63.87
   * - ss_lowv_hot_passives_high
     - 24.9
     - 84.17
     - 69
     - 73.41
     - 77.25
     - 0.286
     - 67.96
     - **100.9**
     - **101.8**
     - 1.746
     - 0.7226
     - 1.713
     - 0.7678
     - 1.159
     - 73.41
     - 24.9
     - 84.17
     - 69
     - 67.96
   * - fs_lowv_hot_passives_high
     - 31.92
     - 88.67
     - 70.04
     - 68.02
     - 76.76
     - 0.319
     - 68.72
     - **101.1**
     - **101.5**
     - 1.499
     - 0.6092
     - 1.409
     - 0.6457
     - 0.9756
     - **68.02**
     - 31.92
     - 88.67
     - 70.04
     - 68.72

Missed: stress at every crossing; sampler_stress at every crossing; gain_headroom at ff_lowv_hot, fs_lowv_hot, fs_lowv_hot_passives_high.

Targets missed: none.

Crossings
=========

Each crossing is a process corner at a supply end and a temperature end, named process, supply and
temperature (lowv is 1.62 V, highv 1.98 V, cold -40 C, hot 85 C), and tt with the passives at their high
end at -40 C and their low end at 85 C at 1.8 V. Each cell is the worst figure over the row's modes and
output levels. The benches simulate the extracted fh_core and the schematics of the other blocks, from
``make crossings`` at revision c43baa5. A figure in bold misses its row.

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
     - 66.83
     - 74.97
     - 64.4
     - 1.458
     - 0.6294
     - 1.347
     - 0.642
     - 0.9588
     - 
   * - tt_lowv_hot
     - 66.88
     - 70.81
     - 65.04
     - 1.496
     - 0.6145
     - 1.411
     - 0.6699
     - 0.9908
     - 
   * - tt_highv_cold
     - 66.86
     - 76.26
     - 65.1
     - 0.9254
     - 0.3961
     - 0.8189
     - 0.3881
     - 0.5948
     - 
   * - tt_highv_hot
     - 67.12
     - 73.2
     - 65.74
     - 1.071
     - 0.4342
     - 0.9883
     - 0.468
     - 0.7021
     - 
   * - ss_lowv_cold
     - 66.65
     - 75.44
     - 63.86
     - 1.704
     - 0.7512
     - 1.556
     - 0.7391
     - 1.123
     - 
   * - ss_lowv_hot
     - 66.39
     - 71.78
     - 64.25
     - 1.744
     - 0.7336
     - 1.702
     - 0.7682
     - 1.159
     - **71.78**
   * - ss_highv_cold
     - 66.33
     - 76.8
     - 64.59
     - 1.062
     - 0.4636
     - 0.9342
     - 0.4385
     - 0.6826
     - 
   * - ss_highv_hot
     - 66.62
     - 74.34
     - 65.14
     - 1.234
     - 0.511
     - 1.183
     - 0.5315
     - 0.8118
     - 
   * - ff_lowv_cold
     - 67.41
     - 74.31
     - 65.29
     - 1.264
     - 0.5389
     - 1.177
     - 0.5607
     - 0.8261
     - 
   * - ff_lowv_hot
     - 67.45
     - 69.18
     - 65.84
     - 1.297
     - 0.5244
     - 1.211
     - 0.5889
     - 0.8573
     - **69.18**
   * - ff_highv_cold
     - 67.51
     - 75.52
     - 65.77
     - 0.8205
     - 0.3471
     - 0.7304
     - 0.3484
     - 0.5246
     - 
   * - ff_highv_hot
     - 67.68
     - 71.36
     - 66.42
     - 0.9414
     - 0.3772
     - 0.8603
     - 0.4165
     - 0.6153
     - 
   * - sf_lowv_cold
     - 66.83
     - 75.61
     - 65.27
     - 1.563
     - 0.6838
     - 1.48
     - 0.6986
     - 1.03
     - 
   * - sf_lowv_hot
     - 66.54
     - 72.27
     - 65.05
     - 1.523
     - 0.6277
     - 1.452
     - 0.701
     - 1.021
     - 
   * - sf_highv_cold
     - 66.45
     - 76.86
     - 65.07
     - 0.9501
     - 0.4102
     - 0.85
     - 0.4069
     - 0.6155
     - 
   * - sf_highv_hot
     - 66.72
     - 74.73
     - 65.54
     - 1.074
     - 0.4365
     - 0.994
     - 0.4824
     - 0.7138
     - 
   * - fs_lowv_cold
     - 67.45
     - 73.33
     - 64.42
     - 1.403
     - 0.6077
     - 1.273
     - 0.5959
     - 0.9099
     - 
   * - fs_lowv_hot
     - 67.76
     - **64.54**
     - 65.86
     - 1.498
     - 0.6192
     - 1.401
     - 0.6457
     - 0.9755
     - **64.54**
   * - fs_highv_cold
     - 67.65
     - 74.55
     - 65.5
     - 0.9166
     - 0.3909
     - 0.8024
     - 0.3737
     - 0.5809
     - 
   * - fs_highv_hot
     - 68.02
     - 66.57
     - 66.77
     - 1.079
     - 0.4395
     - 0.9947
     - 0.456
     - 0.6955
     - 
   * - tt_passives_high_cold
     - 68.36
     - 76.17
     - 66.81
     - 1.123
     - 0.4835
     - 1.014
     - 0.4799
     - 0.727
     - 
   * - tt_passives_low_hot
     - 65.51
     - 73.12
     - 63.44
     - 1.238
     - 0.5038
     - 1.153
     - 0.5477
     - 0.8164
     - 

Missed: gain_headroom at ss_lowv_hot, gain_headroom at ff_lowv_hot, gain at fs_lowv_hot, gain_headroom at fs_lowv_hot.

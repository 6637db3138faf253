.. Written by records/table.py from the sign-off run of crossings; remake it with make crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - slow
     - fast
     - ss_cold_low_bcs
     - ff_hot_low
     - ss_hot_low
     - ff_hot_high_wcs
     - ff_cold_high
     - Verdict
   * - function_typical
     - Mohm
     - 1.934
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - function
     - Mohm
     - 1.934
     - 2.51
     - 1.418
     - 1.656
     - 1.415
     - 2.111
     - 2.109
     - 1.66
     - pass
   * - transimpedance
     - Mohm
     - 1.929
     - 2.502
     - 1.409
     - 1.653
     - 1.406
     - 2.104
     - 2.086
     - 1.657
     - pass
   * - bandwidth
     - kHz
     - 234.4
     - 190.2
     - 284.2
     - 286
     - 277.8
     - 195.7
     - 188.4
     - 295.8
     - pass
   * - peaking
     - dB
     - 0.0001
     - 0.0001
     - 0.0001
     - 0.0001
     - 0
     - 0.0001
     - 0.0001
     - 0
     - pass
   * - input_noise
     - pA/rtHz
     - 0.2169
     - 0.1704
     - 0.288
     - 0.2198
     - 0.2883
     - 0.2273
     - 0.2253
     - 0.2167
     - pass
   * - thd
     - dBc
     - -59.61
     - -57.78
     - -57.68
     - -62.93
     - -57.41
     - -57.66
     - -53.78
     - -61.96
     - pass
   * - output_cm
     - V
     - 0.4438
     - 0.4456
     - 0.4415
     - 0.4414
     - 0.439
     - 0.4416
     - 0.4462
     - 0.4434
     - pass
   * - power
     - uW
     - 119.8
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - startup
     - us
     - 0
     - 2.51 / 0
     - 0
     - 0.769 / 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - stability_tia
     - deg
     - 91.62 / 91.64
     - 91.65 / 91.67
     - 91.96 / 91.98
     - 91.34 / 91.36
     - 92.09 / 92.11
     - 92.12 / 92.13
     - 92.31 / 92.32
     - 91.12 / 91.14
     - pass
   * - stability_fda
     - deg
     - 76.53
     - 78.05
     - 74.12
     - 70.55
     - 72.91
     - 79.35
     - 82.48
     - 73.17
     - pass
   * - stability_cmfb
     - deg
     - 70.44
     - 72.04
     - 67.28
     - 65.38
     - 65.7
     - 70.83
     - 73.72
     - 68.57
     - pass
   * - stability_reference
     - deg
     - 64.26
     - 65.72
     - 64.24
     - 64.2
     - 65.26
     - 69.29
     - 65.57
     - 58.43
     - pass
   * - model_agreement
     - dB
     - 0.01534
     - 0.02573
     - 0.009986
     - 0.008744
     - 0.01048
     - 0.02065
     - 0.02786
     - 0.01019
     - pass
   * - reference_start_offset (vos=-0.01)
     - V
     - 0.4771
     - 0.4785
     - 0.4776
     - 0.4756
     - 0.4775
     - 0.4804
     - 0.4819
     - 0.4753
     - pass
   * - reference_start_offset (vos=0.01)
     - V
     - 0.4213
     - 0.423
     - 0.4214
     - 0.4201
     - 0.4214
     - 0.4242
     - 0.4257
     - 0.4199
     - pass
   * - reference_start_offset_fast (vos=-0.01)
     - V
     - 0.4771
     - 0.4785
     - 0.4776
     - 0.4756
     - 0.4775
     - 0.4804
     - 0.4819
     - 0.4753
     - pass
   * - reference_start_offset_fast (vos=0.01)
     - V
     - 0.4213
     - 0.423
     - 0.4214
     - 0.4201
     - 0.4214
     - 0.4242
     - 0.4257
     - 0.4199
     - pass
   * - range2_transimpedance (rng=1)
     - Mohm
     - 0.238
     - 0.3092
     - 0.1739
     - 0.204
     - 0.1736
     - 0.2597
     - 0.2584
     - 0.2044
     - pass
   * - range2_bandwidth (rng=1)
     - kHz
     - 1252
     - 993.4
     - 1560
     - 1512
     - 1515
     - 1014
     - 1020
     - 1614
     - pass
   * - range2_peaking (rng=1)
     - dB
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - range2_noise (rng=1)
     - pA/rtHz
     - 1.098
     - 0.819
     - 1.55
     - 1.149
     - 1.551
     - 1.152
     - 1.121
     - 1.11
     - pass
   * - range2_thd (ipeak=1.2u rng=1)
     - dBc
     - -68.04
     - -73.31
     - -63.01
     - -76.87
     - -63.27
     - -66.46
     - -61
     - -69.7
     - pass
   * - range2_stability_tia (rng=1)
     - deg
     - 89.16 / 89.19
     - 88.84 / 88.88
     - 89.95 / 89.99
     - 88.61 / 88.65
     - 90.13 / 90.16
     - 89.83 / 89.86
     - 90.45 / 90.48
     - 88.44 / 88.48
     - pass
   * - stability_fda_margin
     - deg
     - 76.53
     - 78.05
     - 74.12
     - 70.55
     - 72.91
     - 79.35
     - 82.48
     - 73.17
     - pass
   * - range2_stability_fda_margin (rng=1)
     - deg
     - 82.52
     - 85.25
     - 78.88
     - 77.84
     - 78.05
     - 85.49
     - 86.94
     - 78.97
     - pass
   * - range_change
     - us
     - 3.013
     - 3.692
     - 2.445
     - 2.477
     - 2.486
     - 3.594
     - 3.592
     - 2.4
     - pass
   * - range2_model_agreement
     - dB
     - 0.001185
     - 0.001403
     - 0.0007224
     - 0.001308
     - 0.00073
     - 0.0009706
     - 0.001732
     - 0.0009637
     - pass
   * - pd_current
     - nA
     - 5.153
     - 0.3855
     - 141.7
     - 0.3543
     - 121.4
     - 13.08
     - 141.2
     - 9.328
     - pass
   * - wake_up
     - us
     - 7.445
     - 10.95
     - 4.673
     - 7.311
     - 5.101
     - 9.001
     - 6.521
     - 5.802
     - pass
   * - startup_pd
     - us
     - 2.867 / 2.864
     - 5.096 / 5.058
     - 1.599 / 1.595
     - 3.639 / 3.632
     - 1.949 / 1.946
     - 3.667 / 3.666
     - 1.956 / 1.947
     - 2.186 / 2.184
     - pass
   * - input_noise_margin
     - pA/rtHz
     - 0.2169
     - 0.1704
     - 0.288
     - 0.2198
     - 0.2883
     - 0.2273
     - 0.2253
     - 0.2167
     - not judged
   * - model_zt_1k
     - Mohm
     - 1.929
     - 2.502
     - 1.409
     - 1.653
     - 1.406
     - 2.104
     - 2.086
     - 1.657
     - pass
   * - model_bw
     - kHz
     - 232.5
     - 188.6
     - 281.7
     - 283.7
     - 275.5
     - 194.2
     - 186.6
     - 292.9
     - pass
   * - model_in_10k
     - pA/rtHz
     - 0.2164
     - 0.17
     - 0.2872
     - 0.2194
     - 0.2874
     - 0.2265
     - 0.2245
     - 0.2162
     - pass
   * - overload_recovery (iover=300n)
     - us
     - 3.063
     - 3.892
     - 2.377
     - 2.446
     - 2.443
     - 3.771
     - 3.816
     - 2.325
     - not judged
   * - overload_recovery (iover=1.5u)
     - us
     - 7.086
     - 11.35
     - 3.464
     - 7.363
     - 4.531
     - 8.637
     - 6.472
     - 4.707
     - not judged
   * - range2_overload_recovery (ifull=1.2u iover=2.4u rng=1)
     - us
     - 0.397
     - 0.57
     - 0.292
     - 0.337
     - 0.305
     - 0.527
     - 0.485
     - 0.287
     - not judged
   * - range2_overload_recovery (ifull=1.2u iover=12u rng=1)
     - us
     - 1.064
     - 2.251
     - 0.45
     - 0.977
     - 0.522
     - 1.533
     - 1.071
     - 0.509
     - not judged
   * - supply_rejection
     - 
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - output_cm_mismatch
     - 
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - function_mismatch
     - 
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch
     - 
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast
     - 
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass

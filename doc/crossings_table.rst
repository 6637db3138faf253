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
     - 1.933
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
     - 1.933
     - 2.508
     - 1.418
     - 1.655
     - 1.415
     - 2.11
     - 2.108
     - 1.659
     - pass
   * - transimpedance
     - Mohm
     - 1.928
     - 2.501
     - 1.409
     - 1.652
     - 1.405
     - 2.103
     - 2.085
     - 1.656
     - pass
   * - bandwidth
     - kHz
     - 234.7
     - 190.4
     - 284.5
     - 286.2
     - 278.1
     - 196
     - 188.6
     - 296
     - pass
   * - peaking
     - dB
     - 0.0001
     - 0.0001
     - 0.0001
     - 0
     - 0
     - 0.0001
     - 0.0001
     - 0
     - pass
   * - input_noise
     - pA/rtHz
     - 0.217
     - 0.1704
     - 0.2881
     - 0.2199
     - 0.2884
     - 0.2273
     - 0.2254
     - 0.2168
     - pass
   * - thd
     - dBc
     - -59.6
     - -57.79
     - -57.61
     - -62.92
     - -57.34
     - -57.65
     - -53.73
     - -61.94
     - pass
   * - output_cm
     - V
     - 0.4443
     - 0.4461
     - 0.4423
     - 0.4419
     - 0.4397
     - 0.4423
     - 0.4469
     - 0.4437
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
     - 2.486 / 0
     - 0
     - 0.755 / 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - stability_tia
     - deg
     - 91.71 / 91.73
     - 91.75 / 91.77
     - 92.04 / 92.05
     - 91.45 / 91.47
     - 92.16 / 92.18
     - 92.2 / 92.22
     - 92.38 / 92.39
     - 91.22 / 91.24
     - pass
   * - stability_fda
     - deg
     - 71.14
     - 73.02
     - 68.43
     - 65.66
     - 67.51
     - 74.01
     - 76.59
     - 67.68
     - pass
   * - stability_cmfb
     - deg
     - 69.96
     - 71.63
     - 66.68
     - 65.07
     - 65.12
     - 70.23
     - 73.07
     - 68.17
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
     - 0.01294
     - 0.02279
     - 0.007738
     - 0.007768
     - 0.008383
     - 0.01689
     - 0.02164
     - 0.008698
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
     - 0.2379
     - 0.309
     - 0.1738
     - 0.2039
     - 0.1735
     - 0.2595
     - 0.2583
     - 0.2043
     - pass
   * - range2_bandwidth (rng=1)
     - kHz
     - 1312
     - 1037
     - 1640
     - 1582
     - 1590
     - 1064
     - 1069
     - 1695
     - pass
   * - range2_peaking (rng=1)
     - dB
     - 0
     - 0
     - 0.0001
     - 0
     - 0
     - 0
     - 0
     - 0
     - pass
   * - range2_noise (rng=1)
     - pA/rtHz
     - 1.098
     - 0.8195
     - 1.551
     - 1.15
     - 1.552
     - 1.153
     - 1.122
     - 1.111
     - pass
   * - range2_thd (ipeak=1.2u rng=1)
     - dBc
     - -67.98
     - -73.36
     - -62.86
     - -76.78
     - -63.12
     - -66.4
     - -60.84
     - -69.61
     - pass
   * - range2_stability_tia (rng=1)
     - deg
     - 89.82 / 89.88
     - 89.61 / 89.67
     - 90.47 / 90.52
     - 89.35 / 89.42
     - 90.66 / 90.71
     - 90.48 / 90.54
     - 90.96 / 91.01
     - 89.12 / 89.18
     - pass
   * - stability_fda_margin
     - deg
     - 71.14
     - 73.02
     - 68.43
     - 65.66
     - 67.51
     - 74.01
     - 76.59
     - 67.68
     - pass
   * - range2_stability_fda_margin (rng=1)
     - deg
     - 77.71
     - 80.89
     - 73.64
     - 73.61
     - 73.1
     - 80.69
     - 81.51
     - 74.07
     - pass
   * - range_change
     - us
     - 3.004
     - 3.682
     - 2.438
     - 2.47
     - 2.479
     - 3.582
     - 3.581
     - 2.393
     - pass
   * - range2_model_agreement
     - dB
     - 0.001133
     - 0.001519
     - 0.0007834
     - 0.001258
     - 0.00072
     - 0.001043
     - 0.001811
     - 0.0009461
     - pass
   * - pd_current
     - nA
     - 5.179
     - 0.383
     - 142
     - 0.3523
     - 121.5
     - 13.09
     - 141.5
     - 9.408
     - pass
   * - wake_up
     - us
     - 7.435
     - 10.94
     - 4.666
     - 7.304
     - 5.094
     - 8.988
     - 6.51
     - 5.795
     - pass
   * - startup_pd
     - us
     - 2.869 / 2.866
     - 5.097 / 5.059
     - 1.601 / 1.598
     - 3.64 / 3.632
     - 1.952 / 1.949
     - 3.672
     - 1.959 / 1.95
     - 2.187 / 2.185
     - pass
   * - input_noise_margin
     - pA/rtHz
     - 0.217
     - 0.1704
     - 0.2881
     - 0.2199
     - 0.2884
     - 0.2273
     - 0.2254
     - 0.2168
     - not judged
   * - model_zt_1k
     - Mohm
     - 1.927
     - 2.501
     - 1.409
     - 1.652
     - 1.405
     - 2.103
     - 2.085
     - 1.655
     - pass
   * - model_bw
     - kHz
     - 233.1
     - 189
     - 282.6
     - 284.3
     - 276.3
     - 194.8
     - 187.3
     - 293.6
     - pass
   * - model_in_10k
     - pA/rtHz
     - 0.2165
     - 0.1701
     - 0.2873
     - 0.2195
     - 0.2875
     - 0.2266
     - 0.2246
     - 0.2163
     - pass
   * - overload_recovery (iover=300n)
     - us
     - 3.053
     - 3.882
     - 2.371
     - 2.444
     - 2.438
     - 3.761
     - 3.809
     - 2.316
     - not judged
   * - overload_recovery (iover=1.5u)
     - us
     - 7.078
     - 11.34
     - 3.46
     - 7.359
     - 4.519
     - 8.624
     - 6.461
     - 4.704
     - not judged
   * - range2_overload_recovery (ifull=1.2u iover=2.4u rng=1)
     - us
     - 0.391
     - 0.551
     - 0.28
     - 0.323
     - 0.294
     - 0.512
     - 0.473
     - 0.276
     - not judged
   * - range2_overload_recovery (ifull=1.2u iover=12u rng=1)
     - us
     - 1.039
     - 2.219
     - 0.439
     - 0.953
     - 0.5
     - 1.512
     - 1.053
     - 0.488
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

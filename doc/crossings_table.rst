.. Written by records/table.py from the sign-off run of crossings; remake it with make crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - tt
     - slow
     - fast
     - ff_hot_low
     - ss_hot_low
     - ss_cold_low_bcs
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
     - 1.419
     - 1.416
     - 2.11
     - 1.655
     - 2.111
     - 1.659
     - pass
   * - transimpedance
     - Mohm
     - 1.928
     - 2.501
     - 1.411
     - 1.408
     - 2.103
     - 1.652
     - 2.095
     - 1.656
     - pass
   * - bandwidth
     - kHz
     - 235.1
     - 190.8
     - 284.6
     - 278.1
     - 196.4
     - 286.7
     - 188.3
     - 296.5
     - pass
   * - peaking
     - dB
     - 0.0001
     - 0.0001
     - 0.0001
     - 0
     - 0.0001
     - 0
     - 0.0001
     - 0
     - pass
   * - input_noise
     - pA/rtHz
     - 0.217
     - 0.1704
     - 0.2877
     - 0.2879
     - 0.2273
     - 0.2199
     - 0.2247
     - 0.2168
     - pass
   * - thd
     - dBc
     - -59.6
     - -57.79
     - -58.55
     - -58.4
     - -57.66
     - -62.93
     - -54.74
     - -61.94
     - pass
   * - output_cm
     - V
     - 0.4443
     - 0.4461
     - 0.4423
     - 0.4398
     - 0.4423
     - 0.4419
     - 0.447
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
     - 2.45 / 0
     - 0
     - 0
     - 0
     - 0.716 / 0
     - 0
     - 0
     - pass
   * - stability_tia
     - deg
     - 91.9 / 91.91
     - 91.95 / 91.97
     - 92.19 / 92.2
     - 92.32 / 92.33
     - 92.38 / 92.39
     - 91.67 / 91.69
     - 92.51 / 92.52
     - 91.41 / 91.43
     - pass
   * - stability_fda
     - deg
     - 57.37
     - 60.15
     - 54.03
     - 53.92
     - 60.89
     - 52.77
     - 62.14
     - 53.21
     - pass
   * - stability_cmfb
     - deg
     - 70.12
     - 71.81
     - 66.87
     - 65.32
     - 70.42
     - 65.27
     - 73.27
     - 68.34
     - pass
   * - stability_reference
     - deg
     - 64.26
     - 65.71
     - 64.2
     - 65.23
     - 69.28
     - 64.19
     - 65.54
     - 58.43
     - pass
   * - reference_start_offset (vos=-0.01)
     - V
     - 0.4771
     - 0.4785
     - 0.4776
     - 0.4776
     - 0.4804
     - 0.4756
     - 0.482
     - 0.4753
     - pass
   * - reference_start_offset (vos=0.01)
     - V
     - 0.4213
     - 0.423
     - 0.4214
     - 0.4215
     - 0.4242
     - 0.4201
     - 0.4258
     - 0.4199
     - pass
   * - reference_start_offset_fast (vos=-0.01)
     - V
     - 0.4771
     - 0.4785
     - 0.4776
     - 0.4776
     - 0.4804
     - 0.4756
     - 0.482
     - 0.4753
     - pass
   * - reference_start_offset_fast (vos=0.01)
     - V
     - 0.4213
     - 0.423
     - 0.4214
     - 0.4215
     - 0.4242
     - 0.4201
     - 0.4258
     - 0.4199
     - pass
   * - reference_start_mismatch (vos=0 sample 1)
     - V
     - 0.4522
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 2)
     - V
     - 0.4541
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 3)
     - V
     - 0.4514
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 4)
     - V
     - 0.4521
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 5)
     - V
     - 0.4508
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 6)
     - V
     - 0.4573
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 7)
     - V
     - 0.4441
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 8)
     - V
     - 0.447
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 9)
     - V
     - 0.4433
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 10)
     - V
     - 0.45
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 11)
     - V
     - 0.4587
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 12)
     - V
     - 0.4464
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 13)
     - V
     - 0.4453
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 14)
     - V
     - 0.4515
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 15)
     - V
     - 0.4512
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 16)
     - V
     - 0.4488
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 17)
     - V
     - 0.4602
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 18)
     - V
     - 0.4522
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 19)
     - V
     - 0.4446
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch (vos=0 sample 20)
     - V
     - 0.4549
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 1)
     - V
     - 0.4522
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 2)
     - V
     - 0.4541
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 3)
     - V
     - 0.4514
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 4)
     - V
     - 0.4521
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 5)
     - V
     - 0.4508
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 6)
     - V
     - 0.4573
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 7)
     - V
     - 0.4441
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 8)
     - V
     - 0.447
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 9)
     - V
     - 0.4433
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 10)
     - V
     - 0.45
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 11)
     - V
     - 0.4587
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 12)
     - V
     - 0.4464
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 13)
     - V
     - 0.4453
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 14)
     - V
     - 0.4515
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 15)
     - V
     - 0.4512
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 16)
     - V
     - 0.4488
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 17)
     - V
     - 0.4602
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 18)
     - V
     - 0.4522
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 19)
     - V
     - 0.4446
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - reference_start_mismatch_fast (vos=0 sample 20)
     - V
     - 0.4549
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - pass
   * - overload_recovery (iover=300n)
     - us
     - 3.037
     - 3.857
     - 2.36
     - 2.423
     - 3.738
     - 2.43
     - 3.798
     - 2.292
     - not judged
   * - overload_recovery (iover=1.5u)
     - us
     - 8.799
     - 15.42
     - 3.449
     - 5
     - 11.25
     - 7.806
     - 8.87
     - 4.69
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
   * - model_agreement
     - 
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - fail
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

The run gave these rows no pass:

* model_agreement (fail): there is no [[bench]] named model yet

Written by python3 -m regenslicer.datasheet from the CI run of commit 4b6757f.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coil
     - pw_error_us
     - model_width_us
     - transistor_width_us
     - noise_mv_rms
     - ber
     - ber_bits
     - ber_margin_sigma
     - acquisition_us
     - drift_limit_v_per_ms
     - drift_errors
     - drift_bits
   * - tt
     - 0.5 V, 30%
     - 0.0161
     - 2.86
     - 2.844
     - 0.7382
     - 0
     - 2048
     - 50.9
     - 576
     - 0.0318
     - 0
     - 248
   * - tt
     - 0.5 V, 100%
     - 0.0207
     - 3.32
     - 3.341
     - 0.7382
     - 0
     - 2048
     - 51.2
     - 240
     - 0.0318
     - 0
     - 248
   * - tt
     - 0.7 V, 30%
     - 0.0582
     - 3.2
     - 3.258
     - 0.6359
     - 0
     - 2048
     - 59.8
     - 832
     - 0.035
     - 0
     - 225
   * - tt
     - 0.7 V, 100%
     - 0.069
     - 3.48
     - 3.549
     - 0.6359
     - 0
     - 2048
     - 59
     - 688
     - 0.035
     - 0
     - 225
   * - ss_cold
     - 0.5 V, 30%
     - 0.122
     - 2.38
     - 2.502
     - 0.7537
     - 0
     - 2048
     - 51.2
     - 816
     - 0.0352
     - 0
     - 224
   * - ss_cold
     - 0.5 V, 100%
     - 0.0803
     - 2.86
     - 2.94
     - 0.7537
     - 0
     - 2048
     - 51.7
     - 320
     - 0.0352
     - 0
     - 224
   * - ss_cold
     - 0.7 V, 30%
     - 0.046
     - 3.08
     - 3.034
     - 0.8557
     - 0
     - 2048
     - 41.3
     - 960
     - 0.0318
     - 0
     - 248
   * - ss_cold
     - 0.7 V, 100%
     - 0.0329
     - 3.34
     - 3.307
     - 0.8557
     - 0
     - 2048
     - 40.5
     - 816
     - 0.0318
     - 0
     - 248
   * - ff_hot
     - 0.5 V, 30%
     - 0.1048
     - 3.19
     - 3.085
     - 0.8041
     - 0
     - 2048
     - 55.4
     - 560
     - 0.0637
     - 0
     - 125
   * - ff_hot
     - 0.5 V, 100%
     - 0.0054
     - 3.66
     - 3.665
     - 0.8041
     - 0
     - 2048
     - 54.7
     - 256
     - 0.0637
     - 0
     - 125
   * - ff_hot
     - 0.7 V, 30%
     - 0.0199
     - 3.48
     - 3.5
     - 0.6955
     - 0
     - 2048
     - 69.4
     - 784
     - 0.0543
     - 0
     - 146
   * - ff_hot
     - 0.7 V, 100%
     - 0.0395
     - 3.73
     - 3.769
     - 0.6955
     - 0
     - 2048
     - 68.8
     - 560
     - 0.0543
     - 0
     - 146
   * - fs_cold
     - 0.5 V, 30%
     - 0.1413
     - 2.7
     - 2.559
     - 0.6719
     - 0
     - 2048
     - 53.3
     - 528
     - 0.0416
     - 0
     - 190
   * - fs_cold
     - 0.5 V, 100%
     - 0.084
     - 3.03
     - 2.946
     - 0.6719
     - 0
     - 2048
     - 56.7
     - 272
     - 0.0416
     - 0
     - 190
   * - fs_cold
     - 0.7 V, 30%
     - 0.0001
     - 3.17
     - 3.17
     - 0.7278
     - 0
     - 2048
     - 49.1
     - 704
     - 0.0303
     - 0
     - 260
   * - fs_cold
     - 0.7 V, 100%
     - 0.0161
     - 3.43
     - 3.446
     - 0.7278
     - 0
     - 2048
     - 48.2
     - 576
     - 0.0303
     - 0
     - 260
   * - fs_hot
     - 0.5 V, 30%
     - 0.1726
     - 2.69
     - 2.517
     - 0.7572
     - 0
     - 2048
     - 54.3
     - 656
     - 0.0447
     - 0
     - 177
   * - fs_hot
     - 0.5 V, 100%
     - 0.0618
     - 3.22
     - 3.158
     - 0.7572
     - 0
     - 2048
     - 55.1
     - 192
     - 0.0447
     - 0
     - 177
   * - fs_hot
     - 0.7 V, 30%
     - 0.0137
     - 3.01
     - 3.024
     - 0.6061
     - 0
     - 2048
     - 74
     - 832
     - 0.0393
     - 0
     - 201
   * - fs_hot
     - 0.7 V, 100%
     - 0.0116
     - 3.34
     - 3.352
     - 0.6061
     - 0
     - 2048
     - 72.6
     - 640
     - 0.0393
     - 0
     - 201

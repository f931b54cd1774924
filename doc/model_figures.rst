Written by python3 -m regenslicer.datasheet from the CI run of commit 00d3afb.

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
     - 0.0027
     - 2.93
     - 2.927
     - 0.7543
     - 0
     - 2048
     - 49.9
     - 528
     - 0.0342
     - 0
     - 230
   * - tt
     - 0.5 V, 100%
     - 0.0382
     - 3.36
     - 3.398
     - 0.7543
     - 0
     - 2048
     - 50.4
     - 192
     - 0.0342
     - 0
     - 230
   * - tt
     - 0.7 V, 30%
     - 0.0744
     - 3.26
     - 3.334
     - 0.6586
     - 0
     - 2048
     - 57.1
     - 816
     - 0.0351
     - 0
     - 224
   * - tt
     - 0.7 V, 100%
     - 0.0772
     - 3.55
     - 3.627
     - 0.6586
     - 0
     - 2048
     - 56.2
     - 640
     - 0.0351
     - 0
     - 224
   * - ss_cold
     - 0.5 V, 30%
     - 0.1791
     - 2.42
     - 2.599
     - 0.7623
     - 0
     - 2048
     - 50.7
     - 960
     - 0.0354
     - 15
     - 223
   * - ss_cold
     - 0.5 V, 100%
     - 0.1311
     - 2.88
     - 3.011
     - 0.7623
     - 0
     - 2048
     - 51.3
     - 320
     - 0.0354
     - 0
     - 223
   * - ss_cold
     - 0.7 V, 30%
     - 0.1064
     - 3.01
     - 3.116
     - 0.8058
     - 0
     - 2048
     - 50.7
     - 496
     - 0.0339
     - 0
     - 232
   * - ss_cold
     - 0.7 V, 100%
     - 0.1201
     - 3.27
     - 3.39
     - 0.8058
     - 0
     - 2048
     - 49.9
     - 368
     - 0.0339
     - 0
     - 232
   * - ff_hot
     - 0.5 V, 30%
     - 0.0991
     - 3.25
     - 3.151
     - 0.8248
     - 0
     - 2048
     - 54.2
     - 528
     - 0.0654
     - 0
     - 121
   * - ff_hot
     - 0.5 V, 100%
     - 0.0044
     - 3.72
     - 3.724
     - 0.8248
     - 0
     - 2048
     - 53.6
     - 240
     - 0.0654
     - 0
     - 121
   * - ff_hot
     - 0.7 V, 30%
     - 0.031
     - 3.52
     - 3.551
     - 0.719
     - 0
     - 2048
     - 67.5
     - 768
     - 0.0593
     - 0
     - 134
   * - ff_hot
     - 0.7 V, 100%
     - 0.0432
     - 3.78
     - 3.823
     - 0.719
     - 0
     - 2048
     - 66.9
     - 528
     - 0.0593
     - 0
     - 134
   * - fs_cold
     - 0.5 V, 30%
     - 0.0949
     - 2.75
     - 2.655
     - 0.6856
     - 0
     - 2048
     - 53
     - 496
     - 0.0447
     - 0
     - 177
   * - fs_cold
     - 0.5 V, 100%
     - 0.056
     - 3.07
     - 3.014
     - 0.6856
     - 0
     - 2048
     - 56.4
     - 256
     - 0.0447
     - 0
     - 177
   * - fs_cold
     - 0.7 V, 30%
     - 0.0006
     - 3.25
     - 3.251
     - 0.7551
     - 0
     - 2048
     - 47.2
     - 688
     - 0.0333
     - 0
     - 237
   * - fs_cold
     - 0.7 V, 100%
     - 0.0161
     - 3.51
     - 3.526
     - 0.7551
     - 0
     - 2048
     - 46.4
     - 528
     - 0.0333
     - 0
     - 237
   * - fs_hot
     - 0.5 V, 30%
     - 0.1659
     - 2.77
     - 2.604
     - 0.7763
     - 0
     - 2048
     - 52.9
     - 576
     - 0.048
     - 0
     - 165
   * - fs_hot
     - 0.5 V, 100%
     - 0.0443
     - 3.26
     - 3.216
     - 0.7763
     - 0
     - 2048
     - 53.8
     - 192
     - 0.048
     - 0
     - 165
   * - fs_hot
     - 0.7 V, 30%
     - 0.027
     - 3.07
     - 3.097
     - 0.6323
     - 0
     - 2048
     - 71
     - 832
     - 0.0406
     - 0
     - 194
   * - fs_hot
     - 0.7 V, 100%
     - 0.0347
     - 3.39
     - 3.425
     - 0.6323
     - 0
     - 2048
     - 69.8
     - 576
     - 0.0406
     - 0
     - 194

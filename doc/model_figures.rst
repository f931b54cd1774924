Written by python3 -m regenslicer.datasheet from the CI run of commit 752e8d5.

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
     - 0.0089
     - 2.78
     - 2.789
     - 0.6558
     - 0
     - 2048
     - 52.6
     - 448
     - 0.0317
     - 0
     - 248
   * - tt
     - 0.5 V, 100%
     - 0.0101
     - 3.15
     - 3.16
     - 0.6558
     - 0
     - 2048
     - 53
     - 192
     - 0.0317
     - 0
     - 248
   * - tt
     - 0.7 V, 30%
     - 0.0229
     - 3.06
     - 3.083
     - 0.5829
     - 0
     - 2048
     - 59.8
     - 816
     - 0.0349
     - 0
     - 226
   * - tt
     - 0.7 V, 100%
     - 0.025
     - 3.32
     - 3.345
     - 0.5829
     - 0
     - 2048
     - 58.9
     - 624
     - 0.0349
     - 0
     - 226
   * - ss_cold
     - 0.5 V, 30%
     - 0.099
     - 2.42
     - 2.519
     - 0.679
     - 0
     - 2048
     - 51.9
     - 528
     - 0.0352
     - 0
     - 224
   * - ss_cold
     - 0.5 V, 100%
     - 0.0582
     - 2.8
     - 2.858
     - 0.679
     - 0
     - 2048
     - 52.4
     - 256
     - 0.0352
     - 0
     - 224
   * - ss_cold
     - 0.7 V, 30%
     - 0.0629
     - 2.98
     - 2.917
     - 0.6968
     - 0
     - 2048
     - 45.7
     - 832
     - 0.0318
     - 0
     - 248
   * - ss_cold
     - 0.7 V, 100%
     - 0.0622
     - 3.23
     - 3.168
     - 0.6968
     - 0
     - 2048
     - 44.9
     - 704
     - 0.0318
     - 0
     - 248
   * - ff_hot
     - 0.5 V, 30%
     - 0.0622
     - 3.04
     - 2.978
     - 0.6617
     - 0
     - 2048
     - 69.9
     - 496
     - 0.0619
     - 0
     - 128
   * - ff_hot
     - 0.5 V, 100%
     - 0.0072
     - 3.4
     - 3.393
     - 0.6617
     - 0
     - 2048
     - 69.1
     - 192
     - 0.0619
     - 0
     - 128
   * - ff_hot
     - 0.7 V, 30%
     - 0.0017
     - 3.27
     - 3.272
     - 0.5954
     - 0
     - 2048
     - 84
     - 768
     - 0.0528
     - 0
     - 150
   * - ff_hot
     - 0.7 V, 100%
     - 0.0011
     - 3.51
     - 3.509
     - 0.5954
     - 0
     - 2048
     - 83.3
     - 496
     - 0.0528
     - 0
     - 150
   * - fs_cold
     - 0.5 V, 30%
     - 0.0719
     - 2.66
     - 2.588
     - 0.5992
     - 0
     - 2048
     - 56.3
     - 320
     - 0.0408
     - 0
     - 194
   * - fs_cold
     - 0.5 V, 100%
     - 0.0519
     - 2.91
     - 2.858
     - 0.5992
     - 0
     - 2048
     - 60.1
     - 192
     - 0.0408
     - 0
     - 194
   * - fs_cold
     - 0.7 V, 30%
     - 0.0168
     - 2.97
     - 2.953
     - 0.624
     - 0
     - 2048
     - 53.9
     - 656
     - 0.0297
     - 0
     - 265
   * - fs_cold
     - 0.7 V, 100%
     - 0.0027
     - 3.2
     - 3.197
     - 0.624
     - 0
     - 2048
     - 52.8
     - 496
     - 0.0297
     - 0
     - 265
   * - fs_hot
     - 0.5 V, 30%
     - 0.0735
     - 2.67
     - 2.596
     - 0.6222
     - 0
     - 2048
     - 73.5
     - 448
     - 0.0415
     - 0
     - 190
   * - fs_hot
     - 0.5 V, 100%
     - 0.0353
     - 3.03
     - 2.995
     - 0.6222
     - 0
     - 2048
     - 74.4
     - 144
     - 0.0415
     - 0
     - 190
   * - fs_hot
     - 0.7 V, 30%
     - 0.0012
     - 2.87
     - 2.869
     - 0.5096
     - 0
     - 2048
     - 97
     - 784
     - 0.0366
     - 0
     - 215
   * - fs_hot
     - 0.7 V, 100%
     - 0.0046
     - 3.14
     - 3.135
     - 0.5096
     - 0
     - 2048
     - 95.4
     - 560
     - 0.0366
     - 0
     - 215

Written by python3 -m regenslicer.datasheet from the CI run of commit 6ad588b.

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
     - 0.0023
     - 2.79
     - 2.792
     - 0.6559
     - 0
     - 2048
     - 52.7
     - 448
     - 0.0317
     - 0
     - 248
   * - tt
     - 0.5 V, 100%
     - 0.0034
     - 3.16
     - 3.163
     - 0.6559
     - 0
     - 2048
     - 53.1
     - 192
     - 0.0317
     - 0
     - 248
   * - tt
     - 0.7 V, 30%
     - 0.0278
     - 3.06
     - 3.088
     - 0.5828
     - 0
     - 2048
     - 59.8
     - 816
     - 0.0349
     - 0
     - 226
   * - tt
     - 0.7 V, 100%
     - 0.0197
     - 3.33
     - 3.35
     - 0.5828
     - 0
     - 2048
     - 59
     - 624
     - 0.0349
     - 0
     - 226
   * - ss_cold
     - 0.5 V, 30%
     - 0.0951
     - 2.43
     - 2.525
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
     - 0.063
     - 2.8
     - 2.863
     - 0.679
     - 0
     - 2048
     - 52.5
     - 256
     - 0.0352
     - 0
     - 224
   * - ss_cold
     - 0.7 V, 30%
     - 0.056
     - 2.98
     - 2.924
     - 0.6972
     - 0
     - 2048
     - 45.7
     - 832
     - 0.0318
     - 0
     - 248
   * - ss_cold
     - 0.7 V, 100%
     - 0.065
     - 3.24
     - 3.175
     - 0.6972
     - 0
     - 2048
     - 44.8
     - 704
     - 0.0318
     - 0
     - 248
   * - ff_hot
     - 0.5 V, 30%
     - 0.0603
     - 3.04
     - 2.98
     - 0.6619
     - 0
     - 2048
     - 69.8
     - 496
     - 0.0619
     - 0
     - 128
   * - ff_hot
     - 0.5 V, 100%
     - 0.0051
     - 3.4
     - 3.395
     - 0.6619
     - 0
     - 2048
     - 69.1
     - 192
     - 0.0619
     - 0
     - 128
   * - ff_hot
     - 0.7 V, 30%
     - 0.004
     - 3.27
     - 3.274
     - 0.5955
     - 0
     - 2048
     - 84
     - 768
     - 0.0528
     - 0
     - 150
   * - ff_hot
     - 0.7 V, 100%
     - 0.0012
     - 3.51
     - 3.511
     - 0.5955
     - 0
     - 2048
     - 83.3
     - 496
     - 0.0528
     - 0
     - 150
   * - fs_cold
     - 0.5 V, 30%
     - 0.0774
     - 2.67
     - 2.593
     - 0.5992
     - 0
     - 2048
     - 56.4
     - 320
     - 0.0408
     - 0
     - 194
   * - fs_cold
     - 0.5 V, 100%
     - 0.0471
     - 2.91
     - 2.863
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
     - 0.0114
     - 2.97
     - 2.959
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
     - 0.0069
     - 3.21
     - 3.203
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
     - 0.0698
     - 2.67
     - 2.6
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
     - 0.0322
     - 3.03
     - 2.998
     - 0.6222
     - 0
     - 2048
     - 74.5
     - 144
     - 0.0415
     - 0
     - 190
   * - fs_hot
     - 0.7 V, 30%
     - 0.002
     - 2.87
     - 2.872
     - 0.5095
     - 0
     - 2048
     - 97.1
     - 784
     - 0.0366
     - 0
     - 215
   * - fs_hot
     - 0.7 V, 100%
     - 0.0111
     - 3.15
     - 3.139
     - 0.5095
     - 0
     - 2048
     - 95.5
     - 560
     - 0.0366
     - 0
     - 215

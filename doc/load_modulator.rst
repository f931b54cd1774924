Written by python3 -m regenslicer.datasheet from the CI run of commit 6ad588b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coil
     - bit errors
     - weakest bit's swing (%)
     - clock start (us)
     - clock duty (%)
     - power, no logic (uW)
     - errors after the answer
     - dout pulses in the answer
   * - tt
     - 0.5 V
     - 0
     - 8.909
     - 0.2486
     - 55.47
     - 3.796
     - 0
     - 0
   * - tt
     - 0.7 V
     - 0
     - 8.599
     - 0.1747
     - 53.84
     - 3.418
     - 0
     - 0
   * - ss_cold
     - 0.5 V
     - 0
     - 9.629
     - 0.2532
     - 55.58
     - 2.252
     - 0
     - 0
   * - ss_cold
     - 0.7 V
     - 0
     - 9.536
     - 0.1773
     - 54.42
     - 2.204
     - 0
     - 0
   * - ff_hot
     - 0.5 V
     - 0
     - 7.782
     - 0.1767
     - 56.31
     - 7.814
     - 0
     - 0
   * - ff_hot
     - 0.7 V
     - 0
     - 7.631
     - 0.1056
     - 54.36
     - 6.488
     - 0
     - 0
   * - fs_cold
     - 0.5 V
     - 0
     - 8.419
     - 0.2527
     - 47.38
     - 2.787
     - 0
     - 0
   * - fs_cold
     - 0.7 V
     - 0
     - 8.355
     - 0.177
     - 48.31
     - 2.575
     - 0
     - 0
   * - fs_hot
     - 0.5 V
     - 0
     - 8.496
     - 0.2542
     - 46.55
     - 3.148
     - 0
     - 0
   * - fs_hot
     - 0.7 V
     - 0
     - 8.413
     - 0.1778
     - 47.67
     - 2.835
     - 0
     - 0

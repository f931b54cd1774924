Written by python3 -m regenslicer.datasheet from the CI run of commit 6ad588b.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.5 V, 30%
     - 0.5 V, 100%
     - 0.6 V, 30%
     - 0.6 V, 100%
     - 0.7 V, 30%
     - 0.7 V, 100%
   * - tt
     - 1.659 / 1.66
     - 2.089 / 2.08
     - 1.839 / not run
     - 2.152 / not run
     - 1.936 / 1.92
     - 2.199 / 2.19
   * - ss_cold
     - 1.426 / 1.35
     - 1.849 / 1.79
     - 1.68 / not run
     - 1.986 / not run
     - 1.79 / 1.83
     - 2.045 / 2.1
   * - ff_hot
     - 1.818 / 1.88
     - 2.237 / 2.26
     - 1.986 / not run
     - 2.296 / not run
     - 2.093 / 2.09
     - 2.346 / 2.35
   * - fs_cold
     - 1.522 / 1.58
     - 1.862 / 1.91
     - 1.754 / not run
     - 2.033 / not run
     - 1.839 / 1.84
     - 2.082 / 2.09
   * - fs_hot
     - 1.515 / 1.57
     - 1.954 / 1.98
     - 1.685 / not run
     - 2.006 / not run
     - 1.777 / 1.78
     - 2.045 / 2.05

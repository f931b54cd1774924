Written by python3 -m regenslicer.datasheet from the CI run of commit 752e8d5.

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
     - 1.654 / 1.65
     - 2.083 / 2.07
     - 1.835 / not run
     - 2.147 / not run
     - 1.931 / 1.92
     - 2.194 / 2.18
   * - ss_cold
     - 1.418 / 1.34
     - 1.843 / 1.79
     - 1.673 / not run
     - 1.981 / not run
     - 1.784 / 1.83
     - 2.039 / 2.09
   * - ff_hot
     - 1.815 / 1.88
     - 2.234 / 2.26
     - 1.983 / not run
     - 2.293 / not run
     - 2.09 / 2.09
     - 2.343 / 2.35
   * - fs_cold
     - 1.517 / 1.57
     - 1.857 / 1.91
     - 1.747 / not run
     - 2.027 / not run
     - 1.833 / 1.84
     - 2.076 / 2.08
   * - fs_hot
     - 1.511 / 1.57
     - 1.95 / 1.98
     - 1.681 / not run
     - 2.002 / not run
     - 1.774 / 1.78
     - 2.041 / 2.04

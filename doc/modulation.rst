Written by python3 -m regenslicer.datasheet from the CI run of commit 6ad588b.

.. list-table::
   :header-rows: 1

   * - Corner
     - Passives
     - C_mod (pF)
     - mod_index, model (%)
     - mod_index, 0.5 / 0.7 V (%)
     - rf_index, model (%)
     - rf_index, 0.5 / 0.7 V (%)
   * - tt
     - typical
     - 0.981
     - 15.22
     - 15.13 / 15.14
     - 0.224
     - 0.2053 / 0.2051
   * - ss_cold
     - high
     - 1.103
     - 17.10
     - 16.98 / 17
     - 0.271
     - 0.2613 / 0.2608
   * - ff_hot
     - low
     - 0.866
     - 13.45
     - 13.37 / 13.37
     - 0.183
     - 0.1628 / 0.1629
   * - fs_cold
     - typical
     - 0.981
     - 15.22
     - 15.12 / 15.13
     - 0.224
     - 0.2116 / 0.211
   * - fs_hot
     - typical
     - 0.981
     - 15.22
     - 15.11 / 15.12
     - 0.224
     - 0.2227 / 0.2225

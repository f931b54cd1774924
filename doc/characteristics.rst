Written by python3 -m regenslicer.datasheet from the CI run of commit 4b6757f.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - fs_cold
     - fs_hot
     - Netlist
     - Status
   * - function_tt
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - five blocks extracted
     - met on the schematic
   * - pattern_weak
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - five blocks extracted
     - met on the schematic
   * - pattern_strong
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - five blocks extracted
     - met on the schematic
   * - pulse_width
     - 2 to 4
     - us
     - 2.844 to 3.549
     - 2.502 to 3.307
     - 3.085 to 3.769
     - 2.559 to 3.446
     - 2.517 to 3.352
     - five blocks extracted
     - met on the schematic
   * - trip_fall
     - 40 to 100
     - mV
     - 78.6 to 80.51
     - 75.4 to 77.34
     - 83.94 to 86
     - 78.84 to 80.42
     - 85.95 to 88.38
     - five blocks extracted
     - met on the schematic
   * - hysteresis
     - 15 to 45
     - mV
     - 36.17 to 37.32
     - 35.67 to 36.99
     - 36.83 to 37.93
     - 35.69 to 36.76
     - 37.03 to 38.26
     - five blocks extracted
     - met on the schematic
   * - random_offset
     - at most 20
     - mV
     - 0.316 to 8.493
     -  
     -  
     -  
     -  
     - five blocks extracted
     - met on the schematic
   * - quiescent_power
     - at most 2
     - uW
     - 0.9875
     -  
     -  
     -  
     -  
     - five blocks extracted
     - met on the schematic
   * - startup
     - at most 50
     - us
     - 0.825
     - 13.78
     - 0.125
     - 4.825
     - 0.275
     - five blocks extracted
     - met
   * - model_agreement
     - at most 0.3
     - us
     - 0.0161 to 0.069
     - 0.0329 to 0.122
     - 0.0054 to 0.1048
     - 0.0001 to 0.1413
     - 0.0116 to 0.1726
     - model against five blocks extracted
     - met on the schematic
   * - follower_margin
     - at least 60
     - deg
     - 88.25
     - 88.43
     - 88.09
     - 88.41
     - 88.37
     - five blocks extracted
     - met
   * - model_ber (stretch)
     - at most 0.001
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - model
     - met on the schematic (stretch)
   * - reference_current (stretch)
     - 60 to 160
     - nA
     - 100.1
     - 82.51
     - 129.9
     - 91.4
     - 109
     - five blocks extracted
     - met (stretch)
   * - carrier_weak
     - 490 to 510
     - mV
     - 500.5
     - 500.5
     - 500.4
     - 500.4
     - 500.4
     - five blocks extracted
     - met on the schematic
   * - carrier_strong
     - 686 to 714
     - mV
     - 700.7
     - 700.7
     - 700.6
     - 700.5
     - 700.7
     - five blocks extracted
     - met on the schematic
   * - envelope_level
     - at least 450
     - mV
     - 274.7
     - 154.9
     - 438.3
     - 137
     - 282.3
     - five blocks extracted
     - missed
   * - envelope_floor
     - at least 130
     - mV
     - 274.7
     - 154.9
     - 438.3
     - 137
     - 282.3
     - five blocks extracted
     - met
   * - envelope_ripple
     - at most 25
     - mV
     - 15.32 to 19.61
     - 13.52 to 17.98
     - 17.8 to 22.51
     - 14.89 to 19.18
     - 15.51 to 20.26
     - five blocks extracted
     - met
   * - envelope_well
     - at most 1
     - nA
     - 0
     - 0
     - 0
     - 0
     - 0
     - five blocks extracted
     - met
   * - average_dc
     - at most 5
     - mV
     - 1.282
     - 1.15
     - 2.801
     - 3.034
     - 1.705
     - five blocks extracted
     - met
   * - average_settling
     - at most 10
     - mV
     - 2.983
     - 7.727
     - 2.887
     - 2.077
     - 3.38
     - five blocks extracted
     - met
   * - average_train
     - at most 10
     - mV
     - 6.025
     - 4.811
     - 8.091
     - 5.605
     - 6.808
     - five blocks extracted
     - met
   * - follower_offset
     - at most 2
     - mV
     - 1.623
     -  
     -  
     -  
     -  
     - five blocks extracted
     - met
   * - comparator_skew
     - at most 0.3
     - us
     - 0.04554 to 0.0521
     - 0.04292 to 0.0556
     - 0.03971 to 0.0453
     - 0.05217 to 0.0578
     - 0.03566 to 0.04498
     - five blocks extracted
     - met on the schematic
   * - comparator_headroom
     - at least 100
     - mV
     - 386.2 to 410.5
     - 490 to 511.9
     - 251.5 to 281.4
     - 293.9 to 316.8
     - 157.1 to 186
     - five blocks extracted
     - met on the schematic
   * - offset_sigma
     - at most 4
     - mV
     - 4.249
     -  
     -  
     -  
     -  
     - five blocks extracted
     - missed on the schematic

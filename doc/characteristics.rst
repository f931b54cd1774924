Written by python3 -m regenslicer.datasheet from the CI run of commit 00d3afb.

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
     - comparator extracted
     - met on the schematic
   * - pattern_weak
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - comparator extracted
     - met on the schematic
   * - pattern_strong
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - comparator extracted
     - met on the schematic
   * - pulse_width
     - 2 to 4
     - us
     - 2.927 to 3.627
     - 2.599 to 3.39
     - 3.151 to 3.823
     - 2.655 to 3.526
     - 2.604 to 3.425
     - comparator extracted
     - met on the schematic
   * - trip_fall
     - 40 to 100
     - mV
     - 78.6 to 80.51
     - 75.4 to 77.34
     - 83.91 to 85.95
     - 78.84 to 80.42
     - 85.95 to 88.37
     - comparator extracted
     - met on the schematic
   * - hysteresis
     - 15 to 45
     - mV
     - 36.17 to 37.32
     - 35.67 to 36.99
     - 36.88 to 37.99
     - 35.69 to 36.76
     - 37.03 to 38.26
     - comparator extracted
     - met on the schematic
   * - random_offset
     - at most 20
     - mV
     - 0.243 to 9.886
     -  
     -  
     -  
     -  
     - comparator extracted
     - met on the schematic
   * - quiescent_power
     - at most 2
     - uW
     - 0.9875
     -  
     -  
     -  
     -  
     - comparator extracted
     - met on the schematic
   * - startup
     - at most 50
     - us
     - 0.075
     - 1.175
     - 0.015
     - 0.675
     - 0.035
     - comparator extracted
     - met on the schematic
   * - model_agreement
     - at most 0.3
     - us
     - 0.0027 to 0.0772
     - 0.1064 to 0.1791
     - 0.0044 to 0.0991
     - 0.0006 to 0.0949
     - 0.027 to 0.1659
     - model against comparator extracted
     - met on the schematic
   * - follower_margin
     - at least 60
     - deg
     - 88.12
     - 88.31
     - 87.94
     - 88.28
     - 88.24
     - comparator extracted
     - met on the schematic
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
     - 128.5
     - 91.4
     - 109
     - comparator extracted
     - met on the schematic (stretch)
   * - carrier_weak
     - 490 to 510
     - mV
     - 500.6
     - 500.6
     - 500.5
     - 500.4
     - 500.6
     - comparator extracted
     - met on the schematic
   * - carrier_strong
     - 686 to 714
     - mV
     - 700.9
     - 700.8
     - 700.6
     - 700.8
     - 700.8
     - comparator extracted
     - met on the schematic
   * - envelope_level
     - at least 450
     - mV
     - 277.1
     - 157.3
     - 441.2
     - 139.6
     - 284.9
     - comparator extracted
     - missed on the schematic
   * - envelope_floor
     - at least 130
     - mV
     - 277.1
     - 157.3
     - 441.2
     - 139.6
     - 284.9
     - comparator extracted
     - met on the schematic
   * - envelope_ripple
     - at most 25
     - mV
     - 14.2 to 18.17
     - 12.37 to 15.91
     - 16.78 to 21.14
     - 13.61 to 17.66
     - 14.35 to 18.24
     - comparator extracted
     - met on the schematic
   * - envelope_well
     - at most 1
     - nA
     - 0
     - 0
     - 0
     - 0
     - 0
     - comparator extracted
     - met on the schematic
   * - average_dc
     - at most 5
     - mV
     - 1.282
     - 1.15
     - 2.823
     - 3.034
     - 1.706
     - comparator extracted
     - met on the schematic
   * - average_settling
     - at most 10
     - mV
     - 2.491
     - 6.354
     - 2.811
     - 1.349
     - 2.907
     - comparator extracted
     - met on the schematic
   * - average_train
     - at most 10
     - mV
     - 5.188
     - 4.035
     - 7.185
     - 4.769
     - 6
     - comparator extracted
     - met on the schematic
   * - follower_offset
     - at most 2
     - mV
     - 1.543
     -  
     -  
     -  
     -  
     - comparator extracted
     - met on the schematic
   * - comparator_skew
     - at most 0.3
     - us
     - 0.04554 to 0.05209
     - 0.04291 to 0.0556
     - 0.04063 to 0.04571
     - 0.05209 to 0.05779
     - 0.03581 to 0.04501
     - comparator extracted
     - met on the schematic
   * - comparator_headroom
     - at least 100
     - mV
     - 386.2 to 410.5
     - 490 to 511.9
     - 251.3 to 281
     - 293.9 to 316.8
     - 157.1 to 186
     - comparator extracted
     - met on the schematic
   * - offset_sigma
     - at most 4
     - mV
     - 5.292
     -  
     -  
     -  
     -  
     - comparator extracted
     - missed on the schematic

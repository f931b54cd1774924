Written by python3 -m regenslicer.datasheet from the CI run of commit 752e8d5.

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
     - 2.789 to 3.345
     - 2.519 to 3.168
     - 2.978 to 3.509
     - 2.588 to 3.197
     - 2.596 to 3.135
     - five blocks extracted
     - met on the schematic
   * - trip_fall
     - 40 to 100
     - mV
     - 76.97 to 78.86
     - 74.29 to 76.2
     - 77.88 to 79.8
     - 74.57 to 76.12
     - 74.32 to 76.37
     - five blocks extracted
     - met on the schematic
   * - hysteresis
     - 15 to 45
     - mV
     - 36.25 to 37.55
     - 36.76 to 38.34
     - 27.7 to 28.62
     - 31.88 to 33.01
     - 19.43 to 20.11
     - five blocks extracted
     - met on the schematic
   * - random_offset
     - at most 20
     - mV
     - 0.628 to 13.81
     -  
     -  
     -  
     -  
     - five blocks extracted
     - met on the schematic
   * - quiescent_power
     - at most 2
     - uW
     - 1.163
     -  
     -  
     -  
     -  
     - five blocks extracted
     - met on the schematic
   * - startup
     - at most 50
     - us
     - 0.675
     - 9.875
     - 0.125
     - 2.675
     - 0.275
     - five blocks extracted
     - met
   * - model_agreement
     - at most 0.3
     - us
     - 0.0089 to 0.025
     - 0.0582 to 0.099
     - 0.0011 to 0.0622
     - 0.0027 to 0.0719
     - 0.0012 to 0.0735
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
   * - uplink_tt
     - at most 0
     -  
     -  
     -  
     -  
     -  
     -  
     - none
     - not measured
   * - uplink
     - at most 0
     -  
     -  
     -  
     -  
     -  
     -  
     - none
     - not measured
   * - clock_start
     - at most 2
     - us
     -  
     -  
     -  
     -  
     -  
     - none
     - not measured
   * - logic_bench
     - at most 0
     -  
     -  
     -  
     -  
     -  
     -  
     - none
     - not measured
   * - logic_reset
     - at most 0
     -  
     -  
     -  
     -  
     -  
     -  
     - none
     - not measured
   * - flow_slack
     - at least 0
     - ns
     -  
     -  
     -  
     -  
     -  
     - none
     - not measured
   * - flow_violations
     - at most 0
     -  
     -  
     -  
     -  
     -  
     -  
     - none
     - not measured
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
     - 700.6
     - five blocks extracted
     - met on the schematic
   * - short_notch
     - exactly 1
     -  
     - 1
     - 1
     - 1
     - 1
     - 1
     - five blocks extracted
     - met on the schematic
   * - short_notch_width
     - 1 to 3
     - us
     - 1.654 to 2.194
     - 1.418 to 2.039
     - 1.815 to 2.343
     - 1.517 to 2.076
     - 1.511 to 2.041
     - five blocks extracted
     - met on the schematic
   * - envelope_level
     - at least 450
     - mV
     - 274.7
     - 154.8
     - 438.3
     - 137
     - 282.3
     - five blocks extracted
     - missed
   * - envelope_floor
     - at least 130
     - mV
     - 274.7
     - 154.8
     - 438.3
     - 137
     - 282.3
     - five blocks extracted
     - met
   * - envelope_ripple
     - at most 25
     - mV
     - 15.34 to 19.44
     - 13.55 to 17.52
     - 17.8 to 22.51
     - 14.81 to 18.92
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
     - 7.728
     - 2.887
     - 2.077
     - 3.38
     - five blocks extracted
     - met
   * - average_train
     - at most 10
     - mV
     - 6.037
     - 4.816
     - 8.126
     - 5.611
     - 6.837
     - five blocks extracted
     - met
   * - follower_offset
     - at most 2
     - mV
     - 1.656
     -  
     -  
     -  
     -  
     - five blocks extracted
     - met
   * - comparator_skew
     - at most 0.3
     - us
     - 0.04391 to 0.04852
     - 0.06122 to 0.07053
     - 0.01982 to 0.02202
     - 0.04063 to 0.04429
     - 0.01155 to 0.0147
     - five blocks extracted
     - met on the schematic
   * - comparator_headroom
     - at least 100
     - mV
     - 404.1 to 428.7
     - 506.7 to 528.9
     - 271.3 to 301.4
     - 310.9 to 334.2
     - 176.4 to 205.8
     - five blocks extracted
     - met on the schematic
   * - offset_sigma
     - at most 4
     - mV
     - 5.216
     -  
     -  
     -  
     -  
     - five blocks extracted
     - missed on the schematic

Written by python3 -m regenslicer.datasheet from the CI run of commit 6ad588b.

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
     - whole macro extracted
     - met on the schematic
   * - pattern_weak
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole macro extracted
     - met on the schematic
   * - pattern_strong
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - whole macro extracted
     - met on the schematic
   * - pulse_width
     - 2 to 4
     - us
     - 2.792 to 3.35
     - 2.525 to 3.175
     - 2.98 to 3.511
     - 2.593 to 3.203
     - 2.6 to 3.139
     - whole macro extracted
     - met on the schematic
   * - trip_fall
     - 40 to 100
     - mV
     - 76.97 to 78.86
     - 74.29 to 76.2
     - 77.88 to 79.8
     - 74.57 to 76.12
     - 74.31 to 76.37
     - whole macro extracted
     - met on the schematic
   * - hysteresis
     - 15 to 45
     - mV
     - 36.25 to 37.55
     - 36.76 to 38.34
     - 27.7 to 28.62
     - 31.88 to 33.01
     - 19.42 to 20.11
     - whole macro extracted
     - met on the schematic
   * - random_offset
     - at most 20
     - mV
     - 0.023 to 8.483
     -  
     -  
     -  
     -  
     - whole macro extracted
     - met on the schematic
   * - quiescent_power
     - at most 2
     - uW
     - 1.163
     -  
     -  
     -  
     -  
     - whole macro extracted
     - met on the schematic
   * - startup
     - at most 50
     - us
     - 0.375
     - 4.425
     - 0.125
     - 1.725
     - 0.175
     - whole macro extracted
     - met
   * - model_agreement
     - at most 0.3
     - us
     - 0.0023 to 0.0278
     - 0.056 to 0.0951
     - 0.0012 to 0.0603
     - 0.0069 to 0.0774
     - 0.002 to 0.0698
     - model against whole macro extracted
     - met on the schematic
   * - follower_margin
     - at least 60
     - deg
     - 88.25
     - 88.43
     - 88.09
     - 88.41
     - 88.37
     - blocks extracted alone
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
     - whole macro extracted
     - met (stretch)
   * - uplink_tt
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - receiver extracted, load modulator on schematics, logic in Icarus
     - met on the schematic
   * - uplink
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - receiver extracted, load modulator on schematics, logic in Icarus
     - met on the schematic
   * - clock_start
     - at most 2
     - us
     - 0.1747 to 0.2486
     - 0.1773 to 0.2532
     - 0.1056 to 0.1767
     - 0.177 to 0.2527
     - 0.1778 to 0.2542
     - receiver extracted, load modulator on schematics, logic in Icarus
     - met on the schematic
   * - logic_bench
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - RTL in Icarus
     - met
   * - flow_slack
     - at least 0
     - ns
     - 0.161
     -  
     -  
     -  
     -  
     - routed logic
     - met
   * - flow_violations
     - at most 0
     -  
     - 0
     -  
     -  
     -  
     -  
     - routed logic
     - met
   * - carrier_weak
     - 490 to 510
     - mV
     - 500.5
     - 500.5
     - 500.5
     - 500.4
     - 500.5
     - whole macro extracted
     - met on the schematic
   * - carrier_strong
     - 686 to 714
     - mV
     - 700.7
     - 700.8
     - 700.7
     - 700.6
     - 700.7
     - whole macro extracted
     - met on the schematic
   * - short_notch
     - exactly 1
     -  
     - 1
     - 1
     - 1
     - 1
     - 1
     - whole macro extracted
     - met on the schematic
   * - short_notch_width
     - 1 to 3
     - us
     - 1.659 to 2.199
     - 1.426 to 2.045
     - 1.818 to 2.346
     - 1.522 to 2.082
     - 1.515 to 2.045
     - whole macro extracted
     - met on the schematic
   * - envelope_level
     - at least 450
     - mV
     - 274.7
     - 154.8
     - 438.3
     - 137
     - 282.3
     - blocks extracted alone
     - missed
   * - envelope_floor
     - at least 130
     - mV
     - 274.7
     - 154.8
     - 438.3
     - 137
     - 282.3
     - blocks extracted alone
     - met
   * - envelope_ripple
     - at most 25
     - mV
     - 15.34 to 19.44
     - 13.55 to 17.52
     - 17.8 to 22.51
     - 14.81 to 18.92
     - 15.51 to 20.26
     - blocks extracted alone
     - met
   * - envelope_well
     - at most 1
     - nA
     - 0
     - 0
     - 0
     - 0
     - 0
     - blocks extracted alone
     - met
   * - average_dc
     - at most 5
     - mV
     - 1.282
     - 1.15
     - 2.801
     - 3.034
     - 1.705
     - blocks extracted alone
     - met
   * - average_settling
     - at most 10
     - mV
     - 2.983
     - 7.728
     - 2.887
     - 2.077
     - 3.38
     - blocks extracted alone
     - met
   * - average_train
     - at most 10
     - mV
     - 6.037
     - 4.816
     - 8.126
     - 5.611
     - 6.837
     - blocks extracted alone
     - met
   * - follower_offset
     - at most 2
     - mV
     - 1.656
     -  
     -  
     -  
     -  
     - blocks extracted alone
     - met
   * - comparator_skew
     - at most 0.3
     - us
     - 0.04391 to 0.04852
     - 0.06122 to 0.07053
     - 0.01982 to 0.02202
     - 0.04063 to 0.04429
     - 0.01155 to 0.0147
     - blocks extracted alone
     - met on the schematic
   * - comparator_headroom
     - at least 100
     - mV
     - 404.1 to 428.7
     - 506.7 to 528.9
     - 271.3 to 301.4
     - 310.9 to 334.2
     - 176.4 to 205.8
     - blocks extracted alone
     - met on the schematic
   * - offset_sigma
     - at most 4
     - mV
     - 4.638
     -  
     -  
     -  
     -  
     - whole macro extracted
     - missed on the schematic
   * - mod_index
     - at least 10
     - %
     - 15.13 to 15.14
     - 16.98 to 17
     - 13.37
     - 15.12 to 15.13
     - 15.11 to 15.12
     - receiver extracted, load switch and slicer on schematics
     - met on the schematic
   * - rf_index
     - at most 2
     - %
     - 0.2051 to 0.2053
     - 0.2608 to 0.2613
     - 0.1628 to 0.1629
     - 0.211 to 0.2116
     - 0.2225 to 0.2227
     - receiver extracted, load switch and slicer on schematics
     - met on the schematic
   * - after_answer
     - at most 0
     -  
     - 0
     - 0
     - 0
     - 0
     - 0
     - receiver extracted, load modulator on schematics, logic in Icarus
     - met on the schematic
   * - clock_duty
     - 35 to 65
     - %
     - 53.84 to 55.47
     - 54.42 to 55.58
     - 54.36 to 56.31
     - 47.38 to 48.31
     - 46.55 to 47.67
     - receiver extracted, load modulator on schematics, logic in Icarus
     - met on the schematic
   * - rf_input_capacitance (stretch)
     - at most 2000
     - fF
     - 161.2 to 167.4
     - 169.7 to 176.9
     - 152.1 to 156.9
     - 174.8 to 182.4
     - 173.1 to 180.4
     - whole macro extracted
     - met on the schematic (stretch)
   * - rf_parallel_resistance (stretch)
     - at least 0.075
     - MOhm
     - 3.489 to 4.501
     - 4.45 to 5.666
     - 2.147 to 2.4
     - 4.083 to 5.187
     - 3.2 to 4.101
     - whole macro extracted
     - met on the schematic (stretch)

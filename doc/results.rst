.. results_table.py wrote this table from build/signoff/saswur/spec/values.csv

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Status
   * - function_typical
     - at most 0
     - 
     - 0
     - 
     - 
     - extracted core, other blocks schematic
     - met
   * - decode_40mv
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core, other blocks schematic
     - met
   * - decode_25mv
     - at most 0
     - 
     - 0
     - 
     - 
     - extracted core, other blocks schematic
     - printed
   * - quiet_rf_off
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core, other blocks schematic
     - met
   * - startup
     - at most 200
     - us
     - 
     - 109.8
     - 
     - extracted core, other blocks schematic
     - met
   * - supply_gain
     - at most -36
     - dB
     - -45.33
     - -46.59
     - -45.84
     - extracted core, other blocks schematic
     - met
   * - cutoff
     - at least 49, at most 91
     - kHz
     - 81.25
     - 80.16
     - 80.98
     - extracted core, other blocks schematic
     - met
   * - offset_trimmed
     - at least -1.5, at most 1.5
     - mV
     - -0.7365 to 0.6457 (30 samples)
     - 
     - 
     - schematic
     - met
   * - power
     - at most 0.7
     - uW
     - 0.6942
     - 
     - 
     - extracted core, other blocks schematic
     - met
   * - model_step
     - at least -15, at most 15
     - %
     - -2.039
     - -1.714
     - -1.531
     - model against extracted core
     - met
   * - bias_loop_margin
     - at least 45
     - deg
     - 83.19
     - 82.83
     - 83.92
     - extracted core, other blocks schematic
     - met
   * - cm_loop_margin
     - at least 45
     - deg
     - 63.83
     - 65.1
     - 63.74
     - extracted core, other blocks schematic
     - met
   * - logic_bench
     - at most 0
     - 
     - 0
     - 
     - 
     - RTL
     - met
   * - logic_reset
     - at most 0
     - 
     - 0
     - 
     - 
     - RTL
     - met
   * - flow_violations
     - at most 0
     - 
     - 0
     - 
     - 
     - routed logic
     - met
   * - flow_setup
     - at least 0
     - ns
     - 9.25
     - 
     - 
     - routed logic
     - met
   * - flow_hold
     - at least 0
     - ns
     - 0.1297
     - 
     - 
     - routed logic
     - met
   * - supply_gain_stretch
     - at most -46
     - dB
     - -45.33
     - -46.59
     - -45.84
     - extracted core, other blocks schematic
     - printed
   * - offset_untrimmed
     - printed
     - mV
     - -19.77 to 15.14 (30 samples)
     - 
     - 
     - schematic
     - printed
   * - decode_mcu_sampling
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core, other blocks schematic
     - met
   * - preset_sets_wake
     - at least 1
     - 
     - 1
     - 1
     - 1
     - extracted core, other blocks schematic
     - met
   * - quiet_code_in_range
     - at most 29
     - 
     - 18
     - 18
     - 18
     - extracted core, other blocks schematic
     - met
   * - release_margin
     - at least 0
     - mV
     - 1.919
     - 1.883
     - 3.528
     - extracted core, other blocks schematic
     - met
   * - decode_rise
     - printed
     - us
     - 2.745
     - 2.576
     - 3.174
     - extracted core, other blocks schematic
     - printed
   * - decode_fall
     - printed
     - us
     - 7.343
     - 8.308
     - 5.95
     - extracted core, other blocks schematic
     - printed
   * - startup_ready
     - printed
     - us
     - 
     - 109.8
     - 
     - extracted core, other blocks schematic
     - printed
   * - comparator_edges
     - at least 1, at most 1
     - 
     - 1
     - 1
     - 1
     - schematic
     - met
   * - detector_drain
     - printed
     - U_T
     - 1.525
     - 1.564
     - 1.509
     - model against extracted core
     - printed
   * - detector_step
     - printed
     - mV
     - 18.34
     - 19.73
     - 16.56
     - model against extracted core
     - printed
   * - filter_q
     - printed
     - 
     - 0.6959
     - 0.7029
     - 0.6896
     - extracted core, other blocks schematic
     - printed
   * - filter_compression
     - printed
     - %
     - 1.66
     - 1.481
     - 1.412
     - extracted core, other blocks schematic
     - printed
   * - offset_hysteresis
     - printed
     - mV
     - 4.827 to 6.306 (30 samples)
     - 
     - 
     - schematic
     - printed
   * - record_40mv
     - at most 0
     - 
     - 0
     - 0
     - 0
     - model
     - met
   * - record_mcu_40mv
     - printed
     - 
     - 0
     - 0
     - 0
     - model
     - printed
   * - search_cooled_20c
     - at least 0
     - mV
     - 2.423
     - 2.37
     - 2.604
     - model
     - met
   * - record_false_wakes_40mv
     - printed
     - 
     - 0
     - 0
     - 0
     - model
     - printed
   * - record_25mv
     - printed
     - 
     - 0
     - 0
     - 0
     - model
     - printed
   * - record_false_wakes_25mv
     - printed
     - 
     - 0
     - 0
     - 0
     - model
     - printed
   * - record_false_wakes_off
     - printed
     - 
     - 0
     - 0
     - 0
     - model
     - printed
   * - search_cooled_70c
     - printed
     - mV
     - -0.9119
     - -0.9595
     - -1.046
     - model
     - printed
   * - search_single_trial_below
     - printed
     - %
     - 31
     - 49
     - 61
     - model
     - printed
   * - search_single_trial_at
     - printed
     - %
     - 0
     - 0
     - 0
     - model
     - printed

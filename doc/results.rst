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
   * - quiet_rf_off
     - at most 0
     - 
     - 0
     - 0
     - 0
     - extracted core, other blocks schematic
     - met
   * - supply_gain
     - at most -36
     - dB
     - -51.92
     - -55.22
     - -55.39
     - extracted core, other blocks schematic
     - met
   * - cutoff
     - at least 49, at most 91
     - kHz
     - 81.56
     - 80.46
     - 81.11
     - extracted core, other blocks schematic
     - met
   * - offset_trimmed
     - at least -1.5, at most 1.5
     - mV
     - -0.7678 to 0.821 (30 samples)
     - 
     - 
     - schematic
     - met
   * - power
     - at most 0.7
     - uW
     - 0.6973
     - 
     - 
     - extracted core, other blocks schematic
     - met
   * - model_step
     - at most 15
     - %
     - -1.612
     - -1.61
     - -1.581
     - model against extracted core
     - met
   * - bias_loop_margin
     - at least 45
     - deg
     - 83.25
     - 82.86
     - 83.98
     - extracted core, other blocks schematic
     - met
   * - cm_loop_margin
     - at least 45
     - deg
     - 63.84
     - 65.08
     - 63.74
     - extracted core, other blocks schematic
     - met
   * - startup
     - at most 200
     - us
     - 
     - 110.6
     - 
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
   * - decode_25mv
     - at most 0
     - 
     - 0
     - 
     - 
     - extracted core, other blocks schematic
     - printed
   * - supply_gain_stretch
     - at most -46
     - dB
     - -51.92
     - -55.22
     - -55.39
     - extracted core, other blocks schematic
     - printed
   * - offset_untrimmed
     - printed
     - mV
     - -18.08 to 15.94 (30 samples)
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
     - 2.229
     - 2.089
     - 3.664
     - extracted core, other blocks schematic
     - met
   * - decode_rise
     - printed
     - us
     - 2.748
     - 2.607
     - 3.183
     - extracted core, other blocks schematic
     - printed
   * - decode_fall
     - printed
     - us
     - 7.197
     - 8.066
     - 5.829
     - extracted core, other blocks schematic
     - printed
   * - startup_ready
     - printed
     - us
     - 
     - 110.6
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
     - 18.39
     - 19.72
     - 16.57
     - model against extracted core
     - printed
   * - filter_q
     - printed
     - 
     - 0.697
     - 0.7039
     - 0.6912
     - extracted core, other blocks schematic
     - printed
   * - filter_compression
     - printed
     - %
     - 1.651
     - 1.478
     - 1.507
     - extracted core, other blocks schematic
     - printed
   * - offset_hysteresis
     - printed
     - mV
     - 5.192 to 6.642 (30 samples)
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
     - 2.404
     - 2.397
     - 2.577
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
     - -0.8768
     - -0.9544
     - -1.053
     - model
     - printed
   * - search_single_trial_below
     - printed
     - %
     - 48
     - 63
     - 72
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

.. results_table.py wrote this table from build/signoff/saswur/spec/values.csv

The table below gives, for each row with a limit, its worst figure over
the corners and samples of the same run and its distance from the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Margin
     - Unit
   * - function_typical
     - at most 0
     - 0
     - tt
     - 0
     - 
   * - decode_40mv
     - at most 0
     - 0
     - ff_hot
     - 0
     - 
   * - quiet_rf_off
     - at most 0
     - 0
     - ff_hot
     - 0
     - 
   * - startup
     - at most 200
     - 109.8
     - ss_cold
     - 90.23
     - us
   * - supply_gain
     - at most -36
     - -45.33
     - tt
     - 9.327
     - dB
   * - cutoff
     - at least 49, at most 91
     - 81.25
     - tt
     - 9.747
     - kHz
   * - offset_trimmed
     - at least -1.5, at most 1.5
     - -0.7365
     - tt
     - 0.7635
     - mV
   * - power
     - at most 0.7
     - 0.6942
     - tt
     - 0.0058
     - uW
   * - model_step
     - at least -15, at most 15
     - -2.039
     - tt
     - 12.96
     - %
   * - bias_loop_margin
     - at least 45
     - 82.83
     - ss_cold
     - 37.83
     - deg
   * - cm_loop_margin
     - at least 45
     - 63.74
     - ff_hot
     - 18.74
     - deg
   * - logic_bench
     - at most 0
     - 0
     - tt
     - 0
     - 
   * - logic_reset
     - at most 0
     - 0
     - tt
     - 0
     - 
   * - flow_violations
     - at most 0
     - 0
     - tt
     - 0
     - 
   * - flow_setup
     - at least 0
     - 9.25
     - tt
     - 9.25
     - ns
   * - flow_hold
     - at least 0
     - 0.1297
     - tt
     - 0.1297
     - ns
   * - decode_mcu_sampling
     - at most 0
     - 0
     - ff_hot
     - 0
     - 
   * - preset_sets_wake
     - at least 1
     - 1
     - ff_hot
     - 0
     - 
   * - quiet_code_in_range
     - at most 29
     - 18
     - ff_hot
     - 11
     - 
   * - release_margin
     - at least 0
     - 1.883
     - ss_cold
     - 1.883
     - mV
   * - comparator_edges
     - at least 1, at most 1
     - 1
     - ff_hot
     - 0
     - 
   * - record_40mv
     - at most 0
     - 0
     - ff_hot
     - 0
     - 
   * - search_cooled_20c
     - at least 0
     - 2.37
     - ss_cold
     - 2.37
     - mV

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
   * - supply_gain
     - at most -36
     - -51.92
     - tt
     - 15.92
     - dB
   * - cutoff
     - at least 49, at most 91
     - 81.56
     - tt
     - 9.445
     - kHz
   * - offset_trimmed
     - at least -1.5, at most 1.5
     - 0.821
     - tt
     - 0.679
     - mV
   * - power
     - at most 0.7
     - 0.6973
     - tt
     - 0.0027
     - uW
   * - model_step
     - at most 15
     - -1.581
     - ff_hot
     - 16.58
     - %
   * - bias_loop_margin
     - at least 45
     - 82.86
     - ss_cold
     - 37.86
     - deg
   * - cm_loop_margin
     - at least 45
     - 63.74
     - ff_hot
     - 18.74
     - deg
   * - startup
     - at most 200
     - 110.6
     - ss_cold
     - 89.42
     - us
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
     - 2.089
     - ss_cold
     - 2.089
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
     - 2.397
     - ss_cold
     - 2.397
     - mV

.. run_times.py wrote this table from the run logs of one signoff run

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Runs
     - CPU minutes
     - Longest run, minutes
   * - comparator
     - ff_hot
     - 1
     - 3.2
     - 3.2
   * - comparator
     - ss_cold
     - 1
     - 3.3
     - 3.3
   * - comparator
     - tt
     - 1
     - 3.2
     - 3.2
   * - decode
     - ff_hot_rf_mv_40
     - 1
     - 25.8
     - 25.8
   * - decode
     - ss_cold_rf_mv_40
     - 1
     - 26.3
     - 26.3
   * - decode
     - tt_rf_mv_25
     - 1
     - 25.0
     - 25.0
   * - decode
     - tt_rf_mv_40
     - 1
     - 25.3
     - 25.3
   * - filter
     - ff_hot
     - 1
     - 0.3
     - 0.3
   * - filter
     - ss_cold
     - 1
     - 1.8
     - 1.8
   * - filter
     - tt
     - 1
     - 1.6
     - 1.6
   * - offset
     - tt, all samples
     - 30
     - 6.6
     - 0.3
   * - power
     - tt
     - 1
     - 1.8
     - 1.8
   * - quiet
     - ff_hot
     - 1
     - 8.1
     - 8.1
   * - quiet
     - ss_cold
     - 1
     - 9.5
     - 9.5
   * - quiet
     - tt
     - 1
     - 8.6
     - 8.6
   * - stability
     - ff_hot
     - 1
     - 0.2
     - 0.2
   * - stability
     - ss_cold
     - 1
     - 0.2
     - 0.2
   * - stability
     - tt
     - 1
     - 0.2
     - 0.2
   * - startup
     - ss_cold
     - 1
     - 10.5
     - 10.5
   * - supply
     - ff_hot
     - 1
     - 1.5
     - 1.5
   * - supply
     - ss_cold
     - 1
     - 1.6
     - 1.6
   * - supply
     - tt
     - 1
     - 1.3
     - 1.3
   * - all
     - 
     - 51
     - 166.1
     - 26.3

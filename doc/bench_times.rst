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
     - 3.1
     - 3.1
   * - comparator
     - ss_cold
     - 1
     - 3.2
     - 3.2
   * - comparator
     - tt
     - 1
     - 3.1
     - 3.1
   * - decode
     - ff_hot_rf_mv_40
     - 1
     - 24.3
     - 24.3
   * - decode
     - ss_cold_rf_mv_40
     - 1
     - 24.5
     - 24.5
   * - decode
     - tt_rf_mv_25
     - 1
     - 25.5
     - 25.5
   * - decode
     - tt_rf_mv_40
     - 1
     - 24.4
     - 24.4
   * - filter
     - ff_hot
     - 1
     - 0.1
     - 0.1
   * - filter
     - ss_cold
     - 1
     - 1.8
     - 1.8
   * - filter
     - tt
     - 1
     - 1.4
     - 1.4
   * - offset
     - tt, all samples
     - 30
     - 5.9
     - 0.2
   * - power
     - tt
     - 1
     - 1.9
     - 1.9
   * - quiet
     - ff_hot
     - 1
     - 7.6
     - 7.6
   * - quiet
     - ss_cold
     - 1
     - 8.1
     - 8.1
   * - quiet
     - tt
     - 1
     - 8.1
     - 8.1
   * - stability
     - ff_hot
     - 1
     - 0.1
     - 0.1
   * - stability
     - ss_cold
     - 1
     - 3.8
     - 3.8
   * - stability
     - tt
     - 1
     - 0.4
     - 0.4
   * - startup
     - ss_cold
     - 1
     - 9.5
     - 9.5
   * - supply
     - ff_hot
     - 1
     - 0.9
     - 0.9
   * - supply
     - ss_cold
     - 1
     - 1.4
     - 1.4
   * - supply
     - tt
     - 1
     - 1.0
     - 1.0
   * - all
     - 
     - 51
     - 160.2
     - 25.5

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
     - 2.6
     - 2.6
   * - comparator
     - ss_cold
     - 1
     - 2.6
     - 2.6
   * - comparator
     - tt
     - 1
     - 2.6
     - 2.6
   * - decode
     - ff_hot_rf_mv_40
     - 1
     - 21.8
     - 21.8
   * - decode
     - ss_cold_rf_mv_40
     - 1
     - 22.2
     - 22.2
   * - decode
     - tt_rf_mv_25
     - 1
     - 21.0
     - 21.0
   * - decode
     - tt_rf_mv_40
     - 1
     - 22.1
     - 22.1
   * - filter
     - ff_hot
     - 1
     - 0.1
     - 0.1
   * - filter
     - ss_cold
     - 1
     - 1.6
     - 1.6
   * - filter
     - tt
     - 1
     - 1.3
     - 1.3
   * - offset
     - tt, all samples
     - 30
     - 5.7
     - 0.2
   * - power
     - tt
     - 1
     - 1.8
     - 1.8
   * - quiet
     - ff_hot
     - 1
     - 7.1
     - 7.1
   * - quiet
     - ss_cold
     - 1
     - 7.8
     - 7.8
   * - quiet
     - tt
     - 1
     - 7.5
     - 7.5
   * - stability
     - ff_hot
     - 1
     - 0.1
     - 0.1
   * - stability
     - ss_cold
     - 1
     - 3.7
     - 3.7
   * - stability
     - tt
     - 1
     - 0.4
     - 0.4
   * - startup
     - ss_cold
     - 1
     - 8.8
     - 8.8
   * - supply
     - ff_hot
     - 1
     - 1.0
     - 1.0
   * - supply
     - ss_cold
     - 1
     - 1.3
     - 1.3
   * - supply
     - tt
     - 1
     - 0.9
     - 0.9
   * - all
     - 
     - 51
     - 144.0
     - 22.2

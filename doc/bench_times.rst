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
     - 3.9
     - 3.9
   * - comparator
     - ss_cold
     - 1
     - 3.9
     - 3.9
   * - comparator
     - tt
     - 1
     - 3.9
     - 3.9
   * - decode
     - ff_hot_rf_mv_40
     - 1
     - 20.0
     - 20.0
   * - decode
     - ss_cold_rf_mv_40
     - 1
     - 20.6
     - 20.6
   * - decode
     - tt_rf_mv_25
     - 1
     - 20.0
     - 20.0
   * - decode
     - tt_rf_mv_40
     - 1
     - 20.3
     - 20.3
   * - detector
     - ff_hot
     - 1
     - 5.1
     - 5.1
   * - detector
     - ss_cold
     - 1
     - 5.1
     - 5.1
   * - detector
     - tt
     - 1
     - 5.1
     - 5.1
   * - filter
     - ff_hot
     - 1
     - 0.2
     - 0.2
   * - filter
     - ss_cold
     - 1
     - 0.5
     - 0.5
   * - filter
     - tt
     - 1
     - 0.3
     - 0.3
   * - offset
     - tt, all samples
     - 30
     - 7.3
     - 0.3
   * - power
     - tt
     - 1
     - 1.4
     - 1.4
   * - quiet
     - ff_hot
     - 1
     - 6.0
     - 6.0
   * - quiet
     - ss_cold
     - 1
     - 6.7
     - 6.7
   * - quiet
     - tt
     - 1
     - 6.4
     - 6.4
   * - stability
     - ff_hot
     - 1
     - 0.1
     - 0.1
   * - stability
     - ss_cold
     - 1
     - 0.1
     - 0.1
   * - stability
     - tt
     - 1
     - 0.2
     - 0.2
   * - startup
     - ss_cold
     - 1
     - 7.5
     - 7.5
   * - supply
     - ff_hot
     - 1
     - 0.6
     - 0.6
   * - supply
     - ss_cold
     - 1
     - 0.7
     - 0.7
   * - supply
     - tt
     - 1
     - 0.6
     - 0.6
   * - all
     - 
     - 54
     - 146.7
     - 20.6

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
     - 3.2
     - 3.2
   * - comparator
     - tt
     - 1
     - 3.2
     - 3.2
   * - decode
     - ff_hot_rf_mv_40
     - 1
     - 25.1
     - 25.1
   * - decode
     - ss_cold_rf_mv_40
     - 1
     - 26.2
     - 26.2
   * - decode
     - tt_rf_mv_25
     - 1
     - 25.6
     - 25.6
   * - decode
     - tt_rf_mv_40
     - 1
     - 25.3
     - 25.3
   * - filter
     - ff_hot
     - 1
     - 0.1
     - 0.1
   * - filter
     - ss_cold
     - 1
     - 1.3
     - 1.3
   * - filter
     - tt
     - 1
     - 2.1
     - 2.1
   * - offset
     - tt, all samples
     - 30
     - 6.5
     - 0.3
   * - power
     - tt
     - 1
     - 1.9
     - 1.9
   * - quiet
     - ff_hot
     - 1
     - 7.5
     - 7.5
   * - quiet
     - ss_cold
     - 1
     - 8.3
     - 8.3
   * - quiet
     - tt
     - 1
     - 7.9
     - 7.9
   * - stability
     - ff_hot
     - 1
     - 0.1
     - 0.1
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
     - 10.4
     - 10.4
   * - supply
     - ff_hot
     - 1
     - 1.3
     - 1.3
   * - supply
     - ss_cold
     - 1
     - 1.5
     - 1.5
   * - supply
     - tt
     - 1
     - 1.4
     - 1.4
   * - all
     - 
     - 51
     - 162.5
     - 26.2

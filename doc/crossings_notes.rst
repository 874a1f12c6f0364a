.. ==============================================================================
.. crossings_notes.rst figures of each crossing run
.. ==============================================================================

4 Figures at each crossing
==========================

signoff's tables above give each row's worst crossing only. The figures
below come from the same runs, one for each crossing, for the two rows that
the crossings move most. The code is the one the supply bench's staircase
searched at that crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Cutoff, kHz
     - Supply gain at 100 kHz, dB
     - Code
   * - ss_cold
     - 80.16
     - -46.59
     - 20
   * - ss_cold_bcs
     - 92.06
     - no figure
     - 20
   * - ff_hot_low
     - 77.19
     - -46.22
     - 20
   * - ff_hot_wcs
     - 70.46
     - -46.94
     - 20
   * - ff_cold
     - 98.03
     - -44.92
     - 21

The extracted cutoff misses the 91 kHz limit at ss_cold_bcs and, by more,
at ff_cold, fast and cold transistors at 1.32 V with the passives at bcs.
Both stay open as crossing-cutoff in signoff/pending. At ss_cold_bcs the
transient operating point of the supply bench's AC run stopped with a time
step too small, as in doc/design_failures.rst section 11.1, so the bench
gave no figure there. That stays open as crossing-op.

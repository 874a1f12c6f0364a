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
     - 80.29
     - -46.18
     - 20
   * - ss_cold_bcs
     - 92.23
     - no figure
     -
   * - ff_hot_low
     - 77.33
     - -45.70
     - 20
   * - ff_hot_wcs
     - 70.57
     - -46.62
     - 20
   * - ff_cold
     - 97.95
     - -44.60
     - 21

The extracted cutoff misses the 91 kHz limit at ss_cold_bcs and, by more,
at ff_cold, fast and cold transistors at 1.32 V with the passives at bcs.
Both stay open as crossing-cutoff in signoff/pending. At ss_cold_bcs the
staircase's transient operating point returned NaN at iref at its first
point, as in doc/design_failures.rst section 11.1, so the supply bench gave
no figure there. That stays open as crossing-op.

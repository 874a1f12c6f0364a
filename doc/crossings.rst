.. ==============================================================================
.. crossings.rst      receiver benches at the crossings, generated
.. ==============================================================================

====================
saswur crossing runs
====================

1 Corners
=========

The runs were made by `make crossings` on 2026-12-24.
Every figure is from signoff sim on the drawn core's extraction with the
other blocks as schematic. The corners are the following.

- ss_cold: ss, 1.08 V, 0 C, passives wcs
- ss_cold_bcs: ss, 1.08 V, 0 C, passives bcs
- ff_hot_low: ff, 1.08 V, 70 C, passives bcs
- ff_hot_wcs: ff, 1.32 V, 70 C, passives wcs
- ff_cold: ff, 1.32 V, 0 C, passives bcs

2 Runs in build/crossings/blocks
================================

The table is signoff's own, failures included.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - VDD to filter differential output at 100 kHz, extracted core
     - at most -36
     -  
     - dB
     -  
     -  
     -  
     - not measured
   * - filter -3 dB frequency, 70 kHz within 30%, extracted core
     - at least 49, at most 91
     - 98.027
     - kHz
     - ff_cold
     - 70.461
     - 98.027
     - missed on the schematic
   * - phase margin of the rectifier bias loop
     - at least 45
     - 82.673
     - deg
     - ss_cold_bcs
     - 82.673
     - 84.211
     - met on the schematic
   * - worst phase margin of the filter common-mode loops
     - at least 45
     - 61.044
     - deg
     - ff_cold
     - 61.044
     - 66.927
     - met on the schematic
   * - VDD to filter differential output at 100 kHz
     - at most -46
     -  
     - dB
     -  
     -  
     -  
     - not measured (stretch)
   * - wake edges for each slow crossing, ripple at 8 phases
     - at least 1, at most 1
     - 1
     -  
     - ss_cold
     - 1
     - 1
     - met on the schematic
   * - biquad quality factor, printed
     - no limit
     - 0.70292
     -  
     - ss_cold
     - 0.68916
     - 0.70292
     - measured on the schematic (stretch)
   * - shortfall of the 40 mV differential output from small-signal gain, printed
     - no limit
     - 1.492
     - %
     - ss_cold
     - 1.4318
     - 1.5156
     - measured on the schematic (stretch)

3 Runs in build/crossings/decode
================================

The table is signoff's own, failures included.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - 0110 at 40 mV peak, ripple on, whole receiver as transistors
     - at most 0
     - 0
     -  
     - ff_hot_wcs rf_mv=40.0
     - 0
     - 0
     - met on the schematic
   * - 0110 at 40 mV peak at the rectifier gate, ripple on, extracted core
     - at most 0
     - 0
     -  
     - ff_hot_wcs rf_mv=40.0
     - 0
     - 0
     - met on the schematic
   * - 0110 at 25 mV peak, ripple on
     - at most 0
     - 0
     -  
     - ff_hot_wcs rf_mv=40.0
     - 0
     - 0
     - met on the schematic (stretch)
   * - 0110 sampled as an MCU would, 8.5 us after the first rise of wake and every bit after
     - at most 0
     - 0
     -  
     - ff_hot_wcs rf_mv=40.0
     - 0
     - 0
     - met on the schematic
   * - code 0 raises wake with RF off, so the search can see a quiet code
     - at least 1
     - 1
     -  
     - ff_hot_wcs rf_mv=40.0
     - 1
     - 1
     - met on the schematic
   * - lowest quiet code leaves room for the two-code margin
     - at most 29
     - 18
     -  
     - ff_hot_wcs rf_mv=40.0
     - 18
     - 18
     - met on the schematic
   * - filter output at the fall of wake, above its RF-off level
     - at least 0
     - 3.2752
     - mV
     - ff_hot_wcs rf_mv=40.0
     - 3.2752
     - 3.2752
     - met on the schematic
   * - bit edge to the rise of wake, printed
     - no limit
     - 3.4684
     - us
     - ff_hot_wcs rf_mv=40.0
     - 3.4684
     - 3.4684
     - measured on the schematic (stretch)
   * - end of the carrier to the fall of wake, printed
     - no limit
     - 7.9047
     - us
     - ff_hot_wcs rf_mv=40.0
     - 7.9047
     - 7.9047
     - measured on the schematic (stretch)

.. include:: crossings_notes.rst

.. ==============================================================================
.. datasheet.rst       saswur wake-up receiver baseband datasheet
.. ==============================================================================

=====================================
saswur wake-up receiver baseband
=====================================

1 Design
========

saswur is the baseband of a 915 MHz on-off-keyed wake-up receiver for a
low-power microcontroller. It listens at 100 kb/s and raises one wake line,
and it draws its power from the MCU's 1.2 V core rail. It is built on IHP
SG13G2 sg13_lv devices.

The carrier reaches the gate of a subthreshold common-source detector
through a board L-match and an on-chip coupling capacitor. A replica
detector, biased by the same loop but without RF, forms the second leg of a
pseudo-differential path. Supply ripple from the CPU therefore reaches both
legs alike and arrives at the comparator as common mode. A five-transistor
OTA holds the replica's drain at the edge of weak-inversion saturation
against a reference diode, so the detector's gain tracks process and
temperature. A fully differential gm-C biquad removes the carrier residue and
the ripple. A hysteretic comparator with a cross-coupled load and a Schmitt
trigger output slices the filter output against a threshold, which a 5-bit
current DAC sets at the filter output in steps of about 1.5 mV at tt. The
steps shrink when cold and grow when hot. A small logic block,
threshold_search, finds that threshold with RF off.

The signal path is shown below.

.. code-block:: text

               board              core (drawn)                            comparator
    50 ohm --Cs--+--[rfin]--Cin--+--Rb--+                                +---------------+
    source       |               |      |                                | hysteretic,   |
                Lp (Q 25)     active    vg      act -->+-------------+outp| cross-coupled |--> wake
                 |            detector  |              | gm-C biquad |--->| load, Schmitt |
                gnd                     |      rep  -->| with CMFB   |outn| output        |
                           Cr --+--Rb---+              +-------------+--->+---------------+
                                |                              ^                 |
                           replica detector                    |                 v
                        +-----------------+           +--------+--------+  +------------------+
          iref -->------| bias, 5T OTA    |<-- rep,   |  5-bit DAC      |<-| threshold_search |<-- clk, rst_n,
          en   -->------+-----------------+    vref   +-----------------+  +------------------+    en, cal
                                                                code[4:0]      done, fail -->

The core holds both detector legs, the gate network (Rb, Cin and Cr) and the
filter. It is drawn in Magic as one block and simulated from its extraction.
The bias, the OTA, the comparator and the DAC are simulated from their
schematics with estimated wire loads. threshold_search is synthesisable
SystemVerilog, placed and routed by the kit's stock OpenROAD flow.

2 Pins
======

The pins of the analog top cell saswur_analog and of threshold_search are
listed below. The chip-level model joins the two as an MCU would see them.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V core rail, shared with the CPU
   * - en
     - input
     - enable, 1.2 V logic. Low is sleep with every bias current off and wake held low
   * - iref
     - input
     - 10 nA reference current, sourced into the pin
   * - rfin
     - input
     - RF input, DC-blocked on chip. The board returns its shunt inductor to ground
   * - wake
     - output
     - comparator output, CMOS, for an MCU input and for threshold_search
   * - clk
     - input
     - 32.768 kHz clock of threshold_search
   * - rst_n
     - input
     - asynchronous reset of threshold_search, active low
   * - cal
     - input
     - start of a threshold search on its rising edge
   * - code[4:0]
     - internal
     - DAC code from threshold_search, 16 is balanced
   * - done
     - output
     - search finished, code valid while fail is low
   * - fail
     - output
     - no quiet code in range, or code 0 does not raise wake

3 Operation
===========

3.1 Enable and start-up
-----------------------

With en low every bias current is off and wake is held low. When en rises,
the reference filter, which stays charged through sleep, and a pull-down on
the PMOS bias line that turns itself off near its level bring the bias up,
and the OTA then settles the detector gate. The start-up row gives the time
from en to a quiet comparator at slow and cold. threshold_search ignores cal
for 8 clocks (244 us) after en rises, which covers start-up at every corner.
en must be held low while the rail rises, because a rail that rises slowly
with en high left the bias starved at slow and cold in simulation. This case
is still open.

3.2 Threshold search
--------------------

The threshold is placed on the comparator's release, because the hysteresis
is larger than the two-code margin. With RF off, threshold_search walks the
DAC code by successive approximation to the largest code at which wake does
not stay low. The next code is the lowest quiet code, and two codes are
added. Each trial presets code 0, so wake is high, then steps through the
trial code minus 3 to the trial code, because a direct step from code 0
overshoots at the filter output and can release wake one code too low. A
trial is repeated 32 times, and the code is called quiet only if wake falls
in every repeat, because with noise a code one too low can release wake on a
noise dip. The sequence, its clock counts and the rules for done and fail are
given in section 3.5.

3.3 Wake timing and sampling
----------------------------

wake rises after each bit edge of a 1 and falls after the carrier ends, with
the delays given in the results as rise_us and fall_us. An MCU should sample
wake 8.5 us after its first rising edge and every 10 us after that. Sampling
half a bit after the rising edge reads a late release as a 1. wake is valid
only while done is high and fail is low.

3.4 Temperature
---------------

The DAC step follows U_T and the RF-off offset that the search cancels does
not. A code found at one die temperature keeps at least one code of its
two-code margin over about 20 C of change, so the search must be repeated
after a larger change. The derivation is in doc/design_review.rst section 3,
and the record bench shows the case in the model.

3.5 Search sequence
-------------------

The block's own description, doc/threshold_search.rst, gives the sequence
clock by clock, the time a search takes and every way that a search ends.
The MCU raises en, waits at least the settle count, raises cal with RF off
and waits for done.

4 Results
=========

Every row of the sign-off is listed below at the corners it names: tt
(1.2 V, 27 C), ss_cold (1.08 V, 0 C, passives wcs) and ff_hot (1.32 V,
70 C, passives bcs). The Source column says whether a figure comes from the
extracted core with the other blocks as schematic, from the schematic alone,
from the real-number model, from the RTL or from the routed logic. Rows with
samples give the range over 30 fixed-seed mismatch samples at tt. The table
was generated by benches/results_table.py from the whole sign-off run of
one `.ci/run` of commit 8c2dea7 on a clean clone, which ended SIGNOFF
PASS. Every row with a limit is met.

.. include:: results.rst

The real-number model takes its parameters from block simulations that its
bench runs at the same corner, and model_step compares its baseband step
for 40 mV with a transistor run of the extracted core with its bias and OTA.
Noise enters only through the model, because ngspice's devices are silent in
transient. Its spectrum comes from a .noise run and is an estimate.

5 Curves
========

5.1 Decode
----------

The receiver decoding 0110 and a trailing 0 at 40 mV at tt, from the run of
`make demo` (extracted core, other blocks as schematic), is shown below with
the RF envelope, the filter output and wake.

.. image:: decode_tt.png
   :width: 70%

5.2 Filter response
-------------------

The filter's differential response from the detector outputs, from `make
plots` (extracted core at tt, ss_cold and ff_hot), is shown below.

.. image:: filter_response.png
   :width: 60%

5.3 False wakes against an interferer
-------------------------------------

The model's false wakes with RF off against the level of an interferer at
the active gate are shown below, from the record bench (model).

.. image:: false_wakes.png
   :width: 60%

5.4 Layout
----------

The drawn core is shown below, from `make doc/core_layout.png`.

.. image:: core_layout.png
   :width: 60%

The routed threshold_search is shown below, from `make doc/logic_layout.png`.

.. image:: logic_layout.png
   :width: 40%

6 Margins
=========

.. include:: margins.rst

The model's 40 mV record decodes without error at every corner. Its leg
recovers at the leg's own small-signal pole, because the benches' carrier
grid puts a spurious charge on the active gate, which slows the transistor
leg's recovery and, over the 20 us burst of the decode bench, drags the bias
loop so that the step sags (doc/design_failures.rst section 16.15). The
transistor decode's fall_us and release_mv therefore come from a grid that
is known to be wrong, and the model's fall is the better estimate. With
the fine-grid recovery in place of the pole the records still decode
without error, with the latest fall 9.15 us after a burst against the
9.5 us sample (model). The release timing is the thinnest margin of the design.

7 Changes from the 0.13 um original
===================================

saswur starts from the nanowatt wake-up receiver of "RF Integrated Circuits
for Energy Autonomous Sensor Nodes" (section 2.2), a 915 MHz, 100 kb/s OOK
receiver in a 0.13 um CMOS process. That receiver drew 98 nW from its own
1.2 V supply. Its replica-biased subthreshold rectifier fed a hysteretic
comparator directly, with the replica's output as the comparator's
reference, and it trimmed the comparator's offset by a programmable
asymmetric hysteresis. The table below lists what moved in saswur and why.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - saswur
     - Reason
   * - Supply
     - The MCU's core rail, with 60 mV of 16 MHz ripple
     - The receiver shares its rail with a CPU, so the replica also serves as
       the second leg of a pseudo-differential path and the ripple reaches the
       comparator as common mode.
   * - Filter
     - A fully differential gm-C biquad with CMFB between the detectors and
       the comparator
     - It removes the carrier residue and the ripple that reach the legs
       unequally, and it sets the bandwidth for 100 kb/s at every corner.
   * - Threshold
     - A 5-bit current DAC at the filter output and the search logic
     - A threshold that follows U_T with the filter's transresistance can be
       found on chip with RF off. The original's hysteresis trim also moved
       the hysteresis with the offset.
   * - Comparator hysteresis
     - A current of about a fourteenth of the tail switched from the first
       stage, and a Schmitt trigger output
     - A width ratio did not hold the hysteresis over corners and mismatch,
       and a slow output crossing a ripple edge must still give one edge.
   * - Detector
     - NMOS with its body at vss, a PMOS upper level shifter and a diode
       reference at three times the level shifter's current density
     - The sg13_lv NMOS shares the substrate, so the original's gate-body
       connection is not available. The loop then sets the drain at U_T times
       the log of the density ratio, independent of n.
   * - RF coupling
     - On-chip coupling and replica capacitors with equal gate resistors
     - The OTA would otherwise charge the board's capacitor at start-up, and
       both gates see the same impedance at baseband.
   * - Reference
     - A diode at three times the level shifter's current density, fed by a
       mirror of a 10 nA reference current sourced into iref
     - The original compared the replica's drain with an on-chip voltage
       reference built for low power. The diode makes the drain a fixed
       multiple of U_T, which follows temperature as the detector does.
   * - Power
     - About seven times the original's
     - The filter, the faster legs that the release timing needs at the
       decode sample, the comparator's release delay and the supply
       rejection cost current. The original had none of them.

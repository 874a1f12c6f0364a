.. ==============================================================================
.. design_review.rst   plan review findings and where they stand
.. ==============================================================================

=======================
saswur design review
=======================

1 Findings of the plan review
=============================

The plan was reviewed before any circuit existed by reviewers who had only the
requirements and the plan. Each finding below was worked as a concrete case.
The table gives the failing case, its severity, the fix, the run that covers
it, and where it stands on the first transistor cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The search found the trip, so after "11" the release sat at or below
       the RF-off level and wake never fell.
     - binding
     - Threshold placed on the release. The staircase presets code 0, steps
       upward and takes the lowest code at which wake falls, plus two.
     - decode with a trailing 0, release_mv
     - Staircase and trailing 0 run at every corner. After the revision of
       section 4 the trailing 0 decodes at every corner and release_mv is
       positive at every corner (table in README.md).
   * - R2
     - The OTA had to charge a 10 pF board capacitor through Rb, over 430 us.
     - binding
     - RF coupled on chip through Cin, replica gate given an equal Cr, OTA
       tail 20 nA with Cc 0.5 pF.
     - startup from sleep with ready_us and a 40 mV burst 200 us after enable
     - quiet_us is inside 200 us at ss_cold (README.md). The burst 200 us
       after enable is the make target startup-burst (section 5).
   * - R3
     - A DC operating point inside the hysteresis band left wake high, and an
       edge count passed it.
     - hides binding rows
     - quiet counts a wake that is high anywhere in its window. quiet_us is
       defined by level.
     - tests of benches/measure.py with a stuck-high wake
     - Done. The tests of the measurement fail a stuck-high wake and a
       wake that falls inside the window. quiet reads 0 at every corner.
   * - R4
     - A slow output stage crossed the inverter threshold twice on a ripple
       edge.
     - binding
     - Regenerative output stage and a Schmitt trigger of at least 150 mV.
     - comparator bench at 8 ripple phases, decode extra_edges
     - Done for the corners. One edge a crossing at tt, ss_cold and
       ff_hot, and no extra edge in decode.
   * - R5
     - The detector equation was wrong by more than the model row allows.
     - binding
     - vref diode 4.2 times narrower, detector transfer fitted from block runs.
     - detector bench, vd0_ut and step_mv at 25 and 40 mV
     - Detector bench runs at every corner (vd0_ut 1.65, 1.66 and 1.13).
       The model that fits it is not built.
   * - R6
     - An 8 us sample came before the release at low cutoff.
     - binding
     - Sample at 9.5 us and centre the cutoff at 75 kHz.
     - decode rise_us and fall_us at every corner
     - rise_us and fall_us are printed at every corner, and fall_us is
       under 8.5 us at every corner after the revision. The crossing runs
       are in doc/crossings.rst.
   * - R7
     - Swapping outp and outn at a symmetric CMFB sense is no fault.
     - CI
     - The planted slip exchanges the CMFB amplifier's sense and reference.
     - stability cm_pm_deg under the fault
     - Built as the fault cmfb_swap of signoff/saswur.toml, a patch in
       tests/faults applied to a copy.
   * - R8
     - Decap fill cells leak about 0.5 uW.
     - binding
     - Fill with sg13g2_fill_1 and sg13g2_fill_2 only.
     - power bench on the routed logic
     - Not built. The logic and its flow are on the open items.
   * - R9
     - The feedback transconductor compresses by 10 to 16% at 40 mV.
     - margin
     - Widened linear range in the feedback pair, a tanh for each
       transconductor in the model.
     - filter compression_pct
     - The feedback transconductor is a split pair. compression_pct is
       1.4% at tt. The model is not built.
   * - R10
     - 6 fF of unmatched load on rep uses the whole supply budget.
     - margin
     - Dummy OTA input device on act.
     - supply at every corner
     - Dummy OTA input on act, and the drawn legs' wiring balanced
       (doc/design_failures.rst section 7). supply.gain_db is in README.md.
   * - R11
     - A search raised too soon after enable picks a code below the settled
       level.
     - in use
     - threshold_search ignores cal for 8 clocks after en rises.
     - logic bench, startup ready_us
     - Not built in the logic. ready_us is 190.6 us at ss_cold.
   * - R12
     - DAC unit and noise were budgeted wrongly.
     - margin
     - Unit about 0.22 nA, noise 0.9 mV rms taken into the budgets.
     - offset bench trim_code, model noise from .noise
     - The DAC unit is 0.30 nA for the filter transresistance of 2.5
       Mohm. The noise model is not built.

2 Findings of the second review
===============================

A second reading of the plan and the specification found the cases below.
Each is kept as a row of the project's configuration or, for a part that is
not built yet, as a rule in its description and an entry of the open items.

.. list-table::
   :header-rows: 1
   :widths: 5 30 25 20 20

   * - Id
     - Failing case
     - Fix
     - Covered by
     - Status
   * - S1
     - The MCU sees only wake and times its samples from the first rising
       edge. Half a bit after that edge the last 0 of 0110 can still be high.
     - Sample 8.5 us after the first rising edge and every 10 us after it.
       The datasheet states this for wake.
     - decode mcu_errors, row decode_mcu_sampling
     - Fixed. mcu_errors is 0 at every corner.
   * - S2
     - The DAC step follows U_T and the offset does not, so a code found hot
       loses its margin when the die cools.
     - Repeat the search after the die temperature has moved by more than
       20 C.
     - model with a 3 sigma offset at both ends of the temperature range
     - Rule stated in the README from the analysis of section 3. The
       model check is on the open items.
   * - S3
     - One noise dip during blanking lets a code below the lowest quiet one
       pass.
     - Repeat the preset and fall test eight times in each trial.
     - logic bench with model noise on
     - Not built. The rule is on the open items for the logic.
   * - S4
     - done could rise while wake is still high from the code 0 preset.
     - Clear done when cal is accepted and raise it one clock after the final
       code, with wake low. wake is valid only while done is high.
     - logic bench
     - Not built. The rule is on the open items for the logic.
   * - S5
     - At either end of the DAC range the search reports success without its
       two-code margin.
     - Raise fail when the lowest quiet code is above 29 or when wake is not
       high at the end of a code 0 preset.
     - rows preset_sets_wake and quiet_code_in_range on the transistors,
       logic bench
     - preset_sets_wake and quiet_code_in_range are met at every corner.
       The covered offset range is stated in the README. The fail rule is
       on the open items for the logic.

3 Search margin over temperature
================================

The DAC step follows U_T and the offset that the search cancels does not. A
code c found at absolute temperature T1 places the release two steps above the
RF-off level. At T2 the release moves by (c - 16) times the change of the step,
so the margin becomes

    margin(T2) = 2 s(T1) + (c - 16) (s(T2) - s(T1)),  with s(T) = s(T1) T2 / T1.

A code above 16 loses margin as the die cools and a code below 16 as it heats.
With the code at either end of the range, the magnitude of c - 16 is 15 or 16, and one step
of margin is left after a change of T1 / 15, about 20 K at 300 K. The search is
therefore repeated after the die temperature has moved by more than 20 C. With
the second review's case (code 29 found at 70 C, step 1.715 mV, cooled to 0 C
with step 1.365 mV) the margin is 3.43 - 13 x 0.35 = -1.1 mV, the failure the
review describes. This is an analysis, and the model run that checks it with a
3 sigma offset is not built yet.

4 Revision after the first cut
==============================

The first whole-receiver cut missed or nearly missed several rows, and a
revision of the plan set a target for each. A review of that revision added
the findings R13 to R17. The table gives each case, its severity, the fix,
the run that covers it and where it stands. Figures named here come from the
runs in brackets. The rows of the specification are in the table of
README.md.

.. list-table::
   :header-rows: 1
   :widths: 8 25 10 25 15 17

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - Hysteresis
     - The cross pair's ratio gave 1.0 to 12.5 mV over the corners and 0.2
       to 20.1 mV over the samples.
     - binding
     - Hysteresis set by a current switched from the first stage, cross pair
       for regeneration only.
     - comparator bench at every corner, offset bench over 30 samples
     - Met. 5.5, 4.8 and 5.8 mV at tt, ss_cold and ff_hot, and 5.03 to
       6.45 mV over the samples (schematic, CI run and offset re-run).
   * - Release timing
     - wake fell 9.91 us after the carrier at ss_cold, past the 9.5 us
       sample, and release_mv was -0.71 mV at tt.
     - binding
     - Cutoff centred near 81 kHz on the extraction with 0.75 pF
       capacitors, detector legs at 40 nA, comparator delay budget.
     - decode fall_us and release_mv at every corner
     - Met on the extracted core (README.md). The delay was split in a
       probed decode run at ss_cold (doc/design_failures.rst section 10).
   * - Detector gain
     - Stacked NMOS shifters doubled the baseband step.
     - margin
     - PMOS upper shifter with its well at its source.
     - detector bench, decode
     - Done. The detector bench prints the leg step for 25 and 40 mV
       (README.md).
   * - Offset and trim range
     - About 7 mV rms untrimmed, so the trim range covered 2.4 sigma on
       one side.
     - margin
     - Larger comparator loads and input pair.
     - offset bench, trim codes of 30 samples
     - Open. Codes 6 to 29 and 7.35 mV rms against codes 4 to 27 and
       about 5 mV. The filter's gm cells set 6.1 mV rms of it. offset-range in
       signoff/pending, three attempts on the comparator.
   * - Start-up
     - quiet_us was 190.6 us at ss_cold.
     - margin
     - Reference filter held charged in sleep, self-latching pbias kick.
     - startup at ss_cold with ngate and pbias printed, sleep pulse run
     - Met (README.md). The runs with a 5 us sleep pulse and with the
       burst are in section 5.
   * - Supply
     - supply.gain_db was -36.8 dB at tt.
     - binding
     - Balanced wiring of act and rep to vdd, pair spines away from pbias,
       faster and wider legs.
     - supply at every corner on the extracted core
     - Met with margin at every corner (README.md).
   * - Run time
     - The whole run took 66 minutes on 8 cores by file stamps.
     - CI
     - Wake load reduced to the flip-flop's input stage, only the read
       vectors kept, charge tolerance 0.3 pC on the receiver benches.
     - CPU time of every run, doc/run_times.rst
     - Within 200 CPU minutes, 30 minutes of wall time and 25 minutes a
       run (doc/run_times.rst). The carrier grid is not within 2% of a
       fine grid, carrier-grid in signoff/pending.
   * - Crossings
     - Corners alone missed slow and cold passives with fast
       transistors and the reverse.
     - margin
     - Recorded runs at the crossings.
     - make crossings, doc/crossings.rst
     - Run once (section 5).
   * - R13
     - A trial entered straight from code 0 dips the output and releases
       wake one code low.
     - in use
     - Each trial entered through the trial code minus 3.
     - logic bench case with the model's DAC at Q 0.79, staircase one
       code a step
     - The staircase of the benches steps one code at a time. The logic
       and its bench are not built (signoff/pending).
   * - R14
     - A fall within 8.5 us is out of reach at a 62 kHz cutoff floor.
     - binding
     - Cutoff floor about 72 kHz at every corner and crossing, leg recovery
       about 1 us.
     - decode fall_us, decode at ff_hot with wcs capacitors
     - Met at the corners. The crossing decode is in section 5.
   * - R15
     - A faster fall and a positive release_mv fight each other.
     - margin
     - Release delay budget of 0.4 us at 8 mV/us.
     - comparator bench delay, decode release_mv
     - Met. 0.345, 0.387 and 0.308 us at tt, ss_cold and ff_hot
       (schematic, CI run). At 4 mV/us it is 0.476 us at
       ss_cold.
   * - R16
     - A vg precharge cannot bring start-up to 150 us.
     - margin
     - Reference filter held through sleep, pbias pull-down that turns
       itself off.
     - startup at ss_cold
     - Met (README.md).
   * - R17
     - The first CPU budget rested on wall times.
     - CI
     - CPU time of each run printed by the bench itself.
     - doc/run_times.rst
     - Recorded from a whole sign-off run.
   * - Searched code
     - The supply bench judged code 0, where the searched code missed.
     - binding
     - Codes held from time zero, fast DAC tail, shielded act and rep,
       2 um dummy.
     - supply, corners and crossings
     - Met, ss_cold_bcs open (crossing-op).
   * - DAC span
     - DAC step and trim coverage stated without their corner.
     - record
     - Given at tt, shrinking cold and growing hot. Cutoff's ff_cold miss
       stated.
     - README.md, datasheet, doc/crossings.rst
     - Fixed.
   * - DAC under code 16
     - An open item gave nA of code-line current and codes under 16 off the
       staircase.
     - record
     - Item withdrawn. Its figures likely came from an operating point
       taken without a Newton step.
     - offset bench trim codes
     - Withdrawn.

5 Recorded runs outside CI
==========================

The runs of this section were made before the vref branch and the kick's
sense branch of the bias changed (section 6 and doc/design_failures.rst
section 14). The start-up after a drop of en was made again after them, and
its figures are in section 6. The crossing runs were made again after the
supply change of doc/design_failures.rst section 7.5.

The runs below were made once with `signoff sim` on the revision, with the
core extracted and the other blocks as schematic. Their make targets are
named in brackets.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - decode at tt, ss_cold and ff_hot with the staircase step 11 us (step-time)
     - Every run went through. 0 errors, fall_us 7.22, 8.02 and 5.91 us,
       release_mv 2.08, 1.86 and 3.49 mV.
   * - decode at ff_hot_wcs (crossings)
     - 0 errors (doc/crossings.rst).
   * - block benches at the crossings (crossings)
     - All met except the cutoff at ss_cold_bcs and ff_cold, and the supply
       run at ss_cold_bcs, which gave no figure (doc/crossings.rst,
       crossing-cutoff and crossing-op in signoff/pending).
   * - start-up at ss_cold after en is low for 5 us (startup-sleep)
     - quiet 21.5 us after en rises again.
   * - 0110 at 40 mV 200 us after enable at ss_cold (startup-burst)
     - 0 errors, fall_us 8.04 us, quiet_us 111.5 us.

6 Review of the model, the logic and the power changes
======================================================

Once the chain model, threshold_search and its flow were built, and the bias
had changed to leave the logic its share of the power row, the changes were
reviewed once by a reader who had only the specification, the plan and the
changed files (the bias schematic, the search RTL and its description, the
model and the record bench, and the operating-point settings). The reader
worked each case by hand or in a short Icarus run of the RTL. The findings
and where they stand are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R18
     - A lowest quiet code of 30 or 31 ends the search with fail high,
       although code 31 is quiet there. The plan saturates the final code at
       31.
     - in use
     - None. The rule of S5 stands, because code 31 would then sit less
       than two codes above the lowest quiet code.
     - logic bench cases range_edge and range_high, which expect fail
     - Both pass (run rev_logic, model).
   * - R19
     - After en is low for about 0.2 to 2 us the kick's latch is still set at
       the next enable, so no kick runs and pbias recovers on one reference
       unit.
     - in use, start-up
     - A switch driven by sleep clears the sense node directly.
     - start-up at ss_cold after drops of 1, 2 and 5 us, and the old bias
       after 1.5 us
     - Fixed. Quiet after 13.5, 17.2 and 21.3 us, against 89.0 us with the
       old bias (doc/design_failures.rst section 14.6).
   * - R20
     - fail rises 6 clocks before done, and a cal raised in that time is
       lost, so a repeated search does not start.
     - in use
     - fail is gated by the settle count like done.
     - logic bench case range_again
     - Fixed (run rev_logic).
   * - R21
     - The preset fail raises done 8 clocks after the preset begins, where
       the block's description gave 6.
     - in use
     - The description gives 8.
     - a check of the clock of done for every way that a search ends
     - Fixed (run rev_logic).
   * - R22
     - The notes on the operating point gave settings other than those in
       use.
     - record
     - The notes give the settings in use and the runs made under them.
     - the whole sign-off run at every corner
     - Fixed in doc/design_failures.rst sections 14.3 and 14.4.

.. ==============================================================================
.. threshold_search.rst threshold search of the wake comparator
.. ==============================================================================

==================
Threshold search
==================

1 Function
==========

threshold_search sets the comparator threshold with RF off. It walks the DAC
code by successive approximation to the largest code at which wake does not
stay low, takes the next code as the lowest quiet code and adds two codes of
margin. The threshold is placed on the comparator's release, because the
hysteresis is larger than the margin. The block runs from the 32.768 kHz
clock and holds 26 flip-flops with no scan. All of them run from a clock
gated by sg13g2_lgcp_1, which opens while en or cal differs from its
synchronised copies, during the settle count and through a search. No
flip-flop is clocked while the block waits with a result or sleeps.

A search is started by cal. It ends with done high, and with fail high where
no code in range is quiet. The code found is kept through sleep.

2 Pins
======

The pins of the block are listed below. en and cal come from the MCU and are
synchronised by two flip-flops each. wake comes from the comparator and is
asynchronous to the clock.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 32.768 kHz clock
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en
     - input
     - receiver enable, the same line as the analog block's
   * - cal
     - input
     - start of a search on its rising edge
   * - wake
     - input
     - comparator output
   * - code[4:0]
     - output
     - DAC code
   * - done
     - output
     - search finished, code valid if fail is low
   * - fail
     - output
     - no quiet code in range, or code 0 does not raise wake

Reset sets the code to 16 and done and fail low.

3 Search sequence
=================

Clock counts below are rising edges of clk after an input changes. A rise of
cal is accepted at the third edge, where the search starts with code 0 and
done and fail fall.

Each trial of a code t is made of repeats of 8 clocks, listed below. The
approach code is 0 for t below 3.

.. list-table::
   :header-rows: 1

   * - Clock of the repeat
     - Code
     - Purpose
   * - 1 and 2
     - 0
     - preset, wake must be high at its end
   * - 3
     - t - 3
     - approach, so the output does not overshoot the trial level
   * - 4
     - t
     - blanking, wake must have fallen by its end
   * - 5 to 8
     - t
     - listening, every edge of wake is captured

A repeat is quiet when wake has fallen by the end of blanking, shows no edge
while listening and is low at the end of listening. Two flip-flops clocked by
wake, one on each edge, are held clear outside the listening clocks, so a
pulse shorter than a clock is still seen. A trial is quiet only if 32
repeats in a row are quiet, and it stops at the first repeat that is not.
Each verdict is taken 2 clocks after the end of the window, by the
synchroniser, in the second clock of the next preset, so the next approach
code comes from the code register.

Trials run for bits 4 to 0. A trial that is not quiet keeps its bit. The
largest code that is not quiet plus one is the lowest quiet code, and the
final code is the lowest quiet code plus two. The final code follows the
last preset in place of an approach code. wake is judged at the end of its
fourth clock, with every edge captured from the third, and done rises 6
clocks after the final code is applied.

A search that ends with a final code takes 5 clocks to start, 8 for each
trial that is not quiet, 256 for each quiet trial and 6 to finish. At
least one trial is quiet, so that is 299 to 1291 clocks (9.1 to 39.4 ms).

4 done and fail
===============

The table below gives every way that a search ends. In each case done and
fail rise at the same clock, and on fail the code is 31.

.. list-table::
   :header-rows: 1

   * - Condition
     - When
     - fail
   * - wake still low at the end of the fourth clock of the final code
     - 6 clocks after the final code
     - low
   * - wake high or moving by the end of the fourth clock of the final code
     - 6 clocks after the final code
     - high
   * - lowest quiet code above 29, code 31 not quiet included
     - 8 clocks after the end of the last window
     - high
   * - wake low at the end of a preset
     - 8 clocks after that preset begins
     - high

A lowest quiet code of 30 or 31 fails, because code 31 would then sit less
than two codes above it.

done and fail stay high until a cal is accepted, en falls or reset. A cal
raised once they are high is accepted and starts a new search.

cal is ignored unless it rises at least 8 clocks after en. A cal edge
earlier than that is lost and must be repeated. en falling stops a search,
sets the code to 16 and takes done and fail low 3 clocks later. The code of a
finished search is kept through sleep, and done returns 10 clocks after en
rises if that search succeeded. After a failed search done stays low and
fail returns 10 clocks after en rises.

5 Use by the MCU
================

The MCU raises en, waits at least 8 clocks (244 us), then raises cal for at
least 2 clocks with RF off, and waits for done. wake is valid only while done
is high and fail is low. With fail high the receiver cannot listen, and the
search can be repeated. A code found at one die temperature must be found
again after a change of about 20 C.

6 Results
=========

The logic bench runs threshold_search beside the chain model in Verilator,
one case a run, at fixed seed 1, and the reset test runs it alone in Icarus
Verilog. The figures below come from the model, in the run
build/work/rev_logic of the logic bench. The release is taken from the
model's mean filter output over 32 clocks after done, and the clocks are
counted from the rise of cal to done.

.. list-table::
   :header-rows: 1

   * - Case
     - Lowest quiet code
     - Code found
     - Release above RF-off, mV
     - Clocks
     - Result
   * - typical, noise on
     - 18
     - 20
     - 3.72
     - 931
     - passes
   * - typical, no noise
     - 18
     - 20
     - 3.75
     - 795
     - passes
   * - 5 mV hysteresis, no noise
     - 19
     - 21
     - 3.80
     - 795
     - passes
   * - Q 0.79, no noise
     - 18
     - 20
     - 3.75
     - 795
     - passes
   * - offset 17.5 mV
     - 30
     - 31, fail
     -
     - 483
     - passes
   * - offset 19.5 mV
     - 31
     - 31, fail
     -
     - 315
     - passes
   * - offset 22 mV, code 31 not quiet
     - 32
     - 31, fail
     -
     - 51
     - passes
   * - offset 22 mV, cal again one clock after fail, no noise
     - 32
     - 31, fail
     -
     - 51
     - passes
   * - offset -28 mV, code 0 quiet
     - 0
     - 31, fail
     -
     - 11
     - passes
   * - RF on at the final code
     - 18
     - 31, fail
     -
     - 795
     - passes

A copy of the search without the approach code, made by
tests/faults/logic_approach.patch, lands below the right code in the Q 0.79
case, as tests/test_logic.py checks, because the overshoot of the step from
code 0 releases wake at codes that are not quiet.

In every case done rose at the clock that section 4 gives for its way of
ending, and fail rose with it.

The typical case also checks that a cal 7 clocks after en starts no search,
that a new cal clears done, and that done returns after sleep with the code
kept. All of these pass. The reset test made 2469 checks of the outputs during
reset and at every clock after it, with the inputs held low, held high and
toggled, and found no unknown output.

With model noise on, seeds 1 to 8 at offsets of -0.5 mV and 0 mV found code
20 in 15 of the 16 runs and code 19 once (doc/design_failures.rst 12.1).

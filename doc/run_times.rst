.. ==============================================================================
.. run_times.rst       CPU time of the benches
.. ==============================================================================

=====================
saswur bench run times
=====================

1 Benches
=========

Each run is one ngspice process on one thread. The times below are the wall
time of each run in the whole sign-off run of CI on an 8-core machine, read
from the start and end of its files, so they include a little waiting for a
core. Figures are minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - decode, 40 mV
     - 47.1
     - 49.6
     - 47.3
   * - decode, 25 mV
     - 47.0
     -
     -
   * - quiet
     - 16.6
     - 18.0
     - 17.4
   * - startup
     -
     - 8.1
     -
   * - detector
     - 8.9
     - 9.1
     - 8.9
   * - comparator
     - 5.7
     - 5.8
     - 0.7 (failed)
   * - power
     - 4.3
     -
     -
   * - supply
     - 1.3
     - 1.3
     - 1.2
   * - stability
     - 0.8
     - 0.6
     - 0.5
   * - filter
     - 0.2
     - 0.6
     - 0.2

The 30 offset samples took 41 to 96 s each, 31 minutes in all. The offset,
filter and comparator benches failed to converge in this run at some points
and were mended after it, so their times will change. The start-up bench also
ran at tt (9.2 min) and ff_hot (15.0 min) for a printed row that now runs at
ss_cold alone. The whole CI
run took 66 minutes on 8 cores, against an aim of 30 minutes.

2 What sets the carrier benches
===============================

A decode run holds about 0.5 million time points, and each costs about 5 ms
for the 170 PSP devices of the receiver and its MCU load flip-flop, of which
the flip-flop alone is about a fifth. Three things set the count.

- The carrier needs about 20 points a period. Step control alone took about
  8 and read the detector step 40% low, so a breakpoint is forced every fifth
  of a period while the carrier is on. That is 22,000 points a microsecond
  for the 20 us of carrier in 0110.
- Every corner of the 16 MHz ripple pulse is a breakpoint, after which
  ngspice cuts the step to a tenth of the interval. The ripple costs about
  1,500 points a microsecond whatever its amplitude. The code staircase
  therefore runs without ripple and costs about a minute.
- A device evaluation of the kit's PSP model takes about 10 us a Newton
  iteration, and a time point takes 2 to 3 iterations.

The following were tried. A looser truncation tolerance (trtol 20) halved the
ripple points but undersampled the carrier, whose gate amplitude then read
19 mV for 40 mV. Gear integration used a quarter fewer points and damped the
high-Q match by 7%. A smooth ripple without breakpoints left the 1 ns edges
unresolved. Removing the flip-flop, the DAC or the comparator changed the
point count by under 1%. Fewer devices cut the cost in proportion, and the
detector legs, the comparator and the DAC were made leaner for that reason.

3 Drawn core
============

A carrier transient of 8 us with 4 us of carrier took 243 s of analysis
time with the core as schematic and 520 s with Magic's extraction, at the
same 111,000 time points, because the extraction holds one transistor a
finger (215 against 88). With the parallel fingers merged it took 245 s.
These are ngspice's analysis times of single runs on a shared machine.
The wake load is now the MCU flip-flop's D input stage alone, three
devices in place of 34.

The comparator bench took 200 s of CPU time at tt, 202 s at ss_cold and
162 s at ff_hot (from /usr/bin/time on signoff sim), and the offset bench
301 s for its 30 samples. The CPU time of the other benches on the
repaired design was not recorded in this revision.

4 Open
======

The whole run is over its 30 minute aim. The four decode runs set it, and
each is over 10 CPU minutes. The plan's estimate assumed about 1.3 ms a point
for 100 devices.

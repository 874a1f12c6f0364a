.. ==============================================================================
.. design_failures.rst design failures met on the first cut
.. ==============================================================================

=============================
saswur design failure notes
=============================

Each note gives what failed, its cause and the fix. Figures are from the
schematic at the corner named, in block benches or scratch runs of the
block alone unless a signoff bench is named.

1 Front end
===========

1.1 Detector outputs too low
----------------------------

A single subthreshold NMOS diode at 20 nA sits at 0.11 to 0.16 V, too low for
the PMOS inputs of the filter. The level shifter and the vref diode became
matching two-device stacks. The 4.2 ratio sits on the lower pair alone, so the
loop still sets the replica drain at U_T ln 4.2.

1.2 Bias mirror 28% high
------------------------

The NMOS iref diode and its mirror gain 20% in current from 0.2 V to 1 V of
drain voltage even at L of 40 um. Every bias current came out 28% high. Both
got cascodes of 1/10.

1.3 pbias 11% low at ff_hot
---------------------------

A short sleep pull-up on pbias leaked at 70 C. It was made 10 um long.

1.4 Gate amplitude 7% low under gear integration
------------------------------------------------

Gear integration damps the high-Q board match, so the gate saw less than the
stated peak. Every bench that applies a carrier uses trapezoidal integration.

1.5 Detector step read 40% low at coarse time steps
---------------------------------------------------

Step control alone took about 8 points a carrier period, and the detector
output after 2.5 us of a 40 mV carrier settled 23 mV higher than with a 50 ps
step, which is a step 40% too small. The benches force a breakpoint every
fifth of a carrier period while the carrier is on.

1.6 Replica drain at 1.65 U_T, not 1.43
---------------------------------------

The kit's model does not follow the ideal source term at long L, so the loop
puts the replica drain at 1.65 U_T at tt. The model fits the measured
transfer, not the equation.

1.7 Baseband step about twice the plan
--------------------------------------

The level shifter is two stacked NMOS diodes with their bodies at vss. Each
multiplies the step at its source by n, so the output moves by about n squared
times the detector drain step, not n times. The detector bench reads 44 mV at
act for 40 mV at the gate at tt, and the filter output steps by about 100 mV,
which it then needs longer to release. This is still open. A PMOS upper
shifter with its well at its source would follow its source one to one, at the
cost of about 0.1 V more at the output.

1.8 Weak detector at ff_hot
---------------------------

vref falls to 0.15 V at ff_hot, the lower shifter runs at about 1 U_T, and the
replica drain sits at 1.13 U_T. The detector step falls to half its tt value.
A longer lower shifter raises its level but pulls the leg pole down. This is
still open.

2 Filter
========

2.1 DC gain 6% low
------------------

Subthreshold NMOS has an Early voltage of about 2 V even at L of 16 um, which
loaded the integrators. Self-cascoded NMOS loads brought the gain to 1.97.

2.2 Output common mode 53 mV low at ff_hot
------------------------------------------

The CMFB control line sat at 0.07 V and put the top device of the CMFB diode
in triode. Narrower and longer load units, and sense devices twice the
reference width, fixed it. Common mode now tracks vref within 5 mV.

2.3 NMOS stand-in for the DAC sank 17 nA at ff_hot
--------------------------------------------------

A small NMOS mirror sized for 3.5 nA leaks about 0.9 nA at zero gate voltage at
70 C, and the filter outputs collapsed to 0.04 V. Block benches take the DAC as
its output current, and the DAC shares one tail among its units.

2.4 False transresistance from a DC sweep
-----------------------------------------

A DC sweep of the sunk current gave 9 Mohm at ff and 0 C, because the
comparator tripped mid-sweep and the DC solution jumped. Transresistance is
taken from an AC run, with the comparator disabled for the compression sweep.

3 Comparator and DAC
====================

3.1 Comparator too slow
-----------------------

The first comparator latched with a loop gain of about 1.1 while regenerating
about 200 fF at 10 nA a side. wake rose 3 us after the crossing and the release
never came within 18 us, so the comparator bench printed zero edges a
crossing. The comparator was rebuilt with small loads (diode 0.3/3, cross pair
0.39/3), a 30 nA tail and a Schmitt trigger driving wake directly, which gave
one edge a crossing and 0.86 us of delay on a 20 mV/us ramp.

3.2 Release 0.1 us after the decode sample
------------------------------------------

In the first whole-receiver decode at tt, wake fell 9.6 us after the end of
the carrier, 0.1 us after the sample at 9.5 us. The filter output returns from
a step of about 100 mV, so it nears the release slowly, and the comparator took
about 1.6 us from the crossing. The tail went to 50 nA and the output pull-up
to 30 nA, which brought the delay on a 20 mV/us ramp to 0.67 us at tt.

3.3 DAC unit below its own leakage at ff_hot
--------------------------------------------

A 5 um2 NMOS leaks 0.37 nA at zero gate voltage at ff and 70 C, more than a
0.22 nA unit, so a plain diode mirror could not bias the units. All units
share the source node of one mirrored tail, so each carries its share of the
tail current.

3.4 Latch lost at ff_hot with long loads
----------------------------------------

With load devices 40 um long the cross-coupled pair lost its latch at ff and
70 C, because output conductance lowered the real width ratio. The loads were
shortened to 10 um.

3.5 Hysteresis not set by the width ratio
-----------------------------------------

The width ratio of the cross pair sets the hysteresis only when the diode
loads sit above about 10 U_T. At 10 to 25 nA they sit at 6 to 8 U_T, so the off
side of the cross pair leaves saturation first. The comparator bench reads
5.1 mV at tt, 12.5 mV at ss_cold and 1.0 mV at ff_hot, and 8 of 30 mismatch
samples at tt have less than 1 mV. The comparator was rebuilt around a
switched hysteresis current, and notes 3.6 to 3.14 record what failed on the
way.

3.6 Ripple at one phase only in the comparator bench
----------------------------------------------------

``alterparam phase = $&k * 62.5n / 8`` takes only the first token, so phases 1
to 7 delayed the ripple by 1 to 7 s and ran without it. The edge count of the
first cut was therefore shown at one ripple phase. The bench now computes the
delay first and passes one number.

3.7 Hysteresis current switched by the input stage
--------------------------------------------------

A PMOS steering pair driven by the input-stage nodes a and b gave 3.9, 5.8 and
2.3 mV at tt, ss_cold and ff_hot. Those nodes move only about 4 n U_T before
the stage flips, so the pair was partly switched at both thresholds. The
current is now switched by the output-stage node o, which its own feedback
snaps over before the Schmitt trigger moves.

3.8 Slow release with a latching input stage
--------------------------------------------

With a cross pair as wide as the diode or wider, the off-side node has to climb
out of triode before the latch folds. On the comparator bench the first cut
released wake 0.93 us after the DC release on an 8 mV/us ramp and 1.20 us on
4 mV/us (schematic, tt, run base3_tt). The cross pair is now about half the
diode, so the input stage never latches and stays fast, and the output stage
compares copies of the two diode currents.

3.9 Gate current of an NMOS switch at ff_hot
--------------------------------------------

An NMOS switch gated by o drew 2.6 nA of gate current into b at ff_hot
(0.6 um2 of thin oxide at 1.2 V), over half the switched current, and the
hysteresis fell to 2.5 mV. The switch is a PMOS that steers into a, 2 um long
so that its off-state leakage stays small at 70 C.

3.10 Narrow cross pair latched under mismatch
---------------------------------------------

Cross devices 0.15 um wide at a nominal width ratio of 0.6 gave hysteresis up
to 26 mV in the 30-sample offset run, because mismatch took the real ratio
above 1 in some samples. The ratio is now 0.54, set by length, and every load
device is 0.6 um2 or larger.

3.11 Schmitt trigger inside the hysteresis loop
-----------------------------------------------

With the current switched by the Schmitt trigger output, gmin and source
stepping failed on most operating points of the offset bench and 3 of 30
samples did not converge. Switching from o keeps the Schmitt trigger out of
the loop.

3.12 Gate area on pgate and the transient operating point
---------------------------------------------------------

Long unit-width sources for the 4 nA and 1 nA currents put about 300 um2 of
PMOS gate on pgate. Where Newton failed, the transient operating point of the
offset bench then stopped with 'timestep too small' at iref in 1 to 3 of 30
samples, near the trim code where the comparator sits inside its hysteresis.
Sources 0.45 to 0.9 um wide cut that gate to about 25 um2, and stepping
failures over the 30 samples fell from 82 to 42. Convergence there still
hangs on small changes: with the switched source 12.5 um long instead of
11.5 um, 2 of 30 samples stopped at iref in a DC sweep point. The offset bench
has none of the tolerances of note 3.14.

3.13 Operating point after reset
--------------------------------

reset restores the sign-off set-up's optran, which skips gmin and source
stepping, and every transient of the comparator bench at ff_hot then failed its
operating point. The bench repeats optran after each reset.

3.14 'Timestep too small' at the edges of wake
----------------------------------------------

With the default tolerances two comparator runs stopped at the bias nodes iref
and pbias when wake switched. The comparator bench runs with trtol=1 and
abstol=1e-14.

3.15 Figures of the rebuilt comparator
--------------------------------------

The table below holds the comparator bench at each corner with the inputs at
vref (schematic, runs final_tt, final_ss_cold and final_ff_hot). The first cut
on the same bench released in 0.93 us at tt and 0.75 us at ff_hot. Delays are
the worst of the 8 ripple phases, and currents are held 10 mV past each
threshold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - hysteresis_mv
     - 5.1
     - 4.2
     - 5.1
   * - release_delay_us, 8 mV/us
     - 0.342
     - 0.355
     - 0.334
   * - release_delay_slow_us, 4 mV/us
     - 0.419
     - 0.444
     - 0.394
   * - edges_per_crossing
     - 1
     - 1
     - 1
   * - current_low_na
     - 62.6
     - 60.2
     - 87.5
   * - current_high_na
     - 116.3
     - 110.7
     - 121.9
   * - current_idle_na
     - 73.5
     - 78.4
     - 97.6
   * - current_sleep_na
     - 0.16
     - -0.05
     - 5.2

At tt the comparator draws 89.5 nA over a bit with wake high half the time,
16 nA more than the first cut on the same bench (54.9 and 92.1 nA). It draws
more in the RF-off state, though, because the output stage conducts until the
input is well past the release: current_idle_na, 4 mV under the release, is
18.6 nA over the first cut's wake-low current at tt. In sleep at ff_hot it
leaks 5.2 nA against 1.9 nA for the first cut (run first_ff_hot).

With the common mode moved from vref by cm_shift the figures hold from 0.15 to
0.50 V at tt (runs final_tt_cm015, final_tt_cm050), at 0.15 and 0.62 V at
ss_cold, whose vref is already 0.52 V (final_ss_cold_cm015,
final_ss_cold_cm062), and at 0.50 V at ff_hot, whose vref is 0.15 V
(final_ff_hot_cm050). Hysteresis moved by at most 0.1 mV and the release
delay by at most 0.01 us.

Over the 30 mismatch samples of the offset bench at tt (run offset30_N2) the
hysteresis runs from 4.35 to 7.63 mV and the trimmed offset from -0.68 to
0.62 mV. The small loads raise the comparator's share of the offset: the
untrimmed offset spreads from -16.8 to 18.9 mV, trim codes 4 to 28, against
-14.8 to 15.7 mV and codes 6 to 26 on the first cut.

4 Benches
=========

4.1 Supply ripple costs ten points an edge
------------------------------------------

Every corner of the ripple pulse is a breakpoint, after which ngspice cuts the
step to a tenth of the interval and regrows it. A 16 MHz ripple costs about
1,500 points a microsecond at any amplitude. A source with no ripple keeps one
period for the whole run, and the code staircase runs without ripple.

4.2 Operating point left the bias loop unsettled
------------------------------------------------

With the comparator latch, the DAC and the load flip-flop together, Newton
failed on the whole receiver, and gmin and source stepping failed after it.
ngspice's transient fallback then stopped with vref 44 mV short of its level,
so the staircase started from a moving point and found code 31 at tt. Any one
of the three blocks removed let Newton converge. The sign-off set-up now skips
the stepping and runs the transient operating point for 1 ms, which settles
vref to within 0.1 mV of the converged value.

4.3 DC sweeps without gmin stepping
-----------------------------------

The DC sweeps of the offset, filter and comparator benches need gmin stepping
at their first point. Once the set-up skipped it, the offset bench failed at
29 of 30 mismatch samples, the filter bench at ss_cold and the comparator bench
at tt and ss_cold. These benches turn gmin and source stepping back on for
themselves.

6 Drawn core
============

6.1 Filter cutoff 20% low after extraction
------------------------------------------

The first drawing gave every net one metal3 track in each row's channel,
running to the spines at the far edge. Adjacent tracks of the two halves
of a differential net coupled by up to 360 fF (act to rep) and 270 fF (xp to
xn), which loads the differential signal twice over. The extracted filter
cutoff at tt fell to about 50 kHz. The halves of each pair now sit two
slots apart with the same neighbours, rows end at the spines, and the rows
that touch act and rep follow one another. xp then carries about 190 fF of
wiring, and the extracted cutoff is about 14% under the schematic's.

6.2 Supply gain lost with unequal wiring
----------------------------------------

With act and rep routed as any other net, the supply bench read -26.7 dB
at tt on the extraction. Giving both halves of every pair equal track
lengths in each channel and neighbouring spines of equal length brought
it to -34.2 dB on the first-cut circuit, and to -39.1 dB with the PMOS
upper shifter, against -40.8 dB on the schematic.

6.3 Extraction twice as slow to simulate
----------------------------------------

Magic extracts one transistor for each finger, so the core grew from 88
devices to 215, and a 4 us carrier transient took 520 s against 243 s on
the schematic. The parallel fingers are merged back into one device each
(layout/merge_fingers.py) before the benches see the netlist, which brings
the same run to 245 s. Row-end dummies are bare gates, so they add no
device.

6.4 Narrow fingers from the kit's generator
-------------------------------------------

With its own metal2 and a poly bar joining the gates, the generator's
fingers of 0.15 and 0.25 um put metal1 and metal2 closer than the spacing
rules. Gates are now contacted finger by finger with half-length contacts
and joined on metal2, and drains and sources leave on metal1 above the
device.

7 Supply rejection
==================

7.1 Supply gain lost to act's wiring to vdd
-------------------------------------------

The extracted core rejected supply ripple 8 to 9 dB worse than its
schematic, and at ff_hot it missed the specification's -36 dB (table in
7.4). With the extracted capacitors between act or rep and the supplies left
out of the netlist, ff_hot read -40.6 dB (run v_fr_sup). Leaving out every
capacitor on xp and xn, or on outp and outn, moved it by less than 1 dB
(runs v_x and v_out). act carried 18.7 fF to vdd against 13.0 fF on rep,
because each wiring channel gave its lower track slot to whichever half of a
pair a row reached first, and the two halves then had different neighbours
from channel to channel. The half whose name sorts first now always takes
the lower slot, and act and rep carry 16.0 and 15.7 fF to vdd. With this
change alone the extracted core read -44.9, -46.6 and -42.6 dB at tt,
ss_cold and ff_hot (runs A_tt, A_ss and A_ff).

7.2 outp beside the pbias spine
-------------------------------

The spines were placed in name order, with each pair two pitches apart, so
outp ran two pitches from the pbias spine and took 12.3 fF from it against
0.3 fF on outn. Left out of the netlist, that one capacitor gained 1.7 dB at
ff_hot (run A_nopb_ff). The pair spines now come first, nearest the rows,
with three pitches between pairs, rfin and vss on the two flanks and the
single nets after them. Both halves' tracks reach the further of their two
spines. The first try nested the pairs around one middle, one pitch apart,
which coupled xp to outp by 52 fF and was dropped. With the pairs nearer the
rows, xp and xn carry about 150 fF of wiring instead of 190 fF.

7.3 Supply bench operating point on the schematic at ss_cold
------------------------------------------------------------

After the staircase's reset, the transient operating point stopped with
'timestep too small' at iref on the schematic at ss_cold, so the AC run
never ran (run base_ss_sch). The supply bench then turned gmin and source
stepping on before its AC run. On the extracted core at ss_cold the figure
moved by 0.03 dB (runs A_ss and op_ss). Section 7.5 takes that back.

7.4 Figures
-----------

The table below holds supply.gain_db before and after the changes of 7.1 and
7.2. The schematic column does not depend on the drawing. Runs are named in
brackets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, before
     - Extracted, after
     - Schematic
   * - tt
     - -36.4 dB (base_tt)
     - -45.0 dB (F_tt)
     - -44.5 dB (final_sch_tt)
   * - ss_cold
     - -36.6 dB (base_ss)
     - -42.8 dB (F_ss_cold)
     - -43.0 dB (final_sch_ss_cold)
   * - ff_hot
     - -35.5 dB (base_ff_hot)
     - -44.9 dB (F_ff_hot)
     - -44.3 dB (final_sch_ff_hot)

The extracted and schematic figures now lie within 1 dB of each other, so
what remains is in the circuit. On the schematic at tt the difference
between act and rep at 100 kHz is -41.4 dB (run base_tt_sch), 3 dB above
the output's figure, so the front end leads. There the OTA input loads rep,
and the dummy stands in for it on act. The stretch limit of -46 dB is not
reached at any corner after both changes.

7.5 Supply gain judged at code 0
--------------------------------

The AC run takes its operating point from the transient at time zero, where
every code source of the receiver bench still stood at 0 V, so each figure
of 7.4 and of the sign-off until then was the gain at code 0. There the
DAC's own supply term cancels most of the front end's. The ripple source's
first value also put the rail 30 mV under the corner's supply. The bench
now holds the code lines and en at their levels from time zero, with the
rail at its DC value, and the lines follow the rail in AC as lines driven
from it would. On the design as it stood it read -35.58 and -35.29 dB at tt
and ff_hot, at the searched code 20 (signoff sim supply, extracted core).

Two terms add at the filter output. The DAC sinks (code - 16) units more
from outp than from outn, and its tail mirror's diode, 80 um fingers with
the tail and 32 unit gates on its node, answered pbias at 100 kHz with 11
mV/V and a lag of 1.0 rad at tt (scratch probe run of the old DAC). The filter's tails
follow pbias at once, so the output term of that current moved with the
rail in proportion to the code's distance from 16. A DAC that copies its
reference PMOS with ideal controlled sources gave -36.8 dB at code 0 and
-37.4 dB at code 31 at tt on the same core (runs id0 and id31), so the term
is the mirror's lag alone. The second term is the front end's. At code 16,
where the DAC's term is small, the drawn core gave -37.1 dB at tt (run
base).

Three attempts were made on the DAC. Tail diode and tail 10 um long
flattened the code's effect at tt but not at ff_hot, -41.8 dB at code 0
against -33.4 dB at code 31 (run nd6), because the diode's gate sat at 28 mV
there, under one U_T of drain, and a diode in its linear region gives the
tail less of the reference's change. Three variants that sourced the
current from PMOS devices on pbias were dropped in scratch runs, for want
of headroom or for coupling into vref. The DAC now has a tail diode and
tail of two 0.15 by 16 um fingers at 9 nA, small enough for a fast gate and
narrow enough for 91 mV of drain at ff_hot. The unit gates sit on a 1 nA
level diode of their own, one 0.15 by 80 um finger, which keeps the shared
source at 124, 149 and 114 mV at tt, ff_hot and ss_cold (scratch probe
runs of the new DAC).
The reference PMOS gives 9 nA and the level PMOS 1 nA, so the DAC draws
what it drew before. At ff_hot the gain now runs from -36.1 dB at code 0 to
-36.7 dB at code 31 on the old drawing (run a2).

In the drawn core rep ran three pitches from the active stack node in both
load channels, and act five, and that node follows the rail. rep carried
4.38 fF to it against 0.31 fF on act, the rep spine ran three pitches from
outn where act's neighbour was rfin, and act carried 1.99 fF to the replica
shifter against 0.55 fF the other way. The empty slots outside the act and
rep tracks first held vss shields, and the vss spine follows the rep spine.
At code 16 with the old DAC this took the gain from -37.1 to -39.3 dB at tt
(run olds). Those shields added about 45 fF to vss on each of act and rep,
which slowed the leg's small-signal pole from 1.21 to 1.36 us at tt, and
the model's 40 mV record at tt then read 2 bit errors in the CI run of
commit b1b8d0e. With two empty slots between each shield and its track the
outputs carry about 12 fF more than without shields, the pole is 1.25 us
and that record reads no error (scratch leg pole runs, record bench at tt
by signoff sim, model).

The dummy OTA input on act had been sized to 1.5 um on the code-0 figure.
On the schematic with the new DAC at code 16 at tt, the gain is -41.9 dB at
1.5 um, -50.9 dB at 2 um and -42.0 dB at 2.5 um (runs a2sch, sd2 and sd2.5),
so the dummy is now 2 um wide.

With gmin and source stepping the AC run's operating point failed at code
16 and 23 at ss_cold and at code 17 at ss_cold_bcs in one sweep of codes 16
to 24, while the transient operating point of the sign-off's set-up, 100 ns
first step and 1 ms, ran at every code of that sweep and agreed within 0.01
dB where both ran (runs x with each setting). The bench takes the
sign-off's own operating point again. That one too stops at some codes with
a time step too small, and which codes moves with small changes anywhere in
the receiver (crossing-op in signoff/pending).

With the shields three pitches off, the filter bench's operating point at
tt failed in the CI run of commit 77aa4a3, gmin and source stepping and
then the transient, with a time step too small at pbias. With a plain
Newton start ahead of them it ran at tt, ss_cold and ff_hot alone (signoff
sim filter and scratch runs of the CI run's decks) and in the CI run of
commit 8c2dea7.

The figures after these changes are in README.md for the corners and in
doc/crossings.rst for the crossings. The stretch limit of -46 dB is reached
at some of them only.

8 Offset, trim range and release
================================

Figures in this section are from the schematic at tt unless a corner is
named. Each names its run folder under build/work.

8.1 Offset bench stopped at a DC sweep point
--------------------------------------------

In run offset_base, sample 10 gave no figure. The rising DC sweep stepped
across the fold where the comparator's output stage snaps over, and from the
last point's solution Newton, gmin stepping and source stepping all missed
the other branch. The transient fallback then stopped with 'timestep too
small' at iref. The bench now takes trip, release, gain and the midscale
output from one slow transient ramp, 0.2 mV/us at the filter output, which
carries the latch across on its own capacitance. The lag of the filter
cancels in the mean of the up and the down ramp. The operating points of the
code search run with the comparator switched off, so none of them sits on
the bistable output stage near the trim code.

8.2 Timestep too small at the snap on a slow ramp
-------------------------------------------------

The first ramp stopped with 'timestep too small' at iref in 7 of 30 samples
(runs offset_ramp30 and offset_ramp30b), always at an edge of wake. At
0.2 mV/us the output node o crawls up, and the hysteresis switch MS and the
Schmitt trigger changed state at the same level of o, about 0.78 V at tt.
The Schmitt trigger's feedback device M14 went from 0.3 to 4 um, which lifts
its rising threshold to 0.92 V at tt, 0.81 V at ss_cold and 1.04 V at ff_hot
(runs schmitt_sw, schmitt_ss4 and schmitt_ff4, the trigger alone) and leaves
its falling threshold near 0.55 V. The bench also got the MCU input load on
wake and a step of at most 0.2 us, which left one failure in 30, and
reltol 1e-5, which left none in two runs of 30 (offD2, offset_final1).

8.3 Untrimmed offset set by the filter
--------------------------------------

The untrimmed offset over the 30 samples was 10.1 mV rms (run
offset_ramp30c), twice the aim of about 5 mV. Runs with mismatch on one group
of devices at a time (runs groups_1 to groups_13, 15 samples each, DC sweeps in a scratch copy
of the bench, first-cut comparator) split it as listed below, in mV rms at the filter output. With
no mismatch the offset is -0.10 mV.

.. list-table::
   :header-rows: 1

   * - Devices
     - Offset, mV rms
   * - filter, all devices
     - 6.6
   * - filter gm cells of Xdamp, Xout1 and Xout2
     - 6.1
   * - filter gm_wide tails and loads
     - 4.1
   * - filter gm_wide input pairs
     - 1.6
   * - filter CMFB
     - 0
   * - comparator diode loads M3, M4
     - 3.1
   * - comparator cross pair M5, M6
     - 2.5
   * - comparator input pair M1, M2
     - 1.2
   * - comparator PMOS mirror MPD, MPM
     - 0.8
   * - comparator copies MNA, MNB and feedback source
     - 0.7
   * - hysteresis sources and switch
     - 0.1
   * - DAC
     - 0.2

The comparator came to about 4.3 mV rms and the filter to 6.6 mV, so the
filter alone is over the aim. The comparator's loads grew from 0.6 to 1.7 um2
and its input pair from 8 to 16 um2, which by the square root of the area
should bring its share to about 2.7 mV. That share was not run on its own. Larger loads slow the first stage, so the tail went from
50 to 70 nA and the hysteresis current with it. Loads of 2.4 um2 at a 50 nA
tail released in 0.46 us on 8 mV/us at tt (run compv_v1).

8.4 Trim range one code short
-----------------------------

With the resized comparator the untrimmed offset is 8.6 mV rms over the 30
samples and runs from -14.8 to +18.6 mV (run offset_final1). Sample 11 trims
at code 3 and sample 17 at code 26, so one sample is one code outside the
range of 4 to 27. The trimmed offset and the hysteresis hold in every sample.

.. list-table::
   :header-rows: 1

   * - Figure over 30 samples
     - Range
   * - untrimmed_mv
     - -14.8 to 18.6
   * - trim_code
     - 3 to 26
   * - trimmed_mv
     - -0.68 to 0.74
   * - hysteresis_mv
     - 5.06 to 6.48

The trim codes of the 30 samples are listed below in sample order.

.. list-table::
   :header-rows: 1

   * - Samples
     - Codes
   * - 1 to 10
     - 14, 6, 6, 25, 15, 19, 17, 12, 17, 17
   * - 11 to 20
     - 3, 6, 17, 16, 13, 23, 26, 16, 18, 24
   * - 21 to 30
     - 9, 12, 14, 14, 21, 18, 22, 11, 9, 18

8.5 Figures of the resized comparator
-------------------------------------

The table below holds the comparator bench at each corner with the resized
comparator (runs comp_b_tt, comp_b_ss_cold and comp_b_ff_hot). Delays are
the worst of the 8 ripple phases.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - hysteresis_mv
     - 5.4
     - 4.8
     - 5.8
   * - release_delay_us, 8 mV/us
     - 0.345
     - 0.387
     - 0.308
   * - release_delay_slow_us, 4 mV/us
     - 0.421
     - 0.476
     - 0.363
   * - edges_per_crossing
     - 1
     - 1
     - 1
   * - current_low_na
     - 97.6
     - 91.4
     - 141.8
   * - current_high_na
     - 157.6
     - 131.8
     - 203.8
   * - current_idle_na
     - 123.5
     - 109.0
     - 163.4
   * - current_sleep_na
     - 0.21
     - 0.12
     - 5.46

8.6 Release at slow slopes not shortened
----------------------------------------

On 4 mV/us the release takes longer than on 8 mV/us at every corner, and at
ss_cold it grew from 0.444 to 0.476 us with the larger loads. Three changes
were tried on a scratch copy of the comparator bench with three ripple
phases. A PMOS mirror of 2 um in place of 0.5 um slowed the release on
4 mV/us from 0.417 to 0.440 us (runs compv_base, compv_v8), because it adds
capacitance on pd. Longer devices MS and MFB, meant to snap the output stage
at a lower level of o, slowed it from 0.415 to 0.596 us (runs compv_v4,
compv_v9). A 70 nA tail took the larger loads from 0.565 to 0.415 us (runs
compv_v1, compv_v4), which recovers the load cost but does not go below the
first cut. The output stage regenerates only once o is about 0.45 V from
vdd, where the sources of MS and MFB leave saturation, so at slow slopes o
spends long in its linear range before it snaps.

The larger tail and the output-stage copies it feeds raise the receiver's
power.total_uw at tt to 0.676 uW against the limit of 0.7 uW (run power_b,
extracted core, DAC at midscale).

9 Time steps of the carrier and ripple benches
==============================================

9.1 Ripple edges set by femtocoulomb nodes
------------------------------------------

A decode run at tt took 34 CPU minutes and 0.75 million time points, and the
ripple alone cost about 3,900 points a microsecond, against about 1,500 on
the first cut (run build/prof/d). The cause is ngspice's truncation-error
control at its default charge tolerance of 0.01 pC. Nodes of the extracted
core and the repaired blocks that hold a few femtocoulombs keep the step short
for several nanoseconds after every ripple edge.

The charge tolerance of the receiver benches is now 0.3 pC
(benches/receiver.inc). A 6 us ripple run at tt then takes about 1,200 points
a microsecond, and its filter output moves by 0.02 mV in 21.8 mV (runs in
build/prof/rip). Power at tt moved from 0.622 to 0.626 uW and quiet stayed at
0 transitions. The decode run at tt compares as follows (runs d and e2, both
with breakpoints every fifth of a carrier period).

.. list-table::
   :header-rows: 1

   * - Figure
     - chgtol 0.01 pC
     - chgtol 0.3 pC
   * - filter output at the end of 0110 above its RF-off level, mV
     - 27.3
     - 28.3
   * - rise_us
     - 2.985
     - 3.009
   * - fall_us
     - 9.129
     - 9.176
   * - release_mv
     - 2.20
     - 1.71
   * - CPU seconds
     - 2017
     - 1122

9.2 Carrier grid reads the detector step low
--------------------------------------------

A decode run at tt with a breakpoint every tenth of a carrier period, about 50
points a period, put the filter output 38.2 mV above its RF-off level at the
end of 0110, against 27.3 mV with the bench's breakpoint every fifth of a
period, and its wake fell 9.44 us after the carrier against 9.13 us (runs r10
and d). The bench grid therefore reads the signal about a third low and the
fall about 0.3 us early.

The cause was found in 20 us carrier runs at tt with the ripple off (runs in
build/prof/lc). While the carrier is on, the mean of the active gate rises and
the leg step decays, the more so the coarser the grid. The gate is coupled
through Cin and returned through Rb, so a small numerical error in the charge
of the gate node integrates over the Rb C time constant of about 1.3 us. The
table gives the state after 19.5 us of carrier.

.. list-table::
   :header-rows: 1

   * - Grid
     - Points a microsecond
     - Gate mean rise, mV
     - Gate amplitude, mV
     - Leg step, mV
   * - breakpoint every fifth of a period, the bench
     - 21,000
     - 16.0
     - 26.4
     - 13.6
   * - step control paced at 2.5 times the carrier
     - 18,000
     - 31.8
     - 25.9
     - 9.7
   * - breakpoint every tenth of a period
     - 36,700
     - 6.5
     - 34.0
     - 18.9
   * - fixed 36.4 ps step, 30 points a period
     - 27,500
     - 5.9
     - 35.2
     - 19.9

A grid that holds the step within 2% of a fine run would cost 40 to 80 CPU
minutes a decode run, over the 25 minutes a run may take. The decode,
quiet and start-up benches keep the fifth-of-a-period breakpoints, and the
difference is listed in signoff/pending as a bench limit (carrier-grid).

10 Filter centre and release timing
===================================

10.1 Extracted cutoff 12% under the schematic
---------------------------------------------

With 1 pF integrating capacitors the extracted core's cutoff was 67.6 kHz
at tt, 66.4 kHz at ss_cold and 67.8 kHz at ff_hot (core_filter, runs
cf_base_tt, cf_base_ss_cold and cf_base_ff_hot), against 77 kHz on the
schematic. The drawn wiring and the transconductor gates add about 0.3 pF
to each integrating node, which was found from the cutoff's change between
the capacitors' bcs and wcs corners. The four capacitors are now 0.75 pF
(22.4 um square).

The extracted figures with the new capacitors are listed below (core_filter,
runs cf_c_CORNER). The last three columns are the crossings of
benches/crossings.toml, run through a scratch copy of the core's
configuration.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_wcs
     - ff_hot_low
     - ss_cold_bcs
   * - cutoff_khz
     - 83.3
     - 82.2
     - 83.2
     - 72.1
     - 79.3
     - 94.9
   * - q
     - 0.733
     - 0.738
     - 0.730
     - 0.732
     - 0.729
     - 0.736

The ss_cold_bcs crossing is over the 91 kHz limit, and this is still open.
The capacitors alone cannot hold both ends. The transconductors give 14% more
cutoff at 0 C and 1.08 V than at 70 C and 1.32 V, and the capacitor corners
add their own 20%, so a floor of 72 kHz at ff_hot_wcs puts ss_cold_bcs near
95 kHz. The row's own corners pair slow and cold with wcs and fast and hot
with bcs, where the spreads cancel.

10.2 Release slowed by the detector gate
----------------------------------------

With the new capacitors and the 30 nA legs, wake fell 8.80 us after the
carrier at ss_cold (scratch copy of decode with act, rep, the gate nodes,
the filter and wake written out, run probe_ss_cold, extracted core). The
output stepped by 27.3 mV for 13.6 mV at act, and the filter followed act
within 0.4 mV of an ideal biquad at 82.2 kHz and Q 0.74 driven by the
recorded act. The delay splits as follows.

.. list-table::
   :header-rows: 1

   * - Part
     - Delay
     - How it was found
   * - filter
     - 4.7 us
     - ideal biquad step to 3.5 mV of 27.3 mV
   * - detector leg and gate
     - 3.1 us
     - recorded output at 3.5 mV, 7.8 us, less the filter's share
   * - comparator
     - 1.0 us
     - fall of wake at 8.8 us, output then 2.0 mV above its RF-off level and falling at 1.2 mV/us

The leg's own small-signal recovery at act is 1.56 us at ss_cold (AC
current into act, scratch bench, run leg_base_ss_cold). The slow tail comes
from the active detector gate instead. At the end of the carrier its mean sits
8.2 mV above the replica gate and recovers through Rb with 2.5 us, and the
act tail follows it. The same kick is 1.5 mV with a 50 MHz carrier and
2.9 mV at 915 MHz without the board match under gear integration (scratch
bench, runs kick_c_ss_cold and kick915_c_ss_cold), so its source is not
located yet. Its recovery is set by the gate network, not by the leg.

10.3 Leg current
----------------

The legs now run at 40 nA instead of 30 nA, with the load, the lower shifter
and the upper shifter scaled to match, and the leg's recovery at act falls
as listed below (runs leg_base_CORNER and leg_c43_CORNER).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - leg resistance at act, 30 nA
     - 4.73 Mohm
     - 4.43 Mohm
     - 5.06 Mohm
   * - recovery, 30 nA
     - 1.53 us
     - 1.56 us
     - 1.66 us
   * - leg resistance at act, 40 nA
     - 3.33 Mohm
     - 3.12 Mohm
     - 3.61 Mohm
   * - recovery, 40 nA
     - 1.20 us
     - 1.13 us
     - 1.38 us
   * - replica drain, 40 nA
     - 1.50 U_T
     - 1.51 U_T
     - 1.48 U_T

Other sizes failed on the way. At 50 nA the recovery reached 1.02 us at tt
and the power bench read 0.673 uW (run power_k53_tt), but the stability
bench's operating point stopped with 'timestep too small' at the bias
block's sleep node at tt (run stab_a_tt). At 45 nA the load had 3 um
fingers against the 2 um pbias unit, and the replica drain rose to 1.70 to
1.80 U_T with a recovery of 1.33 to 1.75 us, while one variant lost its
operating point in the AC bench at tt. The kept sizes give every finger the
width of its counterpart in the vref branch. The upper shifter has 10
fingers where 10.7 would match, which lowers the drain by about 2 mV.

10.4 Release after the change
-----------------------------

The decode bench at 40 mV with the 0.75 pF capacitors and the 40 nA legs
gave the figures below (extracted core, runs decode_c_tt, decode_c_ss_cold,
decode_c_ff_hot and decode_c_tt_25). The first cut's fall at ss_cold was
9.91 us, and the recentred filter alone brought it to 8.80 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - tt, 25 mV
   * - bit_errors
     - 0
     - 0
     - 0
     - 0
   * - fall_us
     - 7.49
     - 8.21
     - 6.34
     - 7.28
   * - release_mv
     - 1.95
     - 2.57
     - 3.15
     - 2.09
   * - rise_us
     - 2.78
     - 2.57
     - 3.21
     - 4.12

The decode bench was not run at the ff_hot_wcs crossing, where the cutoff
is lowest.

10.5 Rows lost by the smaller capacitors
----------------------------------------

The filter bench of this revision simulates the schematic filter alone,
without the drawn wiring, and now reads 99.0 kHz at tt, 94.9 kHz at ss_cold and 101.6 kHz at
ff_hot (runs filter_c_CORNER), over the 91 kHz limit of the cutoff row.
The drawn core reads 83.3, 82.2 and 83.2 kHz. The bench must take the
extracted core for the row to hold, and this is still open.

On the core as drawn before the supply repair, the supply gain at 100 kHz
went from -36.6 dB to -34.9 dB at ss_cold and
from -36.4 dB to -34.5 dB at tt with the capacitors alone (runs
supply_base_CORNER and supply_caps_CORNER), because the filter passes more
of the remaining differential ripple at 100 kHz. The 40 nA legs give back
about 0.5 dB, to -35.4 dB at ss_cold, -35.0 dB at tt and -34.0 dB at ff_hot
(runs supply_c_CORNER), which still misses the -36 dB row at every corner.
This is still open.

11 Operating point of the whole receiver
========================================

11.1 First point of the transient operating point in NaN
--------------------------------------------------------

With the bias-loop OTA at 10 nA, the decode, quiet, supply and filter runs at
tt lost their operating point in the first whole run of the revision. The
transient that settles the operating point returned NaN on every node at its
first point, and ngspice named the bias's reference node iref. Its failure
depended on small changes anywhere in the receiver. A 1 ms transient with the
other settings unchanged ran through under a smaller relative tolerance, under
Gear integration, with a first step of 10 ns in place of 1 us and with a shunt
of 1 Tohm from every node to ground. It did not under a larger gmin or with
more iterations a point (scratch runs of the supply bench's staircase at tt).
The shunt was kept, as an option of the sign-off set-up, because it leaves the
integration of the carrier as it is, costs no time and draws about a
picoampere a node.

11.2 Comparator snap during the filter's ramp
---------------------------------------------

The filter bench reads the compression on a 2 ms ramp of the input. At tt the
ramp stopped with a time step too small at iref at the instant the comparator
tripped. The comparator now sleeps through the ramp. The same snap stops runs
where the comparator is part of the figure (the offset bench's ramp and,
before the revision, one decode run at the fall of wake). The step-time runs
of section 5 of doc/design_review.rst test the decode benches for it.

12 Threshold search
===================

12.1 Search one code low with model noise
-----------------------------------------

In the logic bench's typical case, with the model's 0.9 mV rms of noise on
and the offset at -0.5 mV, the search found code 19 where the lowest quiet
code plus two is 20. The release sat 2.24 mV above the RF-off level against
3 to 4.5 mV (run build/work/logic_gated, model, seed 1).

The largest code that is not quiet sits 0.75 mV above the release there. It
releases wake on a noise dip during blanking, helped by the approach step's
own dip of about 0.3 mV. Without noise the search stays right until that code
is within 0.35 mV of the release and lands low at 0.25 mV. After the release,
the 5.5 mV hysteresis holds wake low through listening, so the repeats reject
such a code only when one of them misses the dip.

Three versions of the search were run on seeds 1 to 8, at the offset of the
typical case and at 0 mV, where the largest code that is not quiet sits
1.25 mV above the release. The right code is 20 in both. The table below
gives the codes found. The two changed versions were scratch copies of
rtl/threshold_search.sv run with the bench outside signoff, and neither is
in the design.

.. list-table::
   :header-rows: 1

   * - Search
     - Offset -0.5 mV
     - Offset 0 mV
   * - 8 repeats, two codes of margin
     - 19 six times, 20 twice
     - 20 every time
   * - 8 repeats, three codes of margin
     - 20 six times, 21 twice
     - 21 every time
   * - 16 repeats, two codes of margin
     - 19 once, 20 seven times
     - 20 every time
   * - 32 repeats, two codes of margin
     - 20 every time
     - 20 every time

By the model's levels, code 19 puts the release 2.25 mV above the RF-off
level at -0.5 mV, and code 21 puts it 4.75 mV above at 0 mV, so a third code
of margin moves the spread instead of closing it. 32 repeats found the right
code in all 16 runs. They need a counter of 5 bits, two flip-flops more, and
stretch the longest search from 287 to 1,127 clocks (34 ms).

The search now judges each trial on 32 repeats of 8 clocks, with a preset of
two clocks. The logic bench's typical case at seed 1 then finds code 20 with
the release 3.72 mV above the RF-off level (run build/work/logic_lp4,
model). The same seeds and offsets as above were run with the bench's
Verilator build outside signoff, in build/work/seed_scan2. The codes found
are listed below.

.. list-table::
   :header-rows: 1

   * - Offset
     - Code 20
     - Code 19
   * - -0.5 mV
     - seeds 1 to 7
     - seed 8
   * - 0 mV
     - seeds 1 to 8
     -

At seed 8 and -0.5 mV the release sat 2.26 mV above the RF-off level. The
scratch copy with 32 repeats had no such run, so the two-clock preset or the
longer window moves which noise dips the search meets, and one run in 16 is
still one code low. This is still open.

12.2 Logic power over its share
-------------------------------

The first cut clocked all 26 flip-flops at 32.768 kHz, and the internal power
of their clock pins was about as large as the leakage of the whole block. The
state of the search and the wake synchroniser now run from a clock gated by a
latch, and only the en and cal synchronisers are clocked while the block waits
or sleeps. A scratch mapping of both versions with Yosys onto the typical
Liberty, read by OpenSTA with clk running, every other input still and the
gate closed, gave 75.6 nW before and 44.7 nW after, without a clock tree or
placement. Of the 44.7 nW, 22.0 nW is the leakage of about 200 gates and 13.0
nW that of the flip-flops, so the block still draws more than the 25 nW that
the power row leaves it. This is still open.

12.3 Reset held from power-up never reached the registers
---------------------------------------------------------

With every flip-flop on the gated clock, each case of the logic bench read
code 0 during reset where 16 was due. Verilator sees no falling edge on a
reset that is low from time zero, so the registers take it only on a clock
edge, and the gate stayed closed because the zero state looked like a block
waiting with nothing to do. The gate now also opens while rst_n is low,
which costs one gate input and no power once reset is released.

12.4 A cloned inverter for every flip-flop
------------------------------------------

The first routed run with the whole block gated held 61 sg13g2_inv_1 where
synthesis gave 38. Yosys built the gated clock as a NAND and an inverter,
and the flow's clock inverter repair gave each flip-flop its own copy of
the inverter. The latch and the gate now map to the library's
sg13g2_lgcp_1 through the platform's clock gate module, and the copies are
gone.

12.5 OpenSTA crashed on a closed gate
-------------------------------------

The power script first held the latch output at 0 with set_case_analysis,
and OpenROAD stopped with a segmentation fault inside its activity
propagation, so the bench failed. The script now sets the activity and duty
of the clock gate's enable pin to 0 instead.

12.6 Routed logic still over its power share
--------------------------------------------

The routed block draws 35.92 nW at the typical Liberty in the waiting state,
against about 25 nW of room (run build/work/flow_lp4). The clock stands
still, and all of it is leakage apart from 0.53 nW in the clock gate. The
26 flip-flops leak 12.65 nW, and the 181 gates of synthesis with the clock
trees leak 22.74 nW, about twice what the 100 cells of the share would. The
attempts so far are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Routed logic, nW
   * - ungated first cut (section 13.1)
     - 92.22
   * - every flip-flop gated by a latch and an AND, read with the gate running
     - 104.95
   * - sg13g2_lgcp_1 as the gate, no port buffers, read with the gate closed
     - 38.92
   * - final code taken from the last trial's bits, settle count held by its step
     - 35.92

An approach code four below the trial instead of three, made by a 3-bit
decrement, saved about 20 gates in a scratch mapping, but the Q 0.79 case of
the logic bench then found code 19 where 20 is right, so it was dropped.
The next step is a cheaper successive approximation, since the trial code
update and its approach code take about 40 of the gates in a scratch
mapping. This is still open.

12.7 fail rose before done and a cal on fail was lost
-----------------------------------------------------

fail followed its flip-flop at once, while done waited for the settle count
to reach 8. In those clocks cal was not accepted, so a cal raised on fail
passed the edge detector unseen and no second search ran. fail is now gated
by the settle count like done, so both rise at the same clock. The case
range_again raises cal one clock after fail rises and finds a second search
of the same length (run build/work/rev_logic, model). The routed logic then
draws 34.71 nW at the typical Liberty in the waiting state (run
build/work/rev_flow).

12.8 Clock count of the preset fail
-----------------------------------

doc/threshold_search.rst gave 6 clocks from the start of a preset to done on
the preset fail, where the logic takes 8. The BLANK check sets the settle
count to 4, and it takes four more clocks to reach 8. The table now gives 8,
and the logic bench checks the clock of done against the table in every
case.

13 Threshold search flow
========================

13.1 Routed logic over its power share
--------------------------------------

The power row allows the logic about 25 nW beside the analog blocks. The
routed threshold_search draws 92.22 nW at the typical Liberty with clk
running and every other input still, and the power bench's run power_2 at tt
printed a total of 0.7859 uW against 0.7 uW. The 26 flip-flops draw 53.15 nW,
mostly the internal power of their clock pins on every clock, and the gates
outside the registers and the clock tree leak 28.71 nW. Three flow runs
with the same RTL and different flow settings gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Flow run
     - Logic, nW
   * - tree builder's own buffers (sg13g2_buf_4), 100 um between buffers
     - 97.18
   * - sg13g2_buf_1 and sg13g2_buf_2 only, 200 um between buffers
     - 92.22
   * - as the second, at 70 % utilisation
     - 92.34

The second run's settings were kept. What remains is set by the register
count and the decoding logic, and is still open.

13.2 Density rules on a lone block
----------------------------------

The flow's KLayout check with the kit's minimal deck reports 15 items on the
routed block, each a global density or an 800 um window coverage of one
layer. The flow's metal fill (USE_FILL) removed the two top metal items and
left 13. Density is the chip's after its fill, so the flow bench counts
these items apart from the violations and prints them.

14 Power
========

14.1 Power over its limit with the faster legs
----------------------------------------------

With the legs at 40 nA and the comparator's tail at 70 nA, the power bench read
0.703 uW at tt on the extracted core, over the 0.7 uW of the power row. The
bias-loop OTA's tail was halved from 20 to 10 nA, which brought the power to
0.694 uW. The bias loop's phase margin stayed at about 83 degrees at every
corner, and start-up at ss_cold reached quiet after 111.6 us.

14.2 No room for the logic
--------------------------

That left about 6 nW of the power row for threshold_search, whose flip-flops
alone leak about 0.5 nW each at the typical Liberty corner. A breakdown by
block at tt (ammeters in each block's supply, scratch run of the power bench)
gave 59 nW for the bias, 13 nW for the OTA, 396 nW for the core, 13 nW for the
DAC and 195 nW for the comparator, and 12 nW for the reference. The bias's vref
branch carried 30 nA where the reference for the OTA and the CMFB needs no
more than one mirror unit. It now carries 10 nA, so the bias draws 34 nW and
the analog part with the reference 0.668 uW (run vrefB_power).

The vref diode must keep three times the current density of the legs' lower
level shifter. A single 1u/40u device at 15 nA set the replica drain at
1.26 U_T instead of 1.51 U_T, because the device's threshold depends on its
length. Three 1u/20u devices in series, each as long as the level shifter's
fingers, give 1.53 U_T and a 21.5 mV step at 40 mV, as before (detector
bench at tt, runs vref_det_tt and vref_detB). The higher impedance of vref
costs about 3 dB of supply rejection, to -52.0, -55.2 and -55.4 dB at tt,
ss_cold and ff_hot (runs op_step10n, r_supply_ss_cold, r_supply_ff_hot).

14.3 Operating point at iref after the bias change
--------------------------------------------------

With the new vref branch the staircase of the supply bench lost its
transient operating point at tt, with NaN at iref at its first point, as in
section 11.1. A first step of 10 ns in place of 1 us, and a ramp of the
sources over the first 100 us, both ran through (runs op_step10n and
op_ramp2). The ramp starved the bias (section 14.4). The 10 ns step held
the transient's step at 10 ns for the whole millisecond, so the power bench
took 319 s of CPU time instead of about 84 s (run sense_power). A shunt of
100 Gohm on every node with the 1 us step ran the supply bench at tt in 38 s
(run op3_C), but the extraction's nodes then drew about 10 nW, which the
power bench counts as drawn (run final_power). The sign-off therefore takes
a first step of 100 ns with the 1 Tohm shunt, which ran the supply bench at
tt in 54 s (run op3_B), and the benches' own stepping lines take the same
100 ns step. Under these settings the power bench at tt, the filter,
stability, supply and decode benches at ss_cold and the model and record
benches at every corner ran through (runs final_power2, s_filter_ss,
s_stability_ss, s_supply_ss, r4_decode_ss, m3_model_ss_cold,
m4_model_ff_hot and m4_record_CORNER).

14.4 Bias starved after a slow rise of the rail
-----------------------------------------------

The ramp was taken first, and the decode at ss_cold then failed with one
bit error, wake rising 7.98 us after the bit edge and falling 17.1 us after
the carrier (run r_decode_ss). The detector bench at ss_cold under the ramp
read the replica drain at 0.95 U_T with the old bias and 0.99 U_T with the
new one, and rep 10 mV under vref, so the loop had not settled. Without the
ramp both read 1.56 U_T with rep on vref (runs det_old_ss, det_new_ss,
det_i0_ss and det_i10_ss). The ramp raises en with the rail, so a rail that
rises slowly while en is high can leave the bias starved at slow and cold.
The cause is not located. The bias's start-up kick runs once an enable and
is the first suspect. The benches start without a ramp (section 14.3), and
the case stays open as power-up-en-high in signoff/pending. Until it is closed,
en must be low while the rail rises.

14.5 Sense branch of the start-up kick
--------------------------------------

With the logic routed at about 36 nW, the total stayed over the power row by
a few nanowatts. The sense branch that stops the bias's start-up kick drew
5 nA for as long as the receiver was enabled, although its latch holds the
result after the kick. An NMOS switch driven by the latch's inverted output
now opens the branch once the kick has run, and a second switch driven by
sleep closes it again in sleep, so the latch still resets. The analog part
then draws 0.662 uW at tt (run sense_power).

14.6 Kick lost after a short sleep
----------------------------------

Only the sense branch's 5 nA cleared the kick's latch in sleep, which takes
about 2 us on the sense node. After a drop of en shorter than that the latch
was still set at the next enable, no kick ran, and the single reference unit
restored pbias alone. With en low for 1.5 us the receiver was quiet 89.0 us
after en rose again at ss_cold, against 21.5 us after 5 us of sleep (run
sr_head_1u5). The switch driven by sleep now clears the sense node itself.
Quiet then follows 13.5, 17.2 and 21.3 us after drops of 1, 2 and 5 us, and
the start from sleep takes 110.6 us (runs sr_start_1u, sr_start_2u,
sr_start_5u and sr_start_0, all at ss_cold).

15 Benches and faults
=====================

15.1 Detector bench probed a net that the extraction drops
----------------------------------------------------------

The detector bench read the active leg's output as xcore.act, a name that the
extracted netlist does not have, so its measures failed on the drawn core. The
bench now probes the net on the core's pin act at its own top level.

15.2 CMFB fault judged on the old extraction
--------------------------------------------

The planted CMFB fault patches the cmfb schematic, which is part of the drawn
core. Its build rebuilt the netlists only, so the stability bench simulated
the unchanged extraction and the fault was not caught. The fault's build is
now `make cells layout`, which draws and extracts the patched core.

16 Chain model
==============

16.1 Ripple source at zero amplitude
------------------------------------

The model bench's block decks shared one supply with a ripple source whose
pulse kept its 62.5 ns period when its amplitude was zero. Every corner of
that pulse is a breakpoint, so the filter's 2 ms ramp crawled and was
stopped after about 12 CPU minutes and 1.9 GB. The period is now 1 s when
the ripple is off, as in the receiver benches.

16.2 AC source left on the supply
---------------------------------

The supply source was given an AC value for the .noise run, and the filter's
AC response then read 110 kHz and a Q of 0.59 in place of 81.5 kHz and 0.697.
Only the noise deck gives the supply an AC value now.

16.3 Integrated noise taken as a power
--------------------------------------

ngspice's onoise_total is an rms voltage. Its square root read 26 mV for the
0.70 mV at the filter output.

16.4 Staircase with noise picks a code one low
----------------------------------------------

With the model's noise on, the code staircase released wake at code 17 on a
noise dip, and the hysteresis held it low, so the records ran at code 19
with 1.75 mV of release margin. The staircase is noiseless now, as in the
transistor benches, and the records take their code from threshold_search
beside the model with noise on.

16.5 Stuck wake hid the false wakes
-----------------------------------

An interferer present from enable raised wake before the record began, and
wake stayed high through all of it, so no rise was counted. The interferer
now starts with the record, and a wake that enters the record high counts as
one false wake.

16.6 Feedback pair range
------------------------

With the feedback pair given twice the input pairs' range, the filter's
static transfer is exactly linear at a gain of 2, so the fit of the input
range to the measured compression returned the edge of its grid. The
feedback pair now has four times the input pairs' range.

16.7 Model step low by 12 to 17 percent
---------------------------------------

The first fit took the leg's time constant from three points of its rise
(1.38 us) and the filter from the AC run with the DAC and comparator on its
outputs (81.5 kHz, Q 0.697). The transistor step runs without them, and the
bare core's AC run reads 87.9 kHz and 0.725. The leg also rises with a short
delay, then faster than one pole. The model's 40 mV step read 12 to 17% under
the transistors. The leg poles are now taken from the area of their
approach (1.21 us rising, 1.73 us falling at tt), and the step is compared
with a model whose filter comes from the bare core's AC run, which put the
model within 3% over the 5 to 7 us after the step in a fit of the same run.

16.8 Carrier runs over their budget
-----------------------------------

At reltol 1e-4 the carrier took about 32,000 points a microsecond at 3.5 ms
each, so the model bench's 8.5 us of carrier cost 940 s and the whole bench
17 CPU minutes against 10, and the record bench 7 minutes against 4. The
carrier runs now use the receiver benches' tolerances, and the model bench's
carrier is 7 us.

16.9 40 mV record misses on late releases
-----------------------------------------

The 2,000-bit record at 40 mV with ripple, noise and a 5 mV interferer
50 kHz off read 48 bit errors at tt and 342 at ss_cold, every one a 0 bit
sampled high after a burst (runs record_tt7 and record_ss3, model). Without
noise and interferer the model's wake falls 8.5 us after a burst at tt,
against 7.2 us in the transistor decode, and the noise (0.70 mV rms) spreads
the fall by about a microsecond either way, past the 9.5 us sample.

The model follows the transistors' filter output to about 1 mV over the
3 us after the carrier of the model bench's step. Driven with the 20 us
burst of the decode bench at its code, it holds 39 mV to the end of the
burst, while the decode run's filter output (extracted core, the step-time
record at tt) peaks at 32.8 mV after 10 us and sags to 20.2 mV by the end
of the carrier, so its release comes early. The carrier-grid item reads the
leg step after 20 us of carrier at 13.6 mV on the benches' grid and 19.9 mV
on a fine one, so the sag is at least partly the grid's. Section 16.15
gives the fine-grid runs that settled it.

16.10 Vref width fault stops the filter run
-------------------------------------------

With the vref diode as wide as the level shifter, vref sits at 0.382 V in
place of about 0.439 V at tt, and the filter's output no longer reaches
40 mV on the block run's ramp, so the compression measure fails and the
record bench exits with an error before its records (run fault_tt1 on a
patched copy). The record row is then not measured, and signoff does not
count a row without a value as caught. The filter run now takes an output
that never reaches 40 mV as 100% compression, the limit of its measure.
With the fault, the replica drain sits at 0.068 to 0.12 U_T and the 40 mV
record reads 588, 160 and 968 bit errors at tt, ss_cold and ff_hot (runs
fv_tt, fv_ss_cold and fv_ff_hot on a patched copy, model).

16.11 Noise run at ss_cold from a stepped operating point
---------------------------------------------------------

With gmin and source stepping ahead of the ramped transient operating point,
the .noise run at ss_cold read 0.039 mV at the filter output in place of
0.60 mV, although the printed node voltages of both operating points agree
to under a millivolt. The ramped start alone stops with a time step too
small in the same deck at tt, and in the carrier deck at ss_cold it leaves
the replica drain at 0.99 U_T in place of 1.56 U_T (run record_ss2). The
noise run now starts from the ramped operating point and the other block
runs from the stepped one, each falling back to the other start where it
fails. The record run record_ss1 still carried the low noise figure.

16.12 Search window too short for 32 repeats
--------------------------------------------

Once threshold_search judged each trial on 32 repeats, its longest search
grew to 1,291 clocks (39.4 ms), and the record bench's run of the search
beside the model stopped at 10 ms with no finished search (run m_record_tt).
The run now lasts 45 ms, and the bench's single-trial figure takes 32
repeats (run m2_record_tt).

16.13 25 mV step extrapolated from too short a segment
------------------------------------------------------

After the bias's sense branch changed, the record bench's fit at ff_hot read
the 25 mV step as 19.3 mV against 18.1 mV at 40 mV and stopped, because the
three-point extrapolation of a 1.2 us segment is ill-conditioned where the
leg's approach is slow (run m3_record_ff_hot). The 25 mV segment is now as
long as the 40 mV one, 2.2 us, and the fit reads 9.9 and 20.2 mV there (run
m4_record_ff_hot, model from the extracted core).

16.14 Filter run of the chain fit at ss_cold
--------------------------------------------

With the sense switch in the bias, the chain fit's filter run at ss_cold lost
its operating point at iref from both of its starts, which stepped with a
1 us first step (runs m_model_ss_cold and m2_model_ss_cold). The block runs'
own stepping lines now take the 100 ns first step of the sign-off's setting
(section 14.3), and the run went through (run m3_model_ss_cold).

16.15 Leg recovery slowed by the carrier grid
---------------------------------------------

The chain fit took the leg's recovery time constant from the carrier run, on
the benches' grid of a breakpoint every fifth of a carrier period. That grid
puts a spurious charge on the active gate. A lone detector device driven
through the match and Cin, with Rb to a fixed bias and its drain held at
30 mV, shows it plainly (ss_cold models). On the bench grid the gate's mean
rises 8.4 mV during the carrier and the mean drain current rises by 48%. On
a fixed 10.9 ps step (100 points a period) the mean stays within 0.2 mV of
its bias and the current rises by 14.0%, against 13.5% from the
quasi-static average of the device's own DC sweep. Fixed steps of 20 and
50 points a period left 6.0 and 0.8 mV of rise, and the 30-point grid of
section 9.2 was therefore no converged reference either. A relative
tolerance of 1e-5 with free steps came close, but in the receiver at tt it
lost the bias's operating point, so the 100-point step is the reference.

In the receiver the spurious rise is 4.9 mV at tt and 6.2 mV at ss_cold
after 2.2 us of carrier, and it decays through Rb C after the carrier, so
it holds the leg's recovery back. One 2.2 us segment at 40 mV through the
extracted core with ripple off compares as follows (runs coarse_tt,
fine_tt, coarse_ss_cold and fine_ss_cold). The time constants are the
chain fit's, by the area of the approach.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, bench grid
     - tt, 100 points a period
     - ss_cold, bench grid
     - ss_cold, 100 points a period
   * - leg step, mV
     - 19.70
     - 19.48
     - 21.25
     - 21.57
   * - rise time constant, us
     - 0.987
     - 1.016
     - 0.927
     - 0.989
   * - recovery time constant, us
     - 2.007
     - 1.398
     - 2.147
     - 1.317
   * - CPU minutes
     - 1.3
     - 14
     - 1.3
     - 14

The step and the rise agree within 4%, so the chain fit keeps the carrier
run for them. A fine-grid run costs too much for each corner of two
benches, so the recovery is now the leg's small-signal pole, from an AC
run of a current into act with RF off (1.21 us at tt, 1.17 us at ss_cold
and 1.31 us at ff_hot). The pole is 13% shorter than the fine runs'
recovery, because the recovery's tail also carries the bias loop's slow
reply to the gate's charge. With the noise of section 16.16, the model's
records with the fine runs' figures in place of the pole have no bit errors
at tt and ss_cold either, and their latest fall comes 9.15 us after a burst,
against 8.90 us with the pole (runs fine_record_tt and fine_record_ss_cold,
model). With 1.7 us they have 10 bit errors at both corners.

The model bench's step was measured from the filter output just before the
40 mV segment, where the tail of the 25 mV segment still stood 0.9 to 2.3 mV
above rest depending on the recovery. It is now measured from the rest
before the 25 mV segment.

16.16 Noise run from a starved bias
-----------------------------------

Once the noise run printed the replica drain of its operating point, the
ramped start of section 16.11 turned out to leave the bias starved at every
corner, with the drain at 1.03 to 1.07 U_T, and the stepped start did the same
at ss_cold. The noise figures of the records were therefore taken on a
starved bias. Every block run of the chain fit now starts as the sign-off's
own benches do, from the transient operating point with a 100 ns first
step, which signoff/saswur.toml sets. The drain is then 1.52, 1.56 and
1.51 U_T at tt, ss_cold and ff_hot, and the noise at the filter output is
0.700, 0.657 and 0.761 mV, against 0.650, 0.604 and 0.697 mV before. Every
other block figure is unchanged to four digits (runs a_tt, a_ss_cold and
a_ff_hot). The model and record benches print the drain of the noise
run's operating point as noise_vd0_ut.


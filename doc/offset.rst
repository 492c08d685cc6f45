.. ----------------------------------------------------------------------------
.. offset.rst    slicer and front-end offset over fixed mismatch seeds
.. ----------------------------------------------------------------------------

Offset bench
============

Each StrongARM slicer has an offset-trim pair fed by its own 6-bit trim DAC.
With the summers' inputs zeroed and the error threshold at mid-scale, the
training logic finds each slicer's trim code by a binary search on the ones
density. The offset bench (``benches/offset.py``) runs that search on the
transistors of the DFE over 16 fixed mismatch seeds at one corner, in one
transient a seed. It measures each slicer's input-referred offset at
mid-scale and at the code the search found, the error slicer's hysteresis at
that code, and the offset that the front end adds at the summer input, which
the trim cannot see.

Every figure in this document comes from ngspice runs of the schematic
netlists (``build/xschem``) with estimated wire loads. No layout is drawn.

1 Mismatch
----------

Every transistor gets its own threshold shift through the instance
parameter ``delvtrand`` of the kit's BSIM-CMG model, drawn as
z x 20 mV / sqrt(nfin) with z from ``numpy.random.default_rng(seed)``. The
draws follow the order in which the lane subcircuit (``spice/lane.sp`` and
everything under it, 849 devices for the runs of section 4) lists its
devices, and each device's value is written into its own copy of its cell,
or for the front end altered into one nominal copy (section 3). A seed
therefore gives the same draw at every corner, and the front-end and slicer
runs of a seed share it. The seeds are 1 to 16. A change of the device count
ahead of the DFE in the lane moves every later draw, so the same seeds give
other slicer offsets on other netlists. In this model a positive
``delvtrand`` lowers the threshold's magnitude by its value (50 mV took an
nfin 4 nmos_lvt from 0.287 to 0.237 V in a probe run at tt).

``tests/test_offset.py`` checks that a seed repeats, that two identical
devices draw different values, and that the sigma scales as 1/sqrt(nfin).
Its slow case runs two identical nfin 4 devices in ngspice and finds
different drain currents that repeat for the same seed.

2 Slicer offset
---------------

2.1 Testbench
~~~~~~~~~~~~~

Each seed gets one copy of the DFE of ``spice/dfe.sp`` with the parts in the
following table. Each seed is one ngspice run, and two runs go side by side.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Part
     - Bench
   * - Summers, slicers, DACs
     - The ``dfe`` subcircuit as the lane has it: both summers with their
       tap DACs at code 0, the even data, error, odd data and dummy
       slicers, three trim DACs and the threshold DAC at code 32
   * - Clocks
     - Bench ck0 and ck180 through 50 ohm into the seed's own ``clk_buf``,
       15 ps edges. Both rest low in the operating point, ck0 first rises
       at 20 ps and ck180 half a period later.
   * - Summer bias
     - The seed's own ``bias`` cell from a 20 uA reference
   * - Latch loads
     - The retiming flops and complement loads of ``spice/demux.sp`` that
       take de, do, derr and their complements, clocked from the buffer's
       ckd outputs
   * - Tap and threshold codes
     - Each bit through 2.2 kohm to a rail, as the logic's flops drive them
   * - Trim codes and zero
     - Each bit through 2.2 kohm from a source that the control block
       moves at a pause, as a 15 ps ramp from its present level
   * - Summer input
     - A differential source at the seed's own gain-stage output common
       mode (from the front-end run), through 440 ohm a side (the gain
       stage's load), moved at pauses as a 5 ps ramp

The run starts from one operating point with the clocks low, zero released
and every trim code at 32. Its node guesses hold every SR latch decided,
because an operating point of the mismatched copy started with balanced
latches falls back to gmin stepping at about a hundred times the cost. They
come from a short run of a nominal copy, made once a corner. Two operating
points with the input at +5 and -5 mV then give each summer's DC gain. The
transient holds the phases of the following table, 90 clock periods
(15 ns) in all.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Phase
     - Periods
     - Zero and trim codes
   * - Untrimmed bisection
     - 11
     - Released, 32
   * - Zero settles
     - 1
     - Asserted, 32
   * - Trim search and result check
     - 46
     - Asserted, moved by the search
   * - Codes settle
     - 3
     - Released, final codes
   * - Trimmed bisection
     - 9
     - Released, final codes
   * - Hysteresis of the error slicer
     - 20
     - Released, final codes

Each clock period is a row, which holds one rising edge of ck0 (even and
error slicers) and the following one of ck180 (odd slicer). The SR latches
of each phase are read 0.7 of a period after its edge, where the run pauses
(``stop when``, ``resume``). At that pause the control block takes the step
of the search or bisection, echoes the reading, and sets the input for the
same phase's next edge. Each input level is therefore set 0.3 of a period
ahead of its edge, by which the summer output has settled to about 1% of a
step (probe run at tt with the clocks held low). After the run, the bench
replays every echoed line and refuses an SR latch nearer balance than a
fifth of vdd at a reading, a reading out of order or missing, a pause that
came late, a balance at an end of its range and any ngspice error.

2.2 Trim search
~~~~~~~~~~~~~~~

The search is the one that ``rtl/rx_training.sv`` performs, on all three
slicers of a seed at once, with zero asserted and the summer input at zero.
It starts at code 32 and settles one bit a step from bit 5 down. A step
whose ones density is above one half clears the bit it tried, because a
higher code gives more ones. After the sixth step the logic counts once more
the code of the pair (final, final + 1) that was not measured, and a slicer
passes when the two lie on opposite sides of one half, the neighbour judged
within 1/16 of the count, and the final code is at neither end.

The control block keeps each slicer's code and count, decides each step and
moves the DAC's bits in the running transient. A step counts N = 4
decisions of every slicer after S = 3 skipped ones. Each DAC moves at the
pause that reads its own slicer's last counted decision, so the ck0 DACs
move half a period ahead of the odd DAC, and each slicer's first counted
decision comes 3.3 periods after its DAC moved. The first count, at code 32,
skips one decision after zero is asserted, as no code moves there. The
logic itself waits 4 words, 32 clock periods.

S follows from the DAC's settling. A code step from 0 to 32 into 35 fF
settles to 90% in about 0.29 ns and to 99% in about 0.54 ns, 3.2 clock
periods. The bench reads each trim DAC's differential output at the first
and last counted decision of every count and prints the largest share of a
move of 4 codes or more still left at the first counted decision
(``trim_unsettled_pct``). That share was at most 0.88% at tt, 2.69% at ss
and 0.21% at ff, each time at an odd slicer, whose DAC drives the dummy
slicer as well. At ss it is 0.4 of a code on a 16-code move, in the first
of four decisions, which cannot turn a count alone.

N follows from the result check. The logic's above_half and the check's
1/16 slack are unchanged, so a count of four reads above at three or four
ones, and two ones pass the check on either side. A slicer's balance moves
0.35 to 0.5 mV with the other slicers' decisions (probe runs at tt), against
1.5 mV a trim step at the summer input. A slicer whose balance lies that
close to a code edge reads two of four where its decisions follow the
others', and passes. One decision a count passed or failed such a slicer by
the pattern of that one edge.

After the run, the bench replays the search on the echoed counts through the
same functions that its tests check, and refuses a count at any code other
than the one that the search asks for, or a final code other than the one
that the run kept.

2.3 Balance points
~~~~~~~~~~~~~~~~~~

A slicer's offset is the differential input at which it balances. It is
applied at the summer input, with zero released, and referred to the
slicer input by the seed's own DC gain of the summer that feeds that slicer.
Referred this way, the offset covers the summer and the slicer together,
which is what the trim cancels.

The balance is found by bisection, one step a decision, with the middle of
the last interval as the figure. The odd slicer is bisected on its own
edges. The even data and error slicers share ck0's edges and their input,
so they take the first step together at the middle of their range, and then
the even slicer's steps come before the error slicer's. The ranges and
resolutions are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 32

   * - Bisection
     - Range at summer input
     - Steps
     - Last interval
   * - At code 32 (untrimmed)
     - -64 to +64 mV
     - 6
     - 2 mV
   * - At the final code (trimmed)
     - -8 to +8 mV
     - 5
     - 0.5 mV

A balance in the outer 1.5 intervals of its range is refused, so a trimmed
offset beyond 7.25 mV at the summer input (about 9 mV at the slicer) stops
the bench rather than reading as a pass.

2.4 Time step
~~~~~~~~~~~~~

Transient steps are limited to 5 ps. The bench clocks are two pulse sources
written to full precision, so that each corner of ck180 falls exactly on the
opposite corner of ck0. ngspice restarts with a short step after each
corner, which resolves the first picoseconds of every clock edge, where the
slicers decide.

Final codes at 4, 5 and 6 ps are compared with 1 ps in the following table,
on one fixed copy of the netlists (runs by hand of the bench's ``Slicers``
class, schematic, 96 periods a seed). Every code that differs does so by
one, except where noted.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Slicers compared
     - 4 ps
     - 5 ps
     - 6 ps
   * - tt, seeds 2, 8, 10 and 13 (12)
     - 1 differs
     - 1 differs
     - 7 differ, one by 2 and one by 3
   * - ff, seeds 2, 4, 7 and 8 (12)
     -
     - 2 differ
     -

At 5 ps two untrimmed balances at tt and four at ff moved by one 2 mV
interval, and five trimmed balances at tt by one 0.5 mV interval. A seed
took 52,000 Newton iterations at 1 ps, 19,900 at 4 ps, 18,800 at 5 ps and
16,600 at 6 ps.

A run that stops with a time step too small is run again with steps of at
most 4 ps, and then 3 ps. Seed 6 at ff stopped at 5 ps, 25 ps after a ck0
edge in its untrimmed bisection, with ngspice's trouble at the clock input
node, and ran through at 4 ps. The bench prints the number of such seeds
(``seeds_at_shorter_step``) and names each one.

3 Front-end offset
------------------

Each seed's front end (``rx_term``, both ``ctle_stage`` cells, ``xcc_amp``
and ``bias`` as ``spice/frontend.sp`` connects them) sits behind the host's
100 nF coupling capacitors, a 50 ohm driver a side at zero differential and
200 fF pads, and drives both summers with tap code 0. Its offset is v(gp) -
v(gn) at the operating point, at the first code of each mode's range (48
long, 56 short). Only the rs bits move the DC operating point, and each
mode's range has one rs setting.

One nominal copy a mode is used for every seed. The control block alters
each device's ``delvtrand`` to the seed's draw and takes an operating point,
from node guesses of the nominal copy, converged to a reltol of 1e-6. The
same deck without the summers, with one device at a time at +1 sigma, gives
each front-end device's share of the offset. The summers are left out
there, since their inputs draw no DC current. At the bench's reltol of 2e-3
the shares fell 0.4% short of those of a bench that held one copy a case in
one deck. Converged further they agree within 0.01 mV, and the seeds'
offsets and common modes within 1 uV.

4 Results
---------

The results at each locked corner are listed in the following table. Each
column comes from a run by hand of the command that ``make offset`` gives
that corner, ``SIGNOFF_CORNER=<corner> python3 benches/offset.py --folder
<folder>``, on the netlists of commit b6298a0 (schematic). Offsets are the
worst magnitude over the 16 seeds at the slicer input, with the slicer and
seed that it belongs to. The front-end figures are at the summer input, at
the worse of the two codes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Untrimmed offset, worst (mV)
     - 40.6 (error, seed 4)
     - 40.6 (error, seed 4)
     - 40.8 (error, seed 4)
   * - Untrimmed offset, rms (mV)
     - 15.9
     - 16.0
     - 16.3
   * - Trimmed offset, worst (mV)
     - 2.03 (odd, seed 3)
     - 2.90 (error, seed 2)
     - 2.78 (error, seed 1)
   * - Trimmed offset, rms (mV)
     - 1.27
     - 1.16
     - 1.28
   * - Trim codes, lowest to highest
     - 13 to 57
     - 12 to 59
     - 14 to 56
   * - Slicers failing the result check
     - 0 of 48
     - 0 of 48
     - 1 of 48 (odd, seed 10)
   * - Share of a code move left at the first counted decision (%)
     - 0.88
     - 2.69
     - 0.21
   * - Error slicer's hysteresis, worst (mV)
     - 0.39 (seed 3)
     - 0.30 (seed 5)
     - 0.41 (seed 4)
   * - Error slicer's balance after runs from its trimmed balance, worst (mV)
     - 0.92 (seed 10)
     - 1.86 (seed 11)
     - 0.60 (seed 8)
   * - Seeds run again with shorter steps
     - 0
     - 0
     - 3 (seeds 6, 10, 12)
   * - Summer gain, lowest to highest
     - 1.25 to 1.62
     - 1.09 to 1.35
     - 1.34 to 1.73
   * - Front-end offset, rms (mV)
     - 5.57
     - 4.18
     - 6.46
   * - Front-end offset, worst (mV)
     - 10.24 (seed 15)
     - 7.68 (seed 15)
     - 11.85 (seed 15)
   * - CPU of the bench (s)
     - 474
     - 460
     - 492

The trimmed offset meets the specification's 12 mV at every corner. Most
residuals lie within one nominal trim step (2 mV at the slicer). The
untrimmed offsets are largest at the error slicers, whose conducting 16-fin
threshold pair adds its own mismatch.

5 Front-end offset against its budget
-------------------------------------

The front end misses its 3 mV sigma at every corner. The largest shares come
from the split tails of the second CTLE stage (4.2 mV at the summer input for
each of its two devices at +1 sigma at tt, 5.1 mV at ff). Training therefore
measures the front end's offset on live data after the final LMS, from the
mean of the ones' and the zeros' levels at the error slicer, and subtracts
it from the three trim codes (see the logic's description of its training
steps). The cause, the devices and the fix are in the design failure note on
the front-end offset budget. The offset bench runs the trim search alone and
prints the front end's offset before that step.

The seeds' rms lies below the sum of the single-device shares (8.20 mV at
tt, 5.47 mV at ss, 9.95 mV at ff, long code). Each seed also moves the bias
currents and the gain stage's output common mode, which changes the gain
that each device's share passes through, so the shares do not add exactly.

6 Decision memory
-----------------

6.1 Hysteresis
~~~~~~~~~~~~~~

With the precharge devices of the StrongARM at nfin 3, the error slicer's
balance followed its recent decisions by 1.3 to 6.4 mV at the slicer input
(design failure note on the error slicer's memory). With them at nfin 9 the
bench measures the error slicer's hysteresis in every run: its balance after
a run of ones and its balance after a run of zeros, each found by a
bisection of its own. Every trial of the first follows one decision of the
error slicer at +8 mV at the summer input, and every trial of the second one
at -8 mV. The odd slicer's latest decision before each trial is at the same
level, and its latch drives the even summer's tap pair. The bench checks
that every decision before a trial went the way of its level. Each
bisection covers 4 mV either side of the error slicer's trimmed balance in
five steps, 0.25 mV at the summer input. The hysteresis is the balance after
zeros less the balance after ones, referred to the slicer input, so a slicer
that tends to repeat its last decision shows a positive hysteresis. The
worst of the 16 seeds is printed as ``memory_error_mv``.

The even and odd slicers are not measured. The odd slicer would take 10 more
periods a seed, because each of its trials needs a period of its own after a
run on ck0, and the even slicer 20 more, about a tenth and a fifth of the
bench's CPU (section 9). The staircase of section 6.2 bounds all three when
it is run.

The worst hysteresis at each corner, 0.30 to 0.41 mV at the slicer input, is
one interval of the bisections (0.25 mV at the summer input). At the summer
input 13 of the 16 error slicers at tt, 15 at ss and 7 at ff show none, and
the others one interval of either sign, +0.25 mV for eight seeds at ff. The
hysteresis is therefore below 0.25 mV at the summer input, with a hint of a
positive one at ff.

The two balances after runs agree within that interval, but their middle
lay up to 0.92 mV (tt), 1.86 mV (ss) and 0.60 mV (ff) from the trimmed
balance at the slicer input (``run_shift_error_mv``). The trimmed bisection
takes each trial after the trial before it, at levels close to both ck0
slicers' balances. Seed 11's error slicer at ss read a zero at +2 mV at the
summer input in its trimmed bisection and ones down to +0.75 mV after runs
of either sign. A further 12 periods of settling ahead of the trimmed
bisection left both balances unchanged (probe run by hand, schematic). The
cause is not located. An error slicer's offset is known only to within this
shift, which stays well inside the specification's 12 mV.

6.2 Staircase
~~~~~~~~~~~~~

With ``--memory`` the run goes on at the final codes with a staircase of
the summer input from +8 mV down to -8 mV and back (8, 4, 2, 1 and 0 mV of
either sign), two decisions a level, for all three slicers. Where a slicer
turns to zero on the way down at a lower level than it turns back to one on
the way up, the gap between those levels is a least bound of its
hysteresis, printed as ``staircase_<slicer>_mv``. A band narrower than the
1 mV steps near zero is not resolved. The option is not part of ``make
offset`` and adds 34 periods a seed. In a probe run of seed 8 at tt
(schematic) it resolved no band for any of the three slicers.

7 Result check
--------------

One slicer of the 144 failed the logic's result check: the odd slicer of
seed 10 at ff. It read its final code 20 as two ones of four in its fourth
step and as four of four in the result check, where it expected at most
half. Between the two counts the other slicers moved to their final codes,
and the odd slicer's balance moves with their decisions (section 2.2). Such
a die would end training with offset_fail, although its trimmed offset is
0.38 mV.

Counts of one to three ones in four came from 5 slicers at tt, 17 at ss and
4 at ff, and all of them but seed 10's odd slicer at ff passed. Seed 14's
odd slicer at tt read code 34 as two of four both in its fifth step and in
the result check.

The nine-deck bench of section 8, which counted one decision a step from
each step's own operating point, failed two slicers at tt on the same
netlists. Seed 6's even slicer read its neighbour code 14 as one in its step
and as zero in the result check, and seed 16's odd slicer its final code 36
the other way round. Counted four times in the running transient, both read
unanimously and pass.

8 Agreement with the nine-deck bench
------------------------------------

The bench before this one ran each seed as nine decks, each from its own
operating point: the summer gains with the untrimmed bisection, one deck for
each of the search's seven counts with one decision skipped and one counted,
and the trimmed bisection, at 3 ps steps. It was run by hand at tt on the
same netlists (schematic) and is compared slicer by slicer with the tt run
of section 4 in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at tt
     - Nine decks
     - One transient
   * - Untrimmed offset, worst (mV)
     - 40.6 (error, seed 4)
     - 40.6 (error, seed 4)
   * - Trimmed offset, worst (mV)
     - 2.03 (odd, seed 3)
     - 2.03 (odd, seed 3)
   * - Trimmed offset, rms (mV)
     - 1.26
     - 1.27
   * - Slicers failing the result check
     - 2 of 48
     - 0 of 48
   * - CPU of the bench (s)
     - 244
     - 474

43 of the 48 final codes are the same, and the other five differ by one.
41 untrimmed offsets are identical and 7 differ by one 2 mV interval at the
summer input (at most 3.1 mV at the slicer). 25 trimmed offsets are
identical, and the largest difference is 2.26 mV at the slicer (seed 1's
even slicer, one code apart).

9 CPU time
----------

The bench took 474 CPU s at tt, 460 s at ss and 492 s at ff, and about four
minutes of wall time a corner on two cores, while other work raised the
machine's load to between 2 and 13. Two earlier runs of the same command at
tt gave the same figures in 491 s and 453 s, so a run's CPU time varies by
about a tenth with the machine. The nine-deck bench took 244 CPU s at tt on
the same netlists, and 470 to 500 s a corner before the cells changed. The
200 CPU s a corner that would let the bench run in CI are not reached.

Nearly all of it is device evaluation. A period of one seed's DFE (371
devices of the kit's OSDI model) costs about 190 Newton iterations at 5 ps
steps, whatever the phase, and an iteration 1.5 to 2 ms. The 90 periods of a
seed take 17,100 iterations, about 29 CPU s, and the front-end runs and the
node guesses about 28 s a corner. The search alone holds 46 periods, seven
counts of four decisions and six settlings of three, against 2.4 periods a
count in the nine-deck bench. 200 CPU s a corner would leave about 33
periods a seed, which the search cannot fit with more than one counted
decision a step and its DAC settled. At ff three seeds stopped with a time
step too small and ran again, which costs the part of each run up to that
point once more.

The measures that keep the run's CPU down are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 56 44

   * - Measure
     - Effect
   * - One transient a seed
     - One operating point a seed against nine, and no DAC table for the
       node guesses, as every run starts at code 32
   * - Steps of at most 5 ps (section 2.4)
     - 17,400 Newton iterations a seed against 22,400 at 3 ps (seed 8
       at tt)
   * - Only the latch, DAC, summer and input nodes saved
     - About a tenth less CPU at the same iterations
   * - Even and error slicers sharing the first step of each bisection
     - 2 periods a seed
   * - Hysteresis of the error slicer alone, one decision before each
       trial
     - 20 periods a seed against 50 for all three slicers
   * - A run that stops with a time step too small quits at its next pause
     - An aborted transient would otherwise run on to its end before the
       seed is run again

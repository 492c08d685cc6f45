.. ----------------------------------------------------------------------------
.. offset.rst    slicer and front-end offset over fixed mismatch seeds
.. ----------------------------------------------------------------------------

Offset bench
============

Each StrongARM slicer has an offset-trim pair fed by its own 6-bit trim DAC.
With the summers' inputs zeroed and the error threshold at mid-scale, the
training logic finds each slicer's trim code by a binary search on the ones
density. The offset bench (``model/offset.py``) runs that search on the
transistors of the DFE over 16 fixed mismatch seeds at one corner, measures
each slicer's input-referred offset at mid-scale and at the code the search
found, and measures the offset that the front end adds at the summer input,
which the trim cannot see.

Every figure in this document comes from ngspice runs of the schematic
netlists (``build/xschem``) with estimated wire loads. No layout is drawn.

1 Mismatch
----------

Every transistor gets its own threshold shift through the instance
parameter ``delvtrand`` of the kit's BSIM-CMG model, drawn as
z x 20 mV / sqrt(nfin) with z from ``numpy.random.default_rng(seed)``. The
draws follow the order in which the lane subcircuit (``spice/lane.sp`` and
everything under it, 790 devices) lists its devices, and each device's value
is written into its own copy of its cell, or for the front end altered into
one nominal copy (section 3). A seed therefore gives the same
draw at every corner, and the front-end and slicer runs of a seed share it.
The seeds are 1 to 16. In this model a positive ``delvtrand`` lowers the
threshold's magnitude by its value (50 mV took an nfin 4 nmos_lvt from 0.287
to 0.237 V in a probe run at tt).

``tests/test_offset.py`` checks that a seed repeats, that two identical
devices draw different values, and that the sigma scales as 1/sqrt(nfin).
Its slow case runs two identical nfin 4 devices in ngspice and finds
different drain currents that repeat for the same seed.

2 Slicer offset
---------------

2.1 Testbench
~~~~~~~~~~~~~

Each seed gets one copy of the DFE of ``spice/dfe.sp`` with the parts in the
following table. Every deck holds one seed's copy, and two decks run side by
side.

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
   * - Codes and zero
     - Each bit through 2.2 kohm to a rail, as the logic's flops drive them
   * - Summer input
     - A differential source at the seed's own gain-stage output common
       mode (from the front-end run), through 440 ohm a side (the gain
       stage's load)

Each seed runs as nine decks: the summer gains with the untrimmed
bisection, one deck for each of the search's seven counts, and the trimmed
bisection. Every deck starts from its own operating point, from node
guesses with every SR latch decided (section 6) and each trim DAC's nodes
at that deck's codes. The guesses come from two runs of a nominal copy and
one operating point of the DAC at all 64 codes, made once a corner.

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

Each count is a deck of its own, so each DAC starts settled. The trim DAC's
output settles with a time constant of 0.47 ns, about three clock periods
(DAC alone with its own 10 fF, code 32 to 48 through the 2.2 kohm drive, a
probe run by hand in ``runs/offset3/dac_step``, schematic). A code moved
within a running transient would therefore need a dozen cycles or more. A
trial that moved the codes within one continuous run, as soon as each
decision was read and 0.3 of a period before the next edge, ended seed 1's
odd slicer at code 60 and its error slicer at 48, where decks of their own
give 36 and 33 (tt, ``runs/offset3/try1``).

A count is one decision of each slicer, the SR latch read 0.7 of a period
after its clock's rising edge. The first decision after the operating point
is not counted, as the logic starts counting 4 words after a code change.
The devices are silent. In the counts of the earlier version of the bench,
which took three decisions a count (1,008 counts of a slicer over the three
corners, ``runs/offset/<corner>``), the first decision differed from the
second in 51 and the second from the third in 3.

2.3 Balance points
~~~~~~~~~~~~~~~~~~

A slicer's offset is the differential input at which it balances. It is
applied at the summer input, with zero released, and referred to the
slicer input by the seed's own DC gain of the summer that feeds that slicer.
That gain is measured with the clocks low, from the summer output at +5 and
-5 mV of input, in two operating points at the start of the untrimmed deck.
Referred this way, the offset covers the summer and the slicer together,
which is what the trim cancels.

The balance is found by bisection, one step a decision. The input alternates
each half period between the level for ck0's slicers and the level for the
odd slicer, and each level is set 0.7 of a period after the decision before
it, once that decision is read. The odd slicer is bisected on its own
edges. The even data and error slicers share ck0's edges and their input,
so ck0's level is the even slicer's next level until its bisection is done
and the error slicer's after that. A decision counts for each of the two
slicers whose own next level it was, and the run stops at the first pause
after every slicer is done. Near their balances the two often share their
first steps, so the trimmed bisection took five to nine ck0 decisions at tt
against ten. The figure is the middle of the last interval. The ranges and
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

The trimmed intervals are those of the earlier range of -16 to +16 mV in six
steps, for any balance inside the smaller range. A balance in the outer 1.5
intervals of its range is refused, so a trimmed offset beyond 7.25 mV at the
summer input (about 9 mV at the slicer) stops the bench rather than reading
as a pass. The largest in the runs of section 4 was 1.75 mV, and in the
earlier bench 3.75 mV (error slicer of seed 4 at ff).

2.4 Time step
~~~~~~~~~~~~~

Transient steps are limited to 3 ps. The bench clocks are two pulse sources
written to full precision, so that each corner of ck180 falls exactly on the
opposite corner of ck0. Written to seven digits, the corners of each pair
lay some 1e-17 s apart, ngspice cut its step to about 1e-18 s after every
pair, and a search count took 899 Newton iterations and 336 time points
instead of 566 and 173 (seed 3 at tt, ``runs/offset3/tt1``).

Final codes from whole seeds at 3 ps are compared with 0.5 ps steps in the
following table (runs ``runs/offset3/r05``, ``r05b`` and ``f05`` at 0.5 ps,
``runs/offset3/tt`` and ``ff`` at 3 ps). Every code that differs does so by
one, except where noted.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slicers compared
     - Earlier bench
     - This bench
   * - tt, seeds 2, 4, 7 and 10 (12)
     - 5 differ
     - 5 differ
   * - ff, seeds 4 and 7 (6)
     - 4 differ
     - 4 differ, two error slicers by 2 and 3

For seeds 2 and 10 at tt, 4 ps moved three final codes (one by three) and
5 ps two (one by two), against one at 3 ps, and each moved more untrimmed
balances by one interval (runs ``b3``, ``b4`` and ``b5``). Steps of 6 ps
with trtol 1 moved five codes, and 7 ps stopped with a time step too small.
A search count of seed 2 costs 580 Newton iterations at 3 ps, 487 at 4 ps
and 435 at 5 ps.

The short steps after each breakpoint pair in the earlier bench also
resolved the first picoseconds of every clock edge, and some decisions
depend on them. In three search counts at ff in which an error slicer lies
at the edge of a code (seeds 4, 7 and 13), 3 ps steps took the opposite
decision from 0.5 ps steps, while 1 ps and the earlier clocks agreed with
0.5 ps in all three. A source on its own resistor with corners 1 ps after
each clock reaches its top, which restarts ngspice with short steps there,
also brought all three into agreement, and the two error slicers of the
table to within one code. It was not kept. At tt it did not bring more
codes into agreement (6 of the 12 differed), it moved many trimmed balances
by one interval, and its runs took 702, 657 and 621 CPU s at tt, ss and ff
(``runs/offset3/settle``, trimmed offsets 2.56, 0.98 and 2.79 mV).

A final code that differs by one moves that slicer's trimmed offset by about
one trim step (2 to 3 mV at the slicer). Such slicers lie at the edge of a
code within their own decision memory (section 6), and the code they settle
on changes with the time step, the node guesses and the history of the run.
Over the 12 slicers at tt the worst trimmed offset was 1.86 mV at 0.5 ps and
2.60 mV at 3 ps. At ff the error slicers of seeds 4 and 7 read 0.40 and
1.09 mV at 0.5 ps, and 0.40 and 0.36 mV at 3 ps.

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
each of the 62 devices' share of the offset. The summers are left out there,
since their inputs draw no DC current. At the bench's reltol of 2e-3 the
shares fell 0.4% short of those of the earlier bench, which held one copy a
case in one deck. Converged further they agree within 0.01 mV, and the
seeds' offsets and common modes within 1 uV (tt, ``runs/offset3/fe3``
against the earlier decks rerun in ``runs/offset3/fe1``).

4 Results
---------

The results at each locked corner are listed in the following table. Each
column comes from a run by hand on 21 December 2026 of the command that
``make offset`` gives that corner, ``SIGNOFF_CORNER=<corner> python3
model/offset.py --folder runs/offset3/<corner>``, on the netlists of that
day (schematic), when the lane held 710 devices. The gain stage has since
gained 80 devices in its second common-mode loop, which moves every later
device's draw, so the same seeds now give other slicer offsets. The CI
figures on the present netlists are in the README. Offsets are the worst magnitude over the three slicers and the
16 seeds, at the slicer input. The front-end figures are at the summer input,
at the worse of the two codes.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Untrimmed offset, worst (mV)
     - 33.3 (odd, seed 8)
     - 30.5 (odd, seed 8)
     - 29.9 (odd, seed 8)
   * - Untrimmed offset, rms (mV)
     - 12.2
     - 12.2
     - 12.9
   * - Trimmed offset, worst (mV)
     - 2.61 (error, seed 10)
     - 2.16 (error, seed 5)
     - 2.76 (even, seed 15)
   * - Trimmed offset, rms (mV)
     - 1.07
     - 0.79
     - 1.00
   * - Trim codes, lowest to highest
     - 13 to 46
     - 12 to 46
     - 15 to 46
   * - Slicers failing the result check
     - 2 of 48
     - 2 of 48
     - 1 of 48
   * - Summer gain, lowest to highest
     - 1.17 to 1.58
     - 1.02 to 1.30
     - 1.26 to 1.70
   * - Front-end offset, rms (mV)
     - 5.34
     - 4.01
     - 6.95
   * - Front-end offset, worst (mV)
     - 9.67 (seed 15)
     - 7.37 (seed 15)
     - 11.65 (seed 15)
   * - CPU of the bench (s)
     - 562
     - 618
     - 620

The trimmed offset meets the specification's 12 mV at every corner. Most
residuals lie within one nominal trim step (2 mV). The worst belong to
slicers that balance near the edge of a code or within their decision
memory, and by section 2.4 each may move by about one trim step with the
time step.

5 Front-end offset against its budget
-------------------------------------

The front end misses its 3 mV sigma at every corner. Two thirds of the
variance comes from current sources, the split tails of the second CTLE
stage alone from half of it. Training therefore measures the front end's
offset on live data after the final LMS, from the mean of the ones' and the
zeros' levels at the error slicer, and subtracts it from the three trim codes
(see the logic's description of its training steps). The cause, the devices
and the fix are in the design failure note on the front-end offset budget.
The offset bench runs the trim search alone and prints the front end's offset
before that step.

The seeds' rms lies below the sum of the single-device shares (8.17 mV at tt,
5.59 mV at ss, 10.36 mV at ff). Each seed also moves the bias currents and
the gain stage's output common mode (0.45 to 0.58 V over the seeds at tt),
which changes the gain that each device's share passes through, so the
shares do not add exactly.

6 Decision memory
-----------------

A slicer's balance depends on its own earlier decisions, the error slicer's
most of all. With ``--memory`` the bench steps the summer input of every seed
at its trimmed codes from +8 mV down to -8 mV and back (8, 4, 2, 1 and 0 mV
of either sign), two decisions a level, in a deck of its own. Where a slicer
turns to zero on the way down at a lower level than it turns back to one on
the way up, the gap between those levels is a least bound of its
hysteresis. A band narrower than the 1 mV steps near zero is not resolved.
The largest least bounds over the 16 seeds, referred to the slicer input,
are listed in the following table. They come from runs by hand of the
earlier bench with ``--memory`` (folders ``runs/offset/<corner>_memory``,
schematic), made while the first decision of each count was still counted.
The staircase of this bench gave seed 8's error slicer at tt the same 1.43
to 5.71 mV (``runs/offset3/mem1``, one seed, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 28 56

   * - Corner
     - Data slicers (mV)
     - Error slicer (mV)
   * - tt
     - none resolved
     - 1.43 (seed 8, at most 5.71)
   * - ss
     - none resolved
     - 1.26 (seed 2, at most 5.04), six seeds above 1 mV
   * - ff
     - none resolved
     - 1.61 (seed 4, at most 6.43), six seeds above 1 mV

The memory reaches back further than one decision, so these bounds hold for
the staircase's own history. After a run of sixteen ones, seed 7's error
slicer at ff turned to zero only between -4 and -8 mV at the summer input.

The trim search and the bisection both see this memory. The search settles
where the density crosses one half from whatever history its counts leave,
and the bisection, whose decisions alternate, lands inside the band. A
balance point is therefore known only to within the band of its slicer. The
likely cause and the probe that would confirm it are in the design failure
note on the error slicer's memory.

The first decision after an operating point is affected as well. The bench
starts every deck from node guesses with each SR latch decided, because a
balanced latch in the operating point also changed the first decision. A
first run at tt without those guesses ended five slicers one code away.

7 Result check
--------------

One or two slicers failed the logic's result check at each corner: at tt
the odd slicer of seed 14 and the error slicer of seed 15, at ss the even
and error slicers of seed 8, at ff the error slicer of seed 3. In each, one
code read ones in one count and zeros in another, so the final code and its
neighbour fell on the same side. The decisions near a balance depend on the
slicer's own recent decisions (section 6) and on the other phase's SR latch,
which drives this summer's tap pair. Seed 14's odd slicer at tt read code 36
as ones with the even latch at one and as zeros with it at zero. With one
noiseless decision a count, such a slicer fails the check as a balance on a
code does with noise. These are not slicers beyond the trim's range, and
their trimmed offsets are within 2.2 mV. The earlier bench, with two
decisions a count, failed the odd slicer of seed 14 at tt, the same two
slicers at ss and the even slicer of seed 8 at ff.

8 Agreement with the earlier bench
----------------------------------

The earlier bench ran eight seeds to a deck, a deck for every search count
and bisection of all eight, two counted decisions a count, and each
bisection of ck0's slicers one after the other over -64 to +64 mV in seven
steps and -16 to +16 mV in six. Its tt run (``runs/offset/tt``) is compared
slicer by slicer with this bench's (``runs/offset3/tt``) in the following
table, at the slicer input, with the worst figures at ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Earlier bench
     - This bench
   * - Trimmed offset, worst at tt (mV)
     - 2.61 (error, seed 10)
     - 2.61 (error, seed 10)
   * - Trimmed offset, worst at ss (mV)
     - 2.23 (error, seed 12)
     - 2.16 (error, seed 5)
   * - Trimmed offset, worst at ff (mV)
     - 6.03 (error, seed 4)
     - 2.76 (even, seed 15)
   * - Untrimmed offset, worst at tt (mV)
     - 32.6 (odd, seed 8)
     - 33.3 (odd, seed 8)

At tt, 34 of the 48 trimmed offsets are identical and 9 final codes differ,
each by one. The largest difference of a trimmed offset is 2.98 mV (even
slicer of seed 4, one code apart). The untrimmed offsets of the data slicers
differ by at most 0.79 mV and those of the error slicers by at most 3.66 mV.

The worst trimmed offset agrees within 0.07 mV at tt and ss. Every trimmed
offset that differs at tt belongs to a slicer whose final code moved by one
or whose balance moved by one 0.5 mV interval. The untrimmed data slicers
differ by no more than their 2 mV interval allows. The error slicers differ
by more because each of them decides at every ck0 edge, also at the even
slicer's levels, and its balance follows that history (section 6).

At ff the two benches part. The error slicers of seeds 4, 7 and 13 ended two
to four codes apart, and where the earlier bench read 6.03, 5.47 and 5.98 mV
for them, this bench reads 0.40, 0.36 and 0.40 mV. For seed 4 both benches
agree on code 26 once the settling points of section 2.4 are in, and the
error slicer still reads 0.40 mV there, also when it is bisected after the
even slicer as in the earlier bench (``runs/offset3/fs3`` and ``fs3seq``).
The earlier bench's bisection read ones at +8 and +4 mV and then zeros at
+2, +3 and +3.5 mV, where this bench's read a one at +4 mV and then ones at
+2, +1 and +0.5 mV. At 0.5 ps steps this bench reads 0.40 and 1.09 mV for
the error slicers of seeds 4 and 7. The difference is the error slicer's
memory band (at most 6.43 mV for seed 4 at ff, section 6) seen from two
histories, and the ff figure is known only to within it.

9 CPU time
----------

The bench took 562 CPU s at tt, 618 s at ss and 620 s at ff, and 4.8 to 5.3
minutes of wall time on two cores with a load average of 2 to 4 from other
work on the machine. The earlier bench took 1,681 to 1,890 CPU s. The 200
CPU s a corner that would let the bench run in CI at tt, ss and ff are not
reached. The savings came from the following changes.

.. list-table::
   :header-rows: 1
   :widths: 56 44

   * - Change
     - Effect
   * - Clock corners written to full precision (section 2.4)
     - 566 against 899 Newton iterations a search count
   * - One seed a deck
     - Eight seeds in one deck took 6% more Newton iterations a copy
       (``runs/offset3/eight``)
   * - One counted decision a search count
     - A count lasts 2.4 clock periods against 3.4
   * - Summer gains in the untrimmed deck
     - One deck a seed fewer
   * - Shared levels and smaller ranges in the bisections
     - 6 to 11 and 5 to 9 ck0 decisions at tt against 14 and 12
   * - Front end by altered ``delvtrand`` in one copy
     - About 4 s against 29 s (``runs/offset3/fe3`` and ``fe1``)
   * - Node guesses for the DAC table
     - 5 against 189 iterations of its operating point

A clock cycle of one seed's DFE costs about 0.8 to 1.5 CPU s at 3 ps steps,
depending on the load of the machine (371 devices of the kit's OSDI model).
A seed now needs about 33 cycles: 16.5 for the seven search counts, about
11 for the untrimmed bisection and about 6 for the trimmed one. A count
cannot be shorter than one skipped and one counted decision of both clock
phases read 0.7 of a period after the edge, and each count needs its own
operating point, because the trim DAC settles over many periods (section
2.2). 200 CPU s a corner would leave about 12 cycles a seed. The ways left
are fewer seeds, 5 ps steps (a quarter fewer iterations, at the cost in
final codes of section 2.4) or a search that reads both phases sooner after
their edges.

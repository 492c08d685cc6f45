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
everything under it, 710 devices) lists its devices, and each device's value
is written into its own copy of its cell. A seed therefore gives the same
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
following table. The eight copies of half the seeds share one deck, and the
two halves run side by side.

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

2.2 Trim search
~~~~~~~~~~~~~~~

The search is the one that ``rtl/rx_training.sv`` performs, on all three
slicers of every seed at once, with zero asserted and the summer input at
zero. It starts at code 32 and settles one bit a step from bit 5 down. A
step whose ones density is above one half clears the bit it tried, because a
higher code gives more ones. After the sixth step the logic counts once more
the code of the pair (final, final + 1) that was not measured, and a slicer
passes when the two lie on opposite sides of one half, the neighbour judged
within 1/16 of the count, and the final code is at neither end.

Each step is a run from its own operating point, so the DACs start settled.
The ones density of a step is the share of ones among two decisions of each
slicer, the SR latch read 0.7 of a period after its clock's rising edge. The
first decision of each run is not counted, as the logic starts counting 4
words after a code change. The devices are silent. In probe runs of six
decisions at the final codes (ff, seeds 1 to 8, zero asserted and released
alike), every decision after the first repeated the one before it, while the
first differed from the rest in half of the slicers.

2.3 Balance points
~~~~~~~~~~~~~~~~~~

A slicer's offset is the differential input at which it balances. It is
applied at the summer input, with zero released, and referred to the
slicer input by the seed's own DC gain of the summer that feeds that slicer.
That gain is measured with the clocks low, from the summer output at +5 and
-5 mV of input. Referred this way, the offset covers the summer and the
slicer together, which is what the trim cancels.

The balance is found by bisection, one step a decision. The input alternates
each half period between the level for ck0's slicers and the level for the
odd slicer, and each level is set 0.7 of a period after the decision before
it, once that decision is read. The even data slicer is bisected first and
the error slicer after it on the same edges, the odd slicer alongside the
even one. The figure is the middle of the last interval. The ranges and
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
     - 7
     - 1 mV
   * - At the final code (trimmed)
     - -16 to +16 mV
     - 6
     - 0.5 mV

A balance in the outer 1.5 intervals of its range is refused, so a trimmed
offset beyond the range stops the bench rather than reading as a pass.
Transient steps are limited to 3 ps. Against 0.5 ps, 3 ps moved no
untrimmed balance of seeds 1 and 2 by more than 0.13 mV at the summer input,
where 5 ps moved one by 1 mV. Thirty clock cycles of lead-in before the
untrimmed bisection left seed 1's balances unchanged at 0.06 mV resolution.
For seeds 1 to 8 at tt, bisecting the odd slicer alone on a constant input
gave its untrimmed balance within 0.2 mV of the interleaved bisection.

3 Front-end offset
------------------

Each seed's front end (``rx_term``, both ``ctle_stage`` cells, ``xcc_amp``
and ``bias`` as ``spice/frontend.sp`` connects them) sits behind the host's
100 nF coupling capacitors, a 50 ohm driver a side at zero differential and
200 fF pads, and drives both summers with tap code 0. Its offset is v(gp) -
v(gn) at the operating point, at the first code of each mode's range (48
long, 56 short). Only the rs bits move the DC operating point, and each
mode's range has one rs setting.

A second deck holds one copy of the front end for each of its 62 devices,
with that device alone at +1 sigma, and gives each device's share of the
offset. The summers are left out of it, since their inputs draw no DC
current (the seeds' offsets are the same with them and without them).

4 Results
---------

The results at each locked corner are listed in the following table. Each
column comes from a run by hand of ``SIGNOFF_CORNER=<corner> python3
model/offset.py --folder runs/offset/<corner>`` on the committed netlists
(schematic). Offsets are the worst magnitude over the three slicers and the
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
     - 32.6 (odd, seed 8)
     - 31.2 (odd, seed 8)
     - 30.7 (odd, seed 8)
   * - Untrimmed offset, rms (mV)
     - 12.4
     - 12.1
     - 13.0
   * - Trimmed offset, worst (mV)
     - 2.61 (error, seed 10)
     - 2.23 (error, seed 12)
     - 6.03 (error, seed 4)
   * - Trimmed offset, rms (mV)
     - 1.28
     - 0.94
     - 1.81
   * - Trim codes, lowest to highest
     - 13 to 46
     - 12 to 46
     - 15 to 46
   * - Slicers failing the result check
     - 1 of 48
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
     - 1890
     - 1681
     - 1729

The trimmed offset meets the specification's 12 mV at every corner. Most
residuals lie within one nominal trim step (2 mV). The largest, 6.03 mV at ff,
belongs to an error slicer whose balance depends on its own recent decisions
(section 6).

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

The seeds' rms lies below the sum of the single-device shares (8.18 mV at tt,
5.59 mV at ss, 10.37 mV at ff). Each seed also moves the bias currents and
the gain stage's output common mode (0.45 to 0.58 V over the seeds at tt),
which changes the gain that each device's share passes through, so the
shares do not add exactly.

6 Decision memory
-----------------

A slicer's balance depends on its own earlier decisions, the error slicer's
most of all. With ``--memory`` the bench steps the summer input of every seed
at its trimmed codes from +8 mV down to -8 mV and back (8, 4, 2, 1 and 0 mV
of either sign), two decisions a level. Where a slicer turns to zero on the
way down at a lower level than it turns back to one on the way up, the gap
between those levels is a least bound of its hysteresis. A band narrower
than the 1 mV steps near zero is not resolved. The largest least bounds over
the 16 seeds, referred to the slicer input, are listed in the following
table. They come from runs by hand of the same command with ``--memory``
(folders ``runs/offset/<corner>_memory``, schematic), made while the first
decision of each count was still counted. Their final codes differ from
those of section 4 for 3, 2 and 8 of the 48 slicers at tt, ss and ff.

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
starts every run from node guesses with each SR latch decided, because a
balanced latch in the operating point also changed the first decision. A
first run at tt without those guesses ended five slicers one code away.

7 Result check
--------------

One or two slicers failed the logic's result check at each corner: at tt
the odd slicer of seed 14, at ss the even and error slicers of seed 8, at ff
the even slicer of seed 8. In each, one code read ones in one count and
zeros in another, so the final code and its neighbour fell on the same side.
The decisions near a balance depend on the slicer's own recent decisions
(section 6) and on the other phase's SR latch, which drives this summer's
tap pair. Seed 14's odd slicer at tt read code 36 as ones with the even latch
at one and as zeros with it at zero. With two noiseless decisions a count,
such a slicer fails the check as a balance on a code does with noise. These
are not slicers beyond the trim's range, and their trimmed offsets are within
2.2 mV. Counting the first decision after each operating point as well, as
an earlier version of the bench did, failed two slicers at every corner.

8 CPU time
----------

The bench took 1,890 CPU s at tt, 1,681 s at ss and 1,729 s at ff, and 16.2,
14.5 and 15.4 minutes of wall time on two cores, against 150 CPU s asked of
it and 300 s in the plan. The machine carried a load average of 8 to 13 from
other work during these runs. The same bench counting every decision, on a
less loaded machine, took 1,041 to 1,446 CPU s and 8.9 to 12.7 minutes. A
clock cycle of one seed's DFE costs about 1.3 CPU s at 3 ps steps (371
devices of the kit's OSDI model at about 11 us an evaluation), and each seed
needs about 52 cycles: 23 for the seven search counts, 15 for the untrimmed
bisection and 13 for the trimmed one. The front end takes about 35 s. Within
150 s only about 5 cycles a seed would fit. The ways to lower the cost are
fewer seeds, one counted decision a step (about 13% less) and 5 ps steps
(about a third less, at up to 1 mV of error at the summer input).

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
mid-scale and at the code the search found, whether the logic's result check
passes, and the offset that the front end adds at the summer input, which
the trim cannot see. With ``--memory`` it also measures the error slicer's
hysteresis at the final code and runs a staircase for all three slicers.

Every figure in this document comes from ngspice runs of the schematic
netlists (``build/xschem``) with estimated wire loads. No layout is drawn.
Figures of the present bench come from the runs of section 4.1. Figures
marked as earlier come from runs of the bench before its result check
followed the logic's bracket (four decisions a count, section 4.2).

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
transient holds the phases of the following table, 101 clock periods
(16.8 ns) in all, and 155 with ``--memory``.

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
     - 69
     - Asserted, moved by the search
   * - Codes settle
     - 9
     - Released, final codes
   * - Trimmed bisection
     - 11
     - Released, final codes
   * - Hysteresis of the error slicer (``--memory``)
     - 20
     - Released, final codes
   * - Staircase (``--memory``)
     - 34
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
higher code gives more ones. The six steps end on code F. The logic then
counts code F - 1 and then code F + 2, loads F, and passes a slicer when all
of the following hold for N counted decisions:

* n(F - 1) is at most N/2 + N/8,
* n(F + 2) is at least N/2 - N/8,
* n(F + 2) - n(F - 1) is at least N/4,
* F lies within 1 to 61.

The logic counts N = 512 decisions, so its bounds are 320, 192 and 128.
The two codes of the bracket are held within the DAC's range, so F = 0
counts codes 0 and 2, and F = 62 or 63 counts code 63 as its upper code.

The bench applies the same bounds to its own count. They are kept as exact
fractions of N and compared in whole numbers (8 n(F - 1) at most 5N,
8 n(F + 2) at least 3N, 4 (n(F + 2) - n(F - 1)) at least N), so no bound is
rounded. With N = 1 a slicer passes when F - 1 reads zero, F + 2 reads one
and F lies within 1 to 61.

The control block keeps each slicer's code and count, decides each step and
moves the DAC's bits in the running transient. Each count takes N = 1
decision of every slicer. Each DAC moves at the pause that reads its own
slicer's counted decision, so the ck0 DACs move half a period ahead of the
odd DAC, and the next counted decision comes S + 0.3 periods after the
move, with S the skipped decisions of the following table. The first
count, at code 32, skips one decision after zero is asserted, as no code
moves there. The logic itself waits 4 words, 32 clock periods.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Count
     - Code move before it
     - Decisions skipped (S)
   * - 2nd step (bit 4)
     - 16
     - 13
   * - 3rd step (bit 3)
     - 8
     - 10
   * - 4th step (bit 2)
     - 4
     - 8
   * - 5th step (bit 1)
     - 2
     - 6
   * - 6th step (bit 0)
     - 1
     - 4
   * - F - 1
     - 1 or 2
     - 9
   * - F + 2
     - 3
     - 11

S follows from the DAC's settling. The DAC's outputs sit at 12.2 kohm
differential (section 2.5), and a code step settles into its slicer with a
time constant of 2.3 clock periods at tt and 3.0 at ss. The dummy slicer's
trim pair is held off (its gates on vss), so the odd DAC carries one slicer
as the others do. When it also drove the dummy, it settled with 3.8 periods
at tt and 5.0 at ss, and S was 20, 16, 13, 9 and 6 for the search. The
search's S is set so that a DAC of 3.2 periods has at most about a third of
a code left at the decision: S + 0.3 periods is at least 3.2 ln(3m) periods
for a move of m codes. The two counts of the result check keep 9 and 11,
which leave about a tenth of a code, because one decision a count reads the
bracket. With 6 and 7 there, one error slicer of 48 at ss read F - 1 the
wrong way (seed 1, ``benches/offset.py`` at ss, run by hand, schematic).

The bench reads each trim DAC's differential output at the pause a period
ahead of each count's decision and at that decision's own pause, 0.3 periods
before and 0.7 after its edge, and prints the largest share of a move of 4
codes or more made between the two (``trim_unsettled_pct``). For a time
constant of tau periods that share is exp(0.3 / tau) - exp(-0.7 / tau) times
the share still left at the edge, which is 0.40 for tau = 2.3 and 0.31 for
3.0. The largest move made in that period, over every count and slicer, is
listed in the following table, from runs at tt and ss made while the odd
DAC still drove the dummy's trim pair and S was longer, each time at an odd
slicer, with what it leaves at the edge for that DAC's time constant of 3.8
and 5.0 periods. The present bench read 2.36% at ss (run by hand, above).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt
     - ss
   * - ``trim_unsettled_pct``, moves of 4 codes or more (%)
     - 0.77
     - 1.45
   * - Largest move in the last period, any count (codes)
     - 0.057
     - 0.076
   * - Left at the decision's edge for that move (codes)
     - 0.23
     - 0.40

At ss 0.3 to 0.4 of a code is left at the decision after the 2-code and
1-code moves, about as far as the other slicers' decisions move a balance
(0.35 to 0.5 mV at the summer input against 1.4 mV a code). Such a residual
can move F by one, and the check's three-code bracket still passes it. With
the DAC of 2.5 kohm outputs and S of 2 to 4, the same table read 2.15% and
4.43%, and 0.15 and 0.27 of a code.

N follows from the result check. The bracket spans three codes about the
search's result, about 4.2 mV at the summer input, so in a run without noise
F - 1 and F + 2 read every decision alike, and one decision a count decides
them. More decisions would only average the search's steps over the other
slicers' decisions where a balance lies within a few tenths of a code of a
tried code. The final codes of the runs of section 4.1 are compared with
those of the earlier bench run on the same tree in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Corner
     - Same code
     - Codes that differ
   * - tt
     - 46 of 48
     - error slicer of seed 4 (57 earlier, 58 now) and odd slicer of seed 14
       (34, 33), each of which had read a step as two or three ones of four
   * - ss
     - 43 of 48
     - five slicers by one, each of which had read a step as one to three
       ones of four
   * - ff
     - 45 of 48
     - even slicer of seed 9 by one after one of four; error slicers of
       seeds 10 (14, 16) and 12 (33, 32), whose seeds ran at 4 ps steps in
       the earlier run and at 5 ps now, each counted unanimously in both

Seed 10 at ff run again with the present bench at steps of at most 4 ps
(run by hand of the bench's ``Slicers`` class, schematic) ended on code 14
for its error slicer, as the earlier run did, with a trimmed balance of
+0.94 mV at the summer input. At ff the step limit therefore moves a final
code by up to two (section 2.4), more than the change of the count does.

After the run, the bench replays the search and the check on the echoed
counts through the same functions that its tests check, and refuses a count
at any code other than the one that the search or the check asks for, or a
final code other than the one that the run kept.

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
     - -20 to +20 mV
     - 6
     - 0.625 mV

A balance whose last interval comes within 1.5 intervals of an end of its
range is refused, so the trimmed bisection measures a balance up to
18.75 mV at the summer input and stops the bench beyond it. Through the
lowest summer gain of each corner that is 23.5 mV at the slicer input at tt,
20.4 mV at ss and 25.1 mV at ff (``trimmed_reach_mv``), so a residual up to
the specification's 12 mV is measured rather than refused.

The untrimmed offset has a bisection of its own, 11 periods a seed. The
search brackets each slicer's balance between codes F and F + 1, and with
the trimmed balance and the DAC outputs that the run reads, the untrimmed
offset would follow from the gain of the slicer's trim pair against its
input pair, without that bisection. That ratio varies too much from slicer
to slicer for one value to serve. Over the slicers whose DAC moved by more
than 30 mV in the earlier run at tt, the bisections gave 0.40 to 0.45 for the
even slicers, 0.39 to 0.46 for the odd ones and 0.33 to 0.49 for the error
slicers, each known to about 5% through the bisections' own intervals. One
ratio would misplace a 40 mV offset by up to about 8 mV, where the bisection
places it within 1 mV at the summer input (1.3 to 1.7 mV at the slicer input
at tt).

2.4 Time step
~~~~~~~~~~~~~

Transient steps are limited to 5 ps. The bench clocks are two pulse sources
written to full precision, so that each corner of ck180 falls exactly on the
opposite corner of ck0. ngspice restarts with a short step after each
corner, which resolves the first picoseconds of every clock edge, where the
slicers decide.

Final codes at 4, 5 and 6 ps are compared with 1 ps in the following table,
on one fixed copy of the netlists (earlier runs by hand of the bench's
``Slicers`` class, schematic, 96 periods a seed). Every code that differs
does so by one, except where noted.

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
node, and ran through at 4 ps (earlier run). It did so again in the ff run
of section 4.1. The bench prints the number of such seeds
(``seeds_at_shorter_step``) and names each one.

2.5 Trim DAC
~~~~~~~~~~~~

Each trim DAC (``xschem/trim_dac.sch``) holds two R-2R ladders, one driven
by the code and one by its complement, with 2R legs of 111.75 kohm plus the
bit driver's 0.9 kohm and R of 56.25 kohm. A pull-up of 73.7 kohm at each
output lifts the ladders' common mode from 0.35 V to 0.50 V, and a shunt of
39.4 kohm between the outputs attenuates the difference to 150 mV full
scale. Because the two ladders always sum to the same common mode, the shunt
carries no common-mode current. The code map is offset binary, as before.
The DAC's figures are listed in the following table (probe runs by hand of
the DAC netlist, schematic, the time constants with one or two StrongARM
slicers at its outputs).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Crossings, worst
   * - Current from vdd, highest over the codes (uA)
     - 21.3
     - 17.1
     - 28.0
     - 25.7 (ff_hot_low)
   * - Output common mode (mV)
     - 498.3
     - 473.4
     - 523.2
     -
   * - Differential output at code 63 (mV)
     - 149.2
     - 141.7
     - 156.7
     -
   * - Time constant into one slicer (clock periods)
     - 2.3
     - 3.0
     -
     -
   * - Time constant into two slicers, as the odd DAC had with the dummy (clock periods)
     - 3.8
     - 5.0
     -
     -

The DAC before drew up to 161 uA at tt and 212 uA at ff, with the same
common mode, full scale and step within 0.3 mV, 0.3 mV and 0.3%. A
full-scale step of the odd DAC at ss leaves 0.09 of a code after the logic's
4 words (5.33 ns), and a 16-code step 0.02. The threshold DAC uses the same
cell, because the error slicer's hysteresis did not change with it (section
6.3).

In the lane bench on the long channel at tt (``python3 benches/lane.py
--channel long --corner tt``, schematic) the even, odd, error and threshold
DACs drew 13.2, 13.2, 18.7 and 19.0 uA at their trained codes (32, 32, 34
and 53), printed as ``dac_even_ua``, ``dac_odd_ua``, ``dac_err_ua`` and
``dac_thr_ua``. The lane's energy fell from 0.438 to 0.410 pJ a bit and the
DFE's share from 0.211 to 0.183 pJ against the clean-clone CI run.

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
from node guesses of the nominal copy, converged to a reltol of 1e-6. With
``--sensitivity`` the same deck without the summers, with one device at a
time at +1 sigma, gives each front-end device's share of the offset. The
summers are left out there, since their inputs draw no DC current. At the
bench's reltol of 2e-3 the shares fell 0.4% short of those of a bench that
held one copy a case in one deck. Converged further they agree within 0.01
mV, and the seeds' offsets and common modes within 1 uV.

4 Results
---------

4.1 Present bench
~~~~~~~~~~~~~~~~~

The offset bench of the clean-clone CI run of commit 38cd66b, on the trim
DACs of 30 uA, the resized summer and the gain stage at 0.775 of vdd, with
the dummy slicer's trim pair off and the skips of section 2.2, read the
figures of the following table (schematic). Offsets are the worst magnitude
over the 16 seeds at the slicer input, with the slicer and seed that it
belongs to, and the front-end figures are at the summer input.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Untrimmed offset, worst (mV)
     - 50.7 (error, seed 3)
     - 49.5 (error, seed 16)
     - 48.3 (error, seed 3)
   * - Untrimmed offset, rms (mV)
     - 17.6
     - 17.8
     - 17.8
   * - Trimmed offset, worst (mV)
     - 2.40 (error, seed 3)
     - 3.95 (error, seed 16)
     - 3.24 (error, seed 15)
   * - Trimmed offset, rms (mV)
     - 1.20
     - 1.59
     - 1.42
   * - Trimmed bisection's reach at the slicer input (mV)
     - 21.0
     - 18.4
     - 22.5
   * - Trim codes, lowest to highest
     - 11 to 47
     - 10 to 50
     - 12 to 46
   * - Slicers failing the result check (``trim_check_failures``)
     - 0 of 48
     - 0 of 48
     - 0 of 48
   * - Share of a move made in the period before a count (%)
     - 1.12
     - 2.36
     - 0.36
   * - Seeds run again with shorter steps
     - 0
     - 0
     - 0
   * - Summer gain, lowest to highest
     - 1.12 to 1.54
     - 0.98 to 1.29
     - 1.20 to 1.67
   * - Front-end offset, rms (mV)
     - 5.20
     - 4.21
     - 5.90
   * - Front-end offset, worst (mV)
     - 9.87 (seed 15)
     - 7.86 (seed 15)
     - 10.98 (seed 15)
   * - CPU of the bench (s)
     - 555
     - 542
     - 553

The untrimmed offsets are about a quarter higher than in the earlier runs,
worst at the error slicers. The summer's tap path, its input common mode
and the trim DACs changed together, and the cause was not isolated. The
earlier runs of this bench follow.

The results at each locked corner are listed in the following table. Each
column comes from a run by hand of the command that ``make offset`` gives
that corner, ``SIGNOFF_CORNER=<corner> python3 benches/offset.py --folder
<folder>``, in the work tree of commit 5cf81f5 with this bench (netlists in
``build/xschem``, schematic). The corners were run one at a time, each with
two ngspice runs side by side. Offsets are the worst magnitude over the 16
seeds at the slicer input, with the slicer and seed that it belongs to. The
front-end figures are at the summer input, at the worse of the two codes.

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
     - 16.4
   * - Trimmed offset, worst (mV)
     - 2.35 (even, seed 1)
     - 2.82 (error, seed 2)
     - 2.52 (even, seed 8)
   * - Trimmed offset, rms (mV)
     - 1.21
     - 1.34
     - 1.34
   * - Trimmed bisection's reach at the slicer input (mV)
     - 23.5
     - 20.4
     - 25.1
   * - Trim codes, lowest to highest
     - 13 to 58
     - 12 to 59
     - 14 to 56
   * - Slicers failing the result check (``trim_check_failures``)
     - 0 of 48
     - 0 of 48
     - 0 of 48
   * - Seeds run again with shorter steps
     - 0
     - 0
     - 1 (seed 6)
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
     - 301
     - 305
     - 323

These runs had the threshold pair of the StrongARM at nfin 16. With the
pair at nfin 18, the offset bench of the clean-clone CI run of commit
6e8a75a read a worst trimmed offset of 3.31 mV at tt, 3.62 mV at ss and
2.52 mV at ff, a worst untrimmed offset of 40.6, 43.0 and 40.8 mV, a reach
of 23.5, 20.4 and 25.1 mV, no failed result check at any corner, and the
same front-end figures (schematic).

With the trim DAC of section 2.5 and the skips of section 2.2 the bench
read the figures of the following table at tt and ss, against the same
clean-clone CI run (runs by hand of ``SIGNOFF_CORNER=<corner> python3
benches/offset.py --folder <folder>``, schematic). The untrimmed offsets
and the front-end figures did not move. At tt 47 of the 48 final codes are
the same and one moved by one, and at ss 34 are the same and 14 moved by
one, where the CI run's shorter skips had left up to 0.8 of a code of the
DAC's move at the decision.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, CI
     - tt, 30 uA DAC
     - ss, CI
     - ss, 30 uA DAC
   * - Untrimmed offset, worst (mV)
     - 40.60
     - 40.60
     - 43.04
     - 43.04
   * - Untrimmed offset, rms (mV)
     - 16.00
     - 16.00
     - 16.27
     - 16.34
   * - Trimmed offset, worst (mV)
     - 3.31 (error, seed 15)
     - 2.53 (odd, seed 3)
     - 3.62 (error, seed 2)
     - 3.62 (error, seed 2)
   * - Trimmed offset, worst of even, odd, error (mV)
     - 1.45, 2.53, 3.31
     - 2.35, 2.53, 2.36
     - 2.00, 2.11, 3.62
     - 2.02, 2.63, 3.62
   * - Trimmed offset, rms (mV)
     - 1.32
     - 1.26
     - 1.56
     - 1.53
   * - Trim codes, lowest to highest
     - 13 to 59
     - 13 to 59
     - 12 to 60
     - 12 to 60
   * - Slicers failing the result check
     - 0 of 48
     - 0 of 48
     - 0 of 48
     - 0 of 48
   * - ``trim_unsettled_pct`` (%)
     - 2.15
     - 0.77
     - 4.45
     - 1.45
   * - Decisions skipped a seed
     - 21
     - 85
     - 21
     - 85
   * - CPU of the bench (s)
     - 324
     - 664
     - 306
     - 780

The trimmed offset meets the specification's 12 mV at every corner. The
untrimmed and front-end figures agree with the earlier runs, whose
measurements are unchanged, except the untrimmed rms at ff, where seeds 10
and 12 ran at 4 ps steps in the earlier run and at 5 ps now. The trimmed
figures moved with the bisection's coarser last interval (0.625 against
0.5 mV at the summer input) and with the final codes that moved (section
2.2).

With ``--memory`` at tt (``SIGNOFF_CORNER=tt python3 benches/offset.py
--memory --folder <folder>``, same tree, 609 CPU s) the error slicer's
hysteresis was 0.38 mV at most (seed 13) and its balance after runs lay up
to 0.57 mV from its trimmed balance (seed 15), at the slicer input. The
staircase resolved no band for any slicer.

4.2 Earlier runs
~~~~~~~~~~~~~~~~

The bench before its result check followed the logic's bracket counted four
decisions a step after three skipped, measured the error slicer's hysteresis
and each front-end device's share in every run, and bisected the trimmed
balance from -8 to +8 mV in five steps. Its results are listed in the
following table. Each column comes from a run by hand of the same command
on the netlists of commit b6298a0 (schematic).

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
   * - Slicers failing the earlier result check
     - 0 of 48
     - 0 of 48
     - 1 of 48 (odd, seed 10)
   * - Share of a code move left at the pause after the first counted
       decision (%)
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

The untrimmed offsets are largest at the error slicers, whose conducting
18-fin threshold pair adds its own mismatch. The settling share of this
table was read 0.7 periods after the first counted decision and understated
what was left at that decision by about 2.5 times (design failure note on
the trim DAC's settling reading).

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
tt, 5.47 mV at ss, 9.95 mV at ff, long code, earlier runs). The shares are
measured only with ``--sensitivity``. Each seed also moves the bias
currents and the gain stage's output common mode, which changes the gain
that each device's share passes through, so the shares do not add exactly.

6 Decision memory
-----------------

6.1 Hysteresis
~~~~~~~~~~~~~~

With the precharge devices of the StrongARM at nfin 3, the error slicer's
balance followed its recent decisions by 1.3 to 6.4 mV at the slicer input
(design failure note on the error slicer's memory). With them at nfin 9 the
bench measures with ``--memory`` the error slicer's hysteresis: its balance
after a run of ones and its balance after a run of zeros, each found by a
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
run on ck0, and the even slicer 20 more. The staircase of section 6.2 bounds
all three. The hysteresis serves no row of the specification, so ``make
offset`` and sign-off run without it.

The worst hysteresis at each corner in the earlier runs, 0.30 to 0.41 mV at
the slicer input, is one interval of the bisections (0.25 mV at the summer
input). At the summer input 13 of the 16 error slicers at tt, 15 at ss and
7 at ff show none, and the others one interval of either sign, +0.25 mV for
eight seeds at ff. The hysteresis is therefore below 0.25 mV at the summer
input, with a hint of a positive one at ff. The run with ``--memory`` at tt
of section 4.1 gave 0.38 mV (seed 13).

The two balances after runs agree within that interval, but their middle
lay up to 0.92 mV (tt), 1.86 mV (ss) and 0.60 mV (ff) from the trimmed
balance at the slicer input in the earlier runs (``run_shift_error_mv``),
and up to 0.57 mV at tt in the run of section 4.1. The trimmed bisection
takes each trial after the trial before it, at levels close to both ck0
slicers' balances. Seed 11's error slicer at ss read a zero at +2 mV at the
summer input in its trimmed bisection and ones down to +0.75 mV after runs
of either sign. A further 12 periods of settling ahead of the trimmed
bisection left both balances unchanged (probe run by hand, schematic). The
cause is not located. An error slicer's offset is known only to within this
shift, which stays well inside the specification's 12 mV.

6.2 Staircase
~~~~~~~~~~~~~

With ``--memory`` the run goes on after the hysteresis with a staircase of
the summer input from +8 mV down to -8 mV and back (8, 4, 2, 1 and 0 mV of
either sign), two decisions a level, for all three slicers. Where a slicer
turns to zero on the way down at a lower level than it turns back to one on
the way up, the gap between those levels is a least bound of its
hysteresis, printed as ``staircase_<slicer>_mv``. A band narrower than the
1 mV steps near zero is not resolved. The option is not part of ``make
offset`` and adds 54 periods a seed with the hysteresis. In a probe run of
seed 8 at tt (earlier bench, schematic) it resolved no band for any of the
three slicers.

6.3 Threshold DAC impedance
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold DAC drives the error slicer's 18-fin threshold pair, where a
low source impedance was once held against kickback. The bench with
``--memory`` at tt was run on the same tree with the DAC of 2.5 kohm
outputs and with the DAC of section 2.5 on all four instances. The results
are listed in the following table (runs by hand of ``SIGNOFF_CORNER=tt
python3 benches/offset.py --memory --folder <folder>``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure at tt
     - 2.5 kohm DAC
     - 30 uA DAC
   * - Error slicer's hysteresis, worst (mV)
     - 0.38 (seed 13)
     - 0.39 (seed 3)
   * - Error slicer's balance after runs from its trimmed balance, worst
       (mV)
     - 1.29
     - 0.89
   * - Staircase bands resolved, any slicer
     - 0
     - 0
   * - CPU of the bench (s)
     - 602
     - 1069

Both hysteresis figures are one interval of the bisection (0.25 mV at the
summer input), and neither staircase resolved a band, so the threshold DAC
needs no lower impedance than the offset DACs and draws the same current.

7 Result check
--------------

No slicer of the 144 failed the result check in the runs of section 4.1.
Every slicer read its F - 1 as zero and its F + 2 as one.

The earlier check counted the final code's one unmeasured neighbour and
passed it within 1/16 of one half. In the earlier runs one slicer of the 144
failed it: the odd slicer of seed 10 at ff. It read its final code 20 as two
ones of four in its fourth step and as four of four in the result check,
where it expected at most half. Between the two counts the other slicers
moved to their final codes, and the odd slicer's balance moves with their
decisions (section 2.2). Such a die would have ended training with
offset_fail, although its trimmed offset is 0.38 mV. In the ff run of
section 4.1 the same slicer ends on code 20 again, reads code 19 as zero
and code 22 as one, and passes.

Counts of one to three ones in four came from 5 slicers at tt, 17 at ss and
4 at ff in the earlier runs, and all of them but seed 10's odd slicer at ff
passed the earlier check. The nine-deck bench of section 8, which counted
one decision a step from each step's own operating point, failed two
slicers at tt under the earlier check on the same netlists.

8 Agreement with the nine-deck bench
------------------------------------

The bench before the single-transient one ran each seed as nine decks, each
from its own operating point: the summer gains with the untrimmed bisection,
one deck for each of the search's seven counts with one decision skipped and
one counted, and the trimmed bisection, at 3 ps steps. It was run by hand at
tt on the same netlists (schematic) and is compared slicer by slicer with
the earlier tt run of section 4.2 in the following table.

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

The bench took 301 CPU s at tt, 305 s at ss and 323 s at ff in the runs of
section 4.1, and 2 min 38 s to 2 min 56 s of wall time a corner on two
cores. A second run at tt with the same figures took 309 CPU s. The bench as
it was before the result check changed took 545.5 CPU s at tt in the same
tree (4 min 37 s), 618.3 s at ss and 667.1 s at ff, and 474, 460 and 492 s
in the earlier runs of section 4.2. A run's CPU time varies by about a tenth
with the machine's load. The plan's 200 CPU s a corner are not reached.

The trim DAC of section 2.5 settles about five times slower, and the skips
that follow it (section 2.2) take a seed from 54 to 129 periods. The bench
then took 664 CPU s at tt (5 min 43 s) and 780 s at ss (6 min 39 s), about
twice the CPU of the clean-clone CI run's 324 and 306 s.

Nearly all of it is device evaluation. A period of one seed's DFE (371
devices of the kit's OSDI model) costs about 190 Newton iterations at 5 ps
steps, whatever the phase, and an iteration about 1.8 ms. The 129 periods
of a seed take about 40 CPU s at tt, and the front-end run and the node
guesses about 14 s a corner. The periods of a seed are
listed by part in the following table, against the earlier bench, with what
each part serves.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Part
     - Earlier
     - Present
     - Serves
   * - Untrimmed bisection
     - 11
     - 11
     - slicer_offset_untrimmed
   * - Zero settles, trim search and result check
     - 47
     - 93
     - slicer_offset_trimmed, the result check
   * - Codes settle and trimmed bisection
     - 12
     - 25
     - slicer_offset_trimmed
   * - Hysteresis of the error slicer
     - 20
     - with ``--memory``
     - no row
   * - Total
     - 90
     - 129
     -

200 CPU s a corner would leave about 34 periods a seed. The untrimmed
bisection is the largest part that can still go, and the search's own path
cannot stand in for it (section 2.3). Without it the bench would take about
250 CPU s a corner. At ff seed 6 stopped with a time step too small and ran
again (three seeds in the earlier runs), which costs the part of each run up
to that point once more.

Holding both bench clocks low through all but the last 6 periods of each
settling interval, with every row kept at its own time, was tried at tt and
ss. It took 19 to 23% off the CPU, because a resting period at 5 ps steps
still costs about half the Newton iterations of a running one, and at ss it
moved one final code by one and the even slicers' worst trimmed offset by
1.8 mV. The clocks therefore run through every period.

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
       at tt, earlier bench)
   * - Only the latch, DAC, summer and input nodes saved
     - About a tenth less CPU at the same iterations
   * - Even and error slicers sharing the first step of each bisection
     - 2 periods a seed
   * - One decision a count, decisions skipped by the size of each move
       (section 2.2)
     - 92 periods a seed for the search and check, set by the trim DAC's
       settling
   * - Hysteresis and staircase only with ``--memory``
     - 20 periods a seed
   * - Front-end device shares only with ``--sensitivity``
     - About 9 CPU s a corner
   * - Hysteresis of the error slicer alone, one decision before each
       trial
     - 20 periods a seed against 50 for all three slicers, with
       ``--memory``
   * - A run that stops with a time step too small quits at its next pause
     - An aborted transient would otherwise run on to its end before the
       seed is run again

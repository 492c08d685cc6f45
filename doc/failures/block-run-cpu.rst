.. ----------------------------------------------------------------------------
.. block-run-cpu.rst    block runs and offset bench against the CI budget
.. ----------------------------------------------------------------------------

Block runs and offset bench against the CI budget
=================================================

Since benches share no results, each of the twelve model and lane benches
makes its own block runs (``benches/characterise.py``), and the planted
fault on the threshold DAC makes three more. At about 72 CPU s a set, these
took some 1,080 of the 7,000 CPU s that CI allows, and CI stood near 6,500.
Three causes were found in the runs' own record (``runs.json``). Four decks
found their first operating point by gmin stepping from nothing, 1,200 to
1,500 Newton iterations, which was most of the two DC sweeps, a third of the
droop run and a fifth of the tap run. The bench clocks of the balance and
tap runs were pulse sources, whose corners are breakpoints after which
ngspice restarts at a tenth of its last step, and those restarts held about
a tenth of the runs' time points. Every deck saved every node, 285 MB in the
small-signal run.

The measures that were kept are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - Measure
     - Runs
   * - First operating point from the front end's, with its nodes renamed
       to the deck's instances, the bias outputs that the deck leaves
       unloaded at vdd, and the retiming loads' nodes from an operating
       point of those loads alone. 8 to 26 Newton iterations at tt, ss, ff
       and the five crossings, except the CTLE sweep at ff_passives_high
       on the long channel, which falls back to gmin stepping as before.
     - CTLE sweep, gain-stage sweep, droop, tap
   * - Source stepping instead of gmin stepping where no guess exists: 570
       iterations against 1,280 (front end), 65 to 81 against 170 to 190
     - Front end's operating point, balance, timing
   * - Bench clocks as B-source tables with the edges of the pulses, both
       low before the first edge
     - Balance, tap
   * - Only the nodes that the deck reads saved (6 to 17% each)
     - Small signal, balance, droop
   * - Two idle bits ahead of the droop pattern instead of twelve, as the
       run starts from its operating point at zero differential
     - Droop

The CPU of each run before and after is listed in the following table, as
the mean of three rounds in which the old and the new code ran side by side
(runs by hand of ``benches/characterise.py``, on a machine shared with other
work). The whole command, Python included, took 74.9 and 69.9 CPU s before
and 56.4 and 54.1 CPU s after. That is 18.5 and 15.8 CPU s less a set, or
about 255 CPU s of CI over fifteen sets.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Run (CPU s)
     - tt long, before
     - after
     - ss short, before
     - after
   * - frontend_op
     - 2.9
     - 1.3
     - 2.1
     - 0.9
   * - frontend_ac
     - 5.2
     - 4.2
     - 4.4
     - 3.7
   * - ctle_sweep
     - 5.4
     - 2.0
     - 3.8
     - 1.9
   * - ctle_droop
     - 11.8
     - 7.0
     - 9.3
     - 7.2
   * - gain_sweep
     - 6.4
     - 3.0
     - 4.8
     - 2.6
   * - slicer_balance
     - 15.0
     - 13.7
     - 15.8
     - 13.2
   * - slicer_timing
     - 3.9
     - 4.1
     - 4.0
     - 4.1
   * - tap
     - 22.0
     - 18.8
     - 23.4
     - 18.4
   * - All runs
     - 72.7
     - 54.1
     - 67.7
     - 51.9

Every number of the block figures was compared before and after at tt on
the long channel, and at ss and ff on the short one. Every balance point,
flip time and aperture is unchanged at tt and ss, and so is every
bisection step. At ff the error slicer's balance at threshold codes 0 and
63 moved by 2.34 and 2.49 mV, to the values that runs with 1 ps steps give
with either clock source: the pulse clocks' runs with 2 ps steps were that
far off. Clock-to-Q moved by 0.13 ps at most, as much as 2 ps runs differ
from 1 ps runs. The clock buffer's delay moved by 0.06 ps (0.3%), where 2 ps
runs differ from 1 ps runs by 0.02 ps. The tap settling shape moved by at most 0.028 of the step, and
at tt 2 ps runs differ from 1 ps runs by 0.036. Tap swings moved by 3 uV,
the sweeps by 25 uV and the responses by less than 1e-4. The droop's depth
at tt on the long channel went from 0.465 to 0.455 on a grid of 0.005, and
2 ps steps give 0.445. A change of 0.01 moves the spread that its fit
minimises by about 0.15%. At ss and ff on the short channel it is
unchanged. With the cells of the planted fault that crosses the error
slicer's threshold pair, at ss on the long channel, the old and new runs
gave the same threshold balances, falling from 223.90 mV at code 0 to
-225.07 mV at code 63.

The attempts that were dropped are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Attempt
     - Result
   * - Balance search started near each copy's own balance, ten steps on
       the same 0.15 mV grid
     - Two periods of twelve saved, but balances moved by up to 1.0 mV
       (threshold code 32 at tt, 2.42 to 3.44 mV). Twelve steps about the
       same starting points moved them the same way, so the balance
       depends on the levels of the earlier decisions, not on the grid.
   * - Balance and tap runs with 3 ps steps
     - A quarter fewer time points, but balances moved by up to 1.3 mV and
       clock-to-Q by 0.28 ps, where 1 ps steps agree with 2 ps within
       0.04 ps
   * - One tap cycle skipped after each code change instead of two
     - Five periods of thirty saved, but the tap swing at codes 32 and 63
       moved by 0.2 mV, as the summer has not settled one cycle after a
       code change
   * - Droop run with 8 ps steps
     - A quarter less CPU, but the depth went to 0.505 and the time
       constant from 198 to 181 ps
   * - Table clocks in the timing run
     - 4% of a 3.8 CPU s run, and the aperture moved from 11.51 to
       11.04 ps (11.07 ps with 1 ps steps)
   * - Only the read nodes saved in the tap and timing runs
     - 3% and 4%
   * - KLU in the small-signal run
     - 11% of a 4 CPU s run (0.4 CPU s) at tt, with the responses within
       1e-5. Each code's operating point would then be solved with KLU,
       which was not tried at the other corners.

The offset bench was left as it is. It took 478 CPU s at tt as a baseline
(``SIGNOFF_CORNER=tt python3 benches/offset.py``, two ngspice runs side by
side), of which the sixteen seed runs took about 28 CPU s each and the
front end about 22 CPU s. A seed's run is 99.6% transient and 92% device
evaluation: 4,748 time points and 17,100 Newton iterations over 90 clock
periods. What was looked at is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Attempt
     - Result
   * - Bench clocks as B-source tables (seeds 2, 8, 10 and 13 at tt)
     - 27% fewer time points and 18% fewer iterations, but the error
       slicer's untrimmed balance of seed 2 moved from 9 to 21 mV at the
       summer input and final codes by up to 8. With 5 ps steps the
       decisions need the short steps after the pulse corners.
   * - Longer steps
     - Not run again: 6 ps moved seven final codes of twelve (*Offset
       bench*, section 2.4).
   * - Fewer saved nodes
     - The run saves 17 nodes a seed already.
   * - Idle before the first decision
     - None: ck0 first rises 20 ps into the run, and the operating points
       ahead of it take 36 iterations together.
   * - Shorter settling between steps
     - None to take: each trim DAC gets 3.3 periods (0.55 ns) after a move
       against 0.54 ns to 99%, and 0.88% (tt) and 2.69% (ss) of a move was
       still left at the first counted decision. The three periods ahead
       of the trimmed bisection follow the move to the final code.
   * - Fewer periods
     - None to take: the ck0 slicers share one input, and their
       bisections, the search and the hysteresis trials fill 90 periods
       (11, 1, 46, 3, 9 and 20). The odd slicer's idle rows do not shorten
       them.
   * - One operating point for all four front-end decks
     - About 4 CPU s a corner, under 1% of the bench

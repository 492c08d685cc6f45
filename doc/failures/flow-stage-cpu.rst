.. ----------------------------------------------------------------------------
.. flow-stage-cpu.rst    flow bench CPU by stage
.. ----------------------------------------------------------------------------

Flow bench CPU by stage
=======================

The flow bench was planned at 600 CPU s and took 943 CPU s and 9 min 11 s
on 2 threads for a routed logic of 5,096 cells (``python3 flow/run.py`` by
hand, ``/usr/bin/time``, on a machine shared with other simulations). The
planted hold fault reruns the whole flow and costs as much again. Each
stage's log from the stock flow gives the user and system time of its own
process, and those times are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Stage (CPU s)
     - Before
     - After
     - Share before
   * - Synthesis (Yosys, ABC and the first database)
     - 17.4
     - 17.4
     - 1.8%
   * - Floorplan, tap cells and power grid
     - 18.6
     - 24.8
     - 2.0%
   * - Placement and its repair
     - 52.7
     - 46.9
     - 5.6%
   * - Clock tree and its repair
     - 18.5
     - 14.0
     - 2.0%
   * - Global routing, pin access 61 of it
     - 85.8
     - 72.5
     - 9.1%
   * - Detailed routing, pin access 63 and passes of 279, 274, 50 and 2
     - 684.6
     - 647.1
     - 72.6%
   * - Fillers, metal fill step and GDS
     - 10.3
     - 10.1
     - 1.1%
   * - Final database, extraction and SPEF
     - 25.2
     - 16.5
     - 2.7%
   * - Timing at two corners, make and Python
     - 30.0
     - 31.6
     - 3.2%
   * - Whole bench
     - 943.1
     - 880.9
     -

The detailed router's first two passes each route every net, and the
later passes repair the 70 and then 6 violations left. They make the
routed layout that every row of the bench reads, and were kept. Every
stage also reads the Liberty files of both corners, about 3 CPU s each,
because the flow's hold repair works at the fast corner.

The stock flow ends each stage with timing, power and clock-skew reports
that no figure reads, and ``SKIP_REPORT_METRICS`` now skips them. That
saves about 34 CPU s, taken from the stages whose work is otherwise
unchanged. The routed database, its DEF, netlist and SPEF are the same as
before apart from their date, and so are all the bench's figures (setup
slack 0.2011 and 0.3838 ns, hold slack 0.0450 and 0.0229 ns at the slow
and fast corners, no routing or antenna violation). The whole bench took
880.9 CPU s and 8 min 40 s. The rest of the difference lies in the
detailed router, which ran the same passes to the same violation counts,
so it is the spread of a shared machine. With the planted hold fault
applied, the bench took 877.0 CPU s and 8 min 40 s and printed hold slacks
of -0.1134 and -0.0726 ns.

The attempts that were dropped are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Attempt
     - Result
   * - Top routing layer M5 instead of M7, which carry no wire
     - The first detailed pass took 338 CPU s against 279, with 955
       violations, and the run was stopped. The router has less room on
       fewer layers.
   * - Allocator settings (a fixed 32 MB mmap threshold and no trimming)
       against the router's 17.5 million page faults
     - The same number of faults, and the detailed router took 751 CPU s
       against 674 without them, with the same passes
   * - No GDS from the bench
     - 2.4 CPU s, and ``make flow`` draws the routed layout from it
   * - Pin access only once
     - The stock global-routing script runs it before routing, and the
       detailed router runs it again on the repaired placement. Neither
       can be left out by a setting.

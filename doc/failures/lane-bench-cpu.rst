.. ----------------------------------------------------------------------------
.. lane-bench-cpu.rst    lane bench over its CPU budget
.. ----------------------------------------------------------------------------

Lane bench over its CPU budget
==============================

In the clean-clone CI run of c71d740 each of the six lane benches took
1,270 to 1,470 CPU s in its ngspice transient alone, against 1,000 s for the
whole bench, and CI as a whole took 11,108 CPU s. Two causes were found in a
6 ns cut of the long-channel deck at ss (runs by hand, schematic).

Every corner of a pulse or pwl source is a breakpoint, and ngspice restarts
after each at a tenth of its last step. The driver's pwl and the two clock
pulses hold about 2,300 corners in 590 UI. In the cut, 2,125 time points
and 7,245 Newton iterations fell to 1,516 points and 5,652 iterations once
data and clocks came from B-source pwl(time, ...) tables, which set no
breakpoints. The edges are the same.

The 24 gearbox flip-flops, whole kit cells, held 576 devices against the
lane's 710. Without them the same cut took 63 s instead of 118 s at equal
iterations. Their pins see only the gates of the input stage, so the bench
now loads each lane output with the devices on D and CLK and the clock's
second inverter, taken from the same kit netlist with their wire loads. The
captured word is read from the lane outputs at each word-clock edge, and a
crossing within 60 ps before or 80 ps after an edge counts as an error.
These are the largest setup and hold times in the kit's sequential Liberty
(RVT, SS) over every data and clock slew.

On the trained codes at tt (runs by hand of benches/lane.py, schematic) the
long lane's transient took 556 CPU s and the short one's 567 s, on a machine
otherwise running five ngspice processes. Both decided every bit right (528
and 536 bits compared), with capture margins of 344 ps setup and 309 ps hold.
The summer eye read 299.6 and 273.7 mV against 300.4 and 275.1 mV in the CI
run of c71d740, and the energy per bit was unchanged at 0.393 pJ (long).
Sharing the block runs and training between the model and lane benches of
one corner and mode removes a further 160 s from each lane bench.

Cost per simulated UI
---------------------

The lane's transient steps at its step limit nearly throughout. At tt on the
long channel (``signoff sim signoff/lane.toml lane_long --corner tt``,
schematic, trained codes 55, 0 and 56) the 590 UI took 12,312 time points at
the 4 ps limit, against 12,292 for the limit alone, with 4.0 Newton
iterations a point. Device evaluation took 85% of the run (226 of
267 CPU s in a rerun of the deck with ngspice's rusage) and factoring and
solving the matrix 8%. The bench took 334.5 CPU s, of which 247.4 s in the
transistor lane. Its cost therefore follows the time points, and neither the
vectors saved nor the post-processing (under 1 s) matter.

The same deck took 266 to 342 CPU s in four runs, and benches with the same
time points 247 to 349 s in the lane, as the load of the shared machine
changed (load average 3 to 7 on 8 cores). Each change was therefore run as a
deck beside a copy of the baseline deck, the two started together, and is
judged by the CPU s of that pair and by Newton iterations, which do not
depend on the load. Its figures were computed by the bench's own functions
from the deck's waveforms. The changes tried are listed in the following
table (tt, long channel, schematic).

.. list-table::
   :header-rows: 1

   * - Change
     - Time points
     - Newton iterations
     - CPU s, change against baseline
     - Figures
     - Kept
   * - None (4 ps limit, every vector kept)
     - 12,312
     - 49,352
     - 266.3
     - as printed
     - 
   * - Only the 28 vectors read saved (.save), ck0 and ck1g5 no longer
       probed
     - 12,312
     - 49,352
     - 341.3 against 342.0
     - identical
     - no
   * - KLU in place of the default solver
     - 12,312
     - 49,346
     - 241.4 against 267.6
     - identical
     - no
   * - Idle of 10 UI instead of 20 (580 UI)
     - 12,104
     - 48,626
     - not paired with the baseline
     - pads' mean 8.36 mV (bench fails at 5 mV)
     - no
   * - Step limit of 5 ps
     - 9,849
     - 42,568
     - 222.0 against 266.3
     - listed below
     - at tt and ss

Saving only what is read cut the memory of the run from 368 to 58 MB and no
CPU time. KLU factored and solved the matrix in 10.8 s instead of 22.2 s,
4.3% of the run. The rest of the difference in its pair was device
evaluation, which in an earlier pair beside a deck on the default solver took
the same time per iteration, so the saving is at or under 5%. Because an
operating point can fail under KLU, it was not kept.

A larger limit in the idle before the pattern or in a settling tail was not
run. The slicers, dividers and demultiplexer clock from the first edge of the
bench clocks, so every slicer regenerates in the idle as it does in the
pattern, and the run has no tail in which no slicer decides: the last
compared bits are read at the last word-clock edges of the run. The idle is
20 of 590 UI, so no limit there could save more than 3.4% of the time
points. The settling time after the pattern's arrival cannot be cut without
cutting the PRBS window, whose 570 bits keep the run of 15 at least 100 bits
from either end (a window of 560 bits does not), so only the idle can be
shortened. An idle of 10 UI saved 1.7% of the time points. The pads' mean
that the bench checks then read 8.36 mV against 1.36 mV, because its 127 UI
window starts at the pad delay counted from the start of the run, not from
the first bit, and so takes in part of the idle. Measured from the first bit
at the pads, the mean over 127 UI is 11.8 mV at tt and 12.9 mV at ss on the
long channel with the 20 UI idle.

A StrongARM regenerates with a time constant of 3.0 ps at tt and 4.1 ps at
ss against 2.4 ps at ff (*Lane stopped on slicer clock edges at ff*). A 5 ps
limit is 0.83 of twice the time constant at tt, the ratio at which ff runs at
4 ps, and 0.61 at ss. The bench now takes 5 ps at tt and ss and 4 ps at ff
and at any corner of another name, and prints its limit. At ss the long
channel took 9,849 time points instead of 12,308 and 39,269 Newton
iterations. The figures that moved are listed in the following table (long
channel, schematic), with a 3 ps run of the tt deck as a reference for the
error of the step itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3 ps
     - tt, 4 ps
     - tt, 5 ps
     - ss, 4 ps
     - ss, 5 ps
   * - Summer eye height (mV)
     - 304.33
     - 302.19
     - 300.51
     - 197.21
     - 197.56
   * - Summer eye width (ps)
     - 73.5
     - 73.5
     - 73.5
     - 71.0
     - 70.5
   * - Eye height, model against transistors (%)
     - 1.65
     - 2.37
     - 2.94
     - 6.61
     - 6.42
   * - Eye width, model against transistors (%)
     - 0
     - 0
     - 0
     - 0
     - 0.71
   * - Latency (UI)
     - 24.413
     - 24.418
     - 24.424
     - 24.966
     - 24.971
   * - Capture setup / hold margin (ps)
     - 344.3 / 309.4
     - 344.1 / 309.4
     - 344.0 / 309.6
     - 350.1 / 299.8
     - 350.4 / 299.7
   * - Energy per bit (pJ)
     - 0.43694
     - 0.43697
     - 0.43706
     - 0.32863
     - 0.32868
   * - err lanes agreeing on the trained threshold (%, of 194)
     - 97.9
     - 99.0
     - 97.9
     - 84.5
     - 84.5

Bit errors (0 in 528), the pad delay and the decisive err figures did not
move. The eye moved by less between 4 and 5 ps than between 3 and 4 ps, and
the trained err agreement by two samples, each decided by a few millivolts.
The tt bench with the 5 ps limit took 282.7 CPU s, 214.9 s of them in the
lane, against 334.5 and 247.4 s before, and the pair of decks 16.6% less. In
CI the limit applies to four of the six lane benches (tt and ss).

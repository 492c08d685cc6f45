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

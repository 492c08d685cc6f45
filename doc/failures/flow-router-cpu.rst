.. ----------------------------------------------------------------------------
.. flow-router-cpu.rst    flow bench over its CPU budget
.. ----------------------------------------------------------------------------

Flow bench over its CPU budget
==============================

The flow bench was planned at 600 CPU s. The logic maps to about 4,700 cells
(420 flip-flops, 384 of them with asynchronous set and reset), and the first
routed runs took 1,146 to 1,622 CPU s on 2 threads (runs by hand of
``flow/run.py``). The detailed router took 750 to 1,116 CPU s of that. Its
first two passes each route every net (about 310 CPU s each), and the passes
after them repair the remaining violations.

A floorplan at 20% utilisation and a placement density of 0.35 cut the
router's first violations and its later passes, and it took 645 CPU s
against 749 at 40% and 0.60. Utilisation of 15% and 25% took more (whole
flows of 1,053 and 1,083 CPU s against 879 at 20%). One thread instead of
two saved 8% of the CPU at twice the wall time, and two were kept. Mixing RVT and LVT cells loaded both Liberty sets at every
stage and was dropped. The bench took 1,160 CPU s in the CI run of 3af29a2,
and a run beside other simulations takes up to about 1,280 CPU s. The
remaining lever is a smaller netlist, which the flow's settings do not give.

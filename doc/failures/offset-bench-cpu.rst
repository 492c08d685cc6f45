.. ----------------------------------------------------------------------------
.. offset-bench-cpu.rst    offset bench over its CPU plan
.. ----------------------------------------------------------------------------

Offset bench over its CPU plan
==============================

The offset bench took 545.5 CPU s at tt, 618.3 s at ss and 667.1 s at ff
against the 200 CPU s a corner that the plan holds for it (runs by hand of
``benches/offset.py`` in one tree, schematic, see the offset bench
document). Nearly all of it is device evaluation at about 190 Newton
iterations a clock period of one seed's DFE, so the cost follows the
periods that each seed simulates. Of its 90 periods the trim search took
46 (seven counts of four decisions, each after three skipped), the error
slicer's hysteresis 20 and the two bisections 20. The front end's device
shares took about 9 CPU s a corner. No row of the specification reads the
hysteresis or the shares.

The search now counts one decision a step and skips 2 to 4 decisions by the
size of the code move ahead of each count. The result check brackets three
codes about the search's result, so one decision a count decides it. Over
the 96 slicers at tt and ss, 89 kept the same final code and 7 moved by one,
each a slicer that had read a step as one to three ones of four. At ff 45 of
48 kept theirs, and two of the three that moved did so with the step limit
of their seeds' runs. The hysteresis and the staircase run only with
``--memory`` and the device shares only with ``--sensitivity``. A seed now
takes 54 periods, and the bench took 301 CPU s at tt, 305 s at ss and 323 s
at ff.

Reading the untrimmed offset from the search's own path, in place of its
11-period bisection, was tried on the slicers of the tt run. It needs the
gain of each slicer's trim pair against its input pair, which varied from
0.33 to 0.49 between slicers, so one ratio would misplace a 40 mV offset by
up to about 8 mV. The bisection stays, and 200 CPU s a corner are not
reached. Without it the bench would take about 250 CPU s a corner.

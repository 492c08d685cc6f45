.. ----------------------------------------------------------------------------
.. offset-trimmed-range.rst    trimmed bisection stopped short of the limit
.. ----------------------------------------------------------------------------

Trimmed bisection stopped short of the offset limit
===================================================

The offset bench measured each slicer's balance after trim by a bisection
from -8 to +8 mV at the summer input in five steps. A balance within two
0.5 mV intervals of either end is refused, so the bench measured at most
7 mV there, 7.6 mV at the slicer input through the lowest summer gain at ss
(1.09) and 8.8 mV through the lowest at tt (1.25). The specification allows
12 mV at the slicer input. A slicer trimmed to a residual between those
figures would have stopped the bench with a balance at the end of its range
instead of being measured against the limit.

The bisection now covers -20 to +20 mV in six steps, with a last interval of
0.625 mV. It measures a balance up to 18.75 mV at the summer input, 20.4 mV
at the slicer input at ss and 23.5 mV at tt (runs by hand of
``benches/offset.py``, schematic, see the offset bench document). The bench
prints that reach through the lowest summer gain of its seeds as
``trimmed_reach_mv``. The step costs two clock periods a seed.

.. ----------------------------------------------------------------------------
.. odd-dac-dummy-load.rst    odd trim DAC slowed by the dummy slicer
.. ----------------------------------------------------------------------------

Odd trim DAC slowed by the dummy slicer
=======================================

After the trim DACs went to 30 uA or less (see *Trim DACs over their
current plan*), a code step settled into one slicer with a time constant of
2.3 clock periods at tt and 3.0 at ss, but the odd DAC took 3.8 and 5.0.
The offset bench sets its skipped decisions for the slowest DAC, so a
seed's transient grew from 54 to 129 periods and the bench from about 320
to 640 to 780 CPU s a corner, about 1,100 CPU s more over a CI run.

Cause
-----

``spice/dfe.sp`` fed the dummy slicer on ck180 from the odd DAC, as the odd
slicer is fed. The dummy is there for the clock load of ck180, and its
decisions go nowhere, so its trim pair only doubled the odd DAC's load.

Fix
---

The dummy's trim gates are on vss, so its trim pair is off. Its clock load
and its load on the odd summer's output are those of a slicer as before.
The offset bench's skips for the search are set for 3.2 periods (13, 10, 8,
6 and 4), and its final settling for 9 periods. With the result check's two
counts at 6 and 7 skips as well, the bench at ss failed the check for one
error slicer of 48 (seed 1), which read F - 1 the wrong way after a 2-code
move, so those two counts keep 9 and 11. That bench read no check failure,
a trimmed worst of 3.95 mV (error slicer, seed 16, against 3.93 mV with the
longer skips) and 544 CPU s against 638 s for the longer skips under a
similar machine load (``SIGNOFF_CORNER=ss python3 benches/offset.py``, run
by hand, schematic).

Holding the bench clocks low through the settling intervals was tried
first and took only 19 to 23% off (see *Offset bench clocks rested while
the trim DACs settle*).

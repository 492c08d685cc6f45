.. ----------------------------------------------------------------------------
.. offset-dac-settling-reading.rst    trim DAC settling read after the decision
.. ----------------------------------------------------------------------------

Trim DAC settling read after the decision
=========================================

The offset bench printed the share of a trim code move still left at the
first counted decision of each count (``trim_unsettled_pct``) as the DAC's
change from the first counted decision to the last, each read at its pause.
Those pauses come 0.7 and 3.7 clock periods after the first counted edge,
so the figure was what remained 0.7 periods after that decision. With the
DAC's settling time constant of 0.7 periods at tt and about 1.1 at ss, that
is 0.37 and 0.53 of what was left at the decision, and the 0.88% at tt and
2.69% at ss printed then (four decisions a count after three skipped) stood
for about 2.4% and 5% there. At ss that is about 0.8 of a code of a 16-code
move on the first decision of the count, not the 0.4 of a code that the
offset bench document stated.

The bench now reads each DAC at the pause a period ahead of a count's first
decision and at that decision's own pause, 0.3 periods before and 0.7 after
its edge, and prints the share of the move made between the two. For a DAC
that settles with one time constant of 0.7 to 1.1 periods this lies within
0.8 to 1.2 times the share left at the edge. The skipped decisions are now
set for each move (offset bench document, trim search). In the runs by hand
at tt and ss (``benches/offset.py``, schematic) the largest move made in
that period was 0.15 and 0.27 of a code, both at odd slicers, whose DAC also
drives the dummy slicer.

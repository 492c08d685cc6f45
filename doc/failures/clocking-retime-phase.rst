.. ----------------------------------------------------------------------------
.. clocking-retime-phase.rst    retimed streams on opposite phases
.. ----------------------------------------------------------------------------

Retimed streams on opposite phases
==================================

With one flop on the opposite phase for every slicer output, the even and
error streams change on ck180 and the odd stream on ck0. Every edge of the
3 GHz clock comes from one phase, so a single divider can centre its edges
on only one of the two groups. Clocked from ck0, the 3 GHz edges would land
within a few picoseconds of the odd stream's own edges. The conflict was
found while laying out the timing of the demultiplexer, before the first
simulation.

The even and error streams now take a second flop on ck0, so all three
streams change on ck0 and the 3 GHz divider toggles on ck180. Each even
bit then reaches the demultiplexer together with the odd bit after it, so
every lane group is eight consecutive bits with an even bit first. The
typical-corner testbench gives 81 ps of setup window and 82 ps of hold
window at the 3 GHz latches.

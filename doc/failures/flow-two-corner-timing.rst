.. ----------------------------------------------------------------------------
.. flow-two-corner-timing.rst    fast-corner hold timed on slow arcs
.. ----------------------------------------------------------------------------

Fast-corner hold timed on slow arcs
===================================

The flow bench first timed both corners in one OpenROAD process with
``define_corners slow fast``. OpenSTA then mapped the fast Liberty's XOR and
XNOR timing arcs onto the slow ones (warning STA-1111), so those cells were
timed with slow delays at the fast corner. That flatters hold there, where
the shortest paths matter. ``flow/measure.tcl`` now times each corner in a
process of its own, with only that corner's Liberty loaded, on the routed
database, its SDC and the parasitics extracted by the flow.

.. ----------------------------------------------------------------------------
.. lane-operating-point-clocks.rst    lane operating point failed
.. ----------------------------------------------------------------------------

Lane operating point failed
===========================

The first transistor lane run stopped at the operating point with every node
of the retiming flops at nan. Both bench clocks started low, so ck0 and
ck180 were equal at time zero and each clocked-inverter latch had both of its
transmission paths off, leaving nodes with no DC path. The bench now starts
ck180 high, the complement of ck0, as the two clocks are in operation. The
operating point then converges by gmin stepping in about 7 s.

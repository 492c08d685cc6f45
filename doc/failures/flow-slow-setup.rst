.. ----------------------------------------------------------------------------
.. flow-slow-setup.rst    logic setup missed at the slow corner
.. ----------------------------------------------------------------------------

Logic setup missed at the slow corner
=====================================

The first routed logic missed setup at the slow corner by about 0.80 ns of
the 1,333 ps word clock, with the 5% derate. The worst path runs through
the threshold search's compare chain in ``rx_training`` (the ones count
against a thousandth of the flagged count, then the level compare, into
thr_code). Synthesis had mapped its adders onto the kit's full-adder cells
in RVT, which form ripple chains.

With ``ADDER_MAP_FILE`` left empty, ABC maps the adders against the clock
period, and the miss fell to 0.15 ns. The ABC delay target had been empty
at first too, because the flow reads the period from ``set clk_period`` in
the SDC and the first SDC named it otherwise. The flow now maps to the LVT
cells (``ASAP7_USE_VT = LVT``), like the lane's own devices, and setup at
the slow corner holds (``make flow``, routed layout). The RTL was not
changed. A mix of RVT and LVT cells gave the same timing but loaded both
Liberty sets at every stage and took 1,622 CPU s.

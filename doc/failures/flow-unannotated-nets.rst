.. ----------------------------------------------------------------------------
.. flow-unannotated-nets.rst    driven nets timed without parasitics
.. ----------------------------------------------------------------------------

Driven nets timed without parasitics
====================================

The flow bench times each corner on the routed database and the SPEF that
the flow extracts from it. OpenSTA printed a count of unannotated drivers
in each timing log (``report_parasitic_annotation``), but no figure read
it. A net that the SPEF leaves out is timed as an ideal wire with its pin
loads only, so a stale or partial SPEF would have flattered setup and hold
at both corners and passed without a message.

In the routed logic 42 drivers are unannotated, and none of them has a
load. They are the host data inputs that the register map leaves unused
(``reg_write_data`` bits 6, 7, 14, 15 and 22 to 31) and the clock tree's
dummy loads (``clkload*``). ``flow/measure.tcl`` now lists every
unannotated driver with the load count of its net, where an output port
counts as a load. ``flow/figures.py`` fails the bench when one of them has
a load, when a driver is annotated for only part of its loads, or when the
report is missing or its count disagrees with its list.

With the net of one flop output (``u_gearbox.first_err[0]``) or of one
output buffer (port ``word[13]``) removed from the routed SPEF, the bench
fails and names the driver (runs by hand of ``flow/measure.tcl`` and
``flow/run.py`` on the routed database of ``python3 flow/run.py``).

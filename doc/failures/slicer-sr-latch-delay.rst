.. ----------------------------------------------------------------------------
.. slicer-sr-latch-delay.rst    sr latch too slow into the tap load
.. ----------------------------------------------------------------------------

SR latch too slow into the tap load
===================================

The first cut of the slicer used a plain NAND SR latch behind the StrongARM,
with each output loaded by 3 fF and a retiming inverter of nfin 4. At the slow
corner with a 20 mV input the q/qb crossing came 58 to 69 ps after the clock
edge, although the StrongARM itself decided in 20 to 24 ps.

The rising output was lifted by one PMOS, but the falling output could only
discharge through its two-high NMOS stack, which waits for the rising output
and for the losing StrongARM output to recover from its common-mode dip. The
two outputs therefore switched one after the other.

A small inverter now turns each StrongARM output into an active-high set or
reset, which drives an NMOS pull-down (nfin 12) on the opposite output, so q
and qb switch together. The NAND devices stay as keepers for the precharge
phase, with the feedback PMOS cut to nfin 1 so that it barely opposes the
pull-down. With the same StrongARM the crossing fell to 39 ps at the slow
corner, and to 32.7 ps after the final sizing.

.. ----------------------------------------------------------------------------
.. summer-input-zeroing.rst    summer input zeroing behind a source impedance
.. ----------------------------------------------------------------------------

Summer input zeroing behind a source impedance
==============================================

A 16-fin PMOS and 4-fin NMOS transmission gate between inp and inn left
78 mV of a 150 mV input at the main-pair gates when driven through 300 ohm
a side, a stand-in for the gain-stage loads. At an input common mode of
0.50 V the NMOS half has 0.2 V of gate drive and the PMOS half about
650 ohm, which is the same order as the source. A residual that large hides
the slicer offset during the trim search, and reaching 1 mV would take a
switch of several hundred fins on the gain-stage output.

The main pair now takes its gates (gp, gn) through 16-fin PMOS series
switches that open when zero is asserted, with 100 kohm resistors from
inp and inn that hold the gate common mode. The short between gp and gn
then works against the 100 kohm resistors instead of the source, and the
residual is 1.4 mV at the summer output (0.6% of the input) at every
corner. The series switches place a pole near 50 GHz with the 3 fF gate,
and the main-path bandwidth stays above 29 GHz at ss.

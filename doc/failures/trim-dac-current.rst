.. ----------------------------------------------------------------------------
.. trim-dac-current.rst    trim DACs over their current plan
.. ----------------------------------------------------------------------------

Trim DACs over their current plan
=================================

Each of the four trim DACs drew 118 to 161 uA at tt over its 64 codes and
up to 212 uA at ff, against 15 uA in the plan. Its R-2R ladders (2R legs of
24.25 kohm and the bit drivers, R of 12.5 kohm) had been scaled to about
2.5 kohm at each output against the slicer's kickback, and a divider of
4.47 and 15.19 kohm at each output set the 0.50 V common mode and the
150 mV full scale. The divider alone took 90 of the 125 uA at mid-scale.
The 20 fF on the trim and threshold gates inside the StrongARM now hold the
kickback, and the slicer memory did not move with the DAC outputs driven
from 1 kohm (design failure note on the error slicer's memory).

The ladders are now 4.5 times the old values, and the divider is replaced
by a pull-up of 73.7 kohm at each output and a shunt of 39.4 kohm between
the outputs. The two ladders always sum to the same common mode, so the
shunt carries the difference alone and only the pull-ups carry current to
lift the common mode. Common mode, full scale and step agree with the old
DAC within 0.2 mV, 0.3 mV and 0.3% at tt, ss and ff. The DAC draws at most 21.3 uA at tt,
17.1 uA at ss and 28.0 uA at ff, and at most 25.7 uA at the crossings
(ff_hot_low). A plain 7.1 times scaling of the old DAC would have given the
same current with 1.6 times the output resistance.

The outputs sit at 12.2 kohm differential, so a code step settles with a
time constant of 2.3 clock periods into one slicer at tt and 3.0 at ss, and
3.8 and 5.0 for the odd DAC, which drives the dummy slicer as well. A
full-scale step of the odd DAC at ss leaves 0.09 of a code after the
logic's 4 words. The offset bench skips 6 to 20 decisions ahead of each
count in place of 2 to 4, which doubles its CPU.

All figures are from probe runs by hand of the DAC netlist with its slicer
loads (schematic).

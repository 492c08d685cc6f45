.. ----------------------------------------------------------------------------
.. lane-bring-up-bridge-delay.rst    behavioural slicer decided 1 ns late
.. ----------------------------------------------------------------------------

Behavioural slicer decided 1 ns late
====================================

On the behavioural lane every bit was received without error, yet the summer
eye measured at the slicer clock edges was closed by 500 mV. The even
slicer's decisions matched the sent bits six clock periods after the summer
samples that should have made them. XSPICE's adc_bridge defaults to 1 ns
rise and fall delays, so every digital input of the behavioural slicer and
clocking arrived 1 ns late. The bridges now state 1 ps delays. The eye
function itself was right: it labels each summer sample with the bit that
the slicer actually decided.

.. ----------------------------------------------------------------------------
.. loss-sweep-sampling-phase.rst    training stopped by the model on lossy channels
.. ----------------------------------------------------------------------------

Training stopped by the model on lossy channels
===============================================

The first loss sweep cut the long route's ladder to length, so its delay
grew with its loss. From 24 dB (1.5 ns) no point trained. The model's
sampling-phase rule looks for the isolated one within 20 UI of its launch,
and the pulse arrived 19.3 UI after it, so the rule raised at the first CTLE
code of the search and the training run stopped with no flag and no codes.
The cause was the delay, not the loss.

The sweep now scales the loss terms of the long route's ladder and keeps its
18 sections and 1 ns of delay (``make loss-sweep``). Points then train up to
32 dB in the short mode and 28 dB in the long mode. Beyond that the same rule
raises at the lowest code of the mode (48 or 56), whose isolated one no
longer rises above half its height. That point is not fixed. The rule must
give a phase or a zero score for every code, so that any channel ends
training in a defined state, and the datasheet lists those points as open.

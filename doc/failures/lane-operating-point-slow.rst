.. ----------------------------------------------------------------------------
.. lane-operating-point-slow.rst    lane operating point failed at ss
.. ----------------------------------------------------------------------------

Lane operating point failed at ss
=================================

With the retiming latches holding their state as charge, the lane's
operating point converged at tt only with a 1 Gohm shunt on every node. In
the first CI run the long-channel lane at ss failed its operating point
(gmin and source stepping both failed, every node at nan, reported at the
reference input), and at ff the transient stopped at 26.8 ns with a time step
too small at the same node. The reference input was an ideal 20 uA source
into a diode with no other load on its line. The shunt is now 100 Mohm,
which converged by gmin stepping alone at ss, and the bench's reference has
1 Mohm of output resistance and 1 pF on its line.

With those changes the long channel at ff still stopped at 7.5 ns with a
time step too small. Raising the Newton iteration limit of a time point
from 10 to 50 (itl4) let a 12 ns run pass, but the full CI run stopped at
7.5 ns again, so those rows stay pending. Two further attempts were made by
hand on the CI deck. With abstol 1e-10 and chgtol 1e-15, ngspice stopped at
7.49 ns without any message, and linearize padded every waveform out to the
stop time; the lane bench now reads the transient's own last time point and
fails such a run. With reltol 1e-3 and itl4 50 the full run finished: 0
errors in 640 bits, a summer eye of 30 mV and 31 ps, 674 CPU s for the main
run. Whether the tighter tolerance fits the CPU budget at every corner is
not known yet.

.. ----------------------------------------------------------------------------
.. lane-slicer-regeneration-step.rst    lane stopped on slicer clock edges at ff
.. ----------------------------------------------------------------------------

Lane stopped on slicer clock edges at ff
========================================

The long-channel lane at ff stopped with a time step too small at 7.5 ns,
and reruns with the bench clocks moved by under a picosecond stopped at
other times or ran through. ngspice named node iref every time, but that is
only the first free node of the deck: with the lane's instance written first
the same stop named inp, and in smaller decks it named the first inner node
of whichever block came first. Every stop came 27.5 ps after a rising edge
of ck0, as the even data and error StrongARMs evaluate, just after a step of
4.5 to 5 ps had been accepted across the slicer clock's edge. The
cross-coupled pair of the StrongARM regenerates with a time constant of
2.4 ps at ff, against 3.0 ps at tt and 4.1 ps at ss (setb less resetb
growing from 5 to 100 mV on a 1 mV input). A trapezoidal step h turns the
pair's node capacitance into 2C/h, which meets its regenerative gm at
h = 2τ, 4.8 ps at ff. The 5 ps limit therefore reached a singular Newton
matrix at ff alone. Newton diverged on that step, and none of the shorter
retries converged.

The gearbox flip-flops that now load the lane's outputs come from the kit's
netlist with no wire load and no junction area on any net, so their latches
regenerate faster still. With them, ff runs at a 3 ps limit stopped at
0.47 ns and a tt run at 5 ps at 0.51 ns, each just after a step across one
of their latches. With 0.15 fF and the junction areas of the cells on every
net of the flip-flops, ff runs at 5 ps and 3 ps ran through.

A second cause stopped runs once the step was short enough. The codes, zero
and reset were ideal voltage sources on gates, whose branch current is only
the gates' displacement current. ngspice holds a branch current to abstol
(1 pA) plus reltol of itself, and that current grows as a step is cut, so a
cut step never converged again. A 2.5 ps run with ideal code sources stopped
at 55.8 ns naming vc_ofr5#branch, as an earlier tt run on another channel
had named vc_zero#branch.

The lane's steps are now limited to 2.5 ps, a little over half of 2τ at ff.
Each code bit, zero and reset drives its gates through 2.2 kohm to its rail,
the on-resistance of the kit flip-flop's output devices (1.9 to 2.7 kohm at
tt), as the logic will drive them. The options are reltol 2e-3, vntol 1e-5
and rshunt 1e8 at every corner and channel, and the Newton limit of 50
iterations added under *Lane operating point failed at ss* is gone.

The runs below were made on the long-channel deck while the cause was found,
before the gearbox flip-flops were added, each of 700 UI and with the bench
clocks moved by 0 to 0.9 ps between runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step limit
     - Limit over 2τ
     - Code inputs
     - Runs
     - Stopped
   * - ff
     - 6.5 ps
     - 1.35
     - 2 kohm to the rail
     - 1
     - 1
   * - ff
     - 5 ps
     - 1.04
     - ideal, 1 kohm in series or 2 kohm to the rail (two runs without the
       complement loads)
     - 12
     - 6
   * - ff
     - 4 ps
     - 0.83
     - 2 kohm to the rail
     - 2
     - 0
   * - ff
     - 2.5 ps
     - 0.52
     - 2 kohm to the rail
     - 3
     - 0
   * - ff
     - 2.5 ps
     - 0.52
     - ideal
     - 1
     - 1, on a code branch
   * - tt
     - 8 ps
     - 1.33
     - 2 kohm to the rail
     - 1
     - 1

With the 2.5 ps limit and the code drive above, the lane ran 700 UI with no
error at tt, ss and ff on both channels (632 bits compared on the long
channel, 640 on the short), on the trained codes and with the flip-flops as
the kit gives them. Each run took 1,120 to 1,300 CPU s for the transistor
lane alone, over its 700 s budget. A tt run of the same deck at 5 ps with
wire-loaded flip-flops took 918 CPU s, and at 2.5 ps 1,256 CPU s.

The bench now gives the kit's flip-flops the junction areas of the project's
cells and a wire load on every net, and steps at up to 4 ps. The clean-clone
CI run then carried PRBS with no error at every corner on both channels, and
each lane bench took 898 to 996 CPU s.


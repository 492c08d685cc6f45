.. ----------------------------------------------------------------------------
.. dfe_loop.rst    first-tap loop timing with nominal and doubled wire loads
.. ----------------------------------------------------------------------------

DFE first-tap loop
==================

The DFE is half rate with direct feedback of its first tap. The SR latch of
each data slicer drives the tap pair of the other phase's summer, so a
decision taken on one slicer clock edge must reach the other summer and
settle there before that summer's slicer samples, one UI (83.3 ps) later.
Nothing retimes the tap, so the loop time is the slicer's clock-to-output,
the tap pair's switching and the summer's settling in series. The
specification asks for this path to be rerun with every wire load doubled,
and finding R3 of the design review asks for its loop time at tt and ss.

Every figure in this document comes from ngspice runs of the schematic
netlists with estimated wire loads. No analog layout is drawn on ASAP7. The
runs are named with each table.

1 Testbench
-----------

The ``dfe_loop`` bench (``benches/dfe_loop.py``, a command bench of
``signoff/lane.toml``) holds two copies of the feedback path. Each copy
contains the parts listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Part
     - Netlist and drive
   * - Gain stage
     - ``xcc_amp`` with its own ``bias`` cell from 20 uA. Its input is
       driven by the bench through the second CTLE stage's output network
       (395 ohm to each input and 680 ohm across, times rscale), at the
       CTLE's output common mode taken from an operating point of the front
       end at the same corner (0.364 V at tt, 0.346 V at ss, 0.369 V at ff).
   * - DFE
     - The whole ``dfe`` subcircuit of ``spice/dfe.sp``: both summers, the
       even data and error slicers, the odd data slicer, the dummy and the
       four DACs. Tap code 63, offset and threshold codes 32, zero low.
   * - Slicer clocks
     - ``clk_buf`` driven from bench clocks ck0 and ck180 through 50 ohm
       with 15 ps edges. ck180 is moved 4 ps early in one copy and 4 ps late
       in the other.
   * - SR latch loads
     - The elements of ``spice/demux.sp`` that touch the latch outputs: the
       first retiming flop of each slicer and the complement load, clocked
       from the divider side of ``clk_buf``.

Every resistor carries rscale, every capacitor cscale, and every net the wire
load of its cells (cwire times cscale). The doubled runs set cwire to
0.30 fF, which doubles the wire load of every net.

The bench source levels are set in a DC run of one copy with the clocks at
rest. It sweeps the source and reads both summers with the even latch
output held at one and the odd at zero, and so finds the level at which a
settled summer reads +20 mV with its tap from a one and -20 mV with its tap
from a zero. The latch outputs are held by sources in this run only, because
a latch left to the operating point settles at its balance point. The
transient then drives each bit at the level of its value, with 20 ps edges
centred between bench clock edges, and starts from the first bit's state.
At the sampling edges the summer falls short of the DC run's 20 mV, by up
to 4.2 mV at tt and ff on the cells with nfin 9 precharge in the StrongARM.
A first transient therefore reads the mean sample of the decided ones and of
the decided zeros, each level is moved by its shortfall over the transfer's
slope there, and the figures come from a second transient at the moved
levels.

A tap step is measured where the pattern holds the bits b, not b, b, b, b, b,
b. The third b is decided on a 20 mV input, against the opposite decision two
bits earlier. The tap of its own summer has not moved for three bits, since
the other slicer decided b both times, and its input has held for 125 ps, so
the summer is settled at the sampling edge. The tap step then lands in the
other summer, whose input holds until its sample two bits later. The patterns and the
events that they hold are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 36 40

   * - Copy
     - ck180
     - Pattern, first bit on ck0
     - Events (bit, loop, polarity)
   * - early
     - -4 ps
     - 1011111 1011111 1 0100000
     - 3 odd to even 1, 10 even to odd 1, 18 even to odd 0
   * - late
     - +4 ps
     - 1011111 1 0100000 0100000
     - 3 odd to even 1, 11 odd to even 0, 18 even to odd 0

Moving ck180 early shortens the even-to-odd loop, and moving it late
shortens the odd-to-even loop. Each loop therefore runs both polarities at
the skew that shortens it and one polarity at the skew that lengthens it.

2 Figures
---------

The sampling edge of a slicer is the rising crossing of vdd/2 at its clock
pin (``cks0`` or ``cks180``, the slicer side of ``clk_buf``). The figures
are defined in the following table. Each is the worst over the six events,
or over every bit for the eye.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - ``timing_margin_ps``
     - Receiving slicer's sampling edge less the 95% settling time of the
       tap step, least of all events.
   * - ``loop_time_ps``
     - Deciding slicer's sampling edge to the 95% settling time, largest.
   * - ``clock_to_output_ps``
     - Deciding slicer's sampling edge to its SR output ``q`` crossing
       vdd/2, largest.
   * - ``tap_settle_ps``
     - 10% point of the tap step to its 95% settling time, largest.
   * - ``latch_to_settle_ps``
     - SR output crossing to the 95% settling time, largest.
   * - ``eye_mv``
     - Least summer output at the sampling edges of ones less the largest at
       those of zeros, bits 1 to 21 of both copies, tap on.
   * - ``decision_input_mv``
     - Deciding summer's output at its sampling edge, least magnitude.
   * - ``residual_mv``
     - Receiving summer's output at its sampling edge less its settled
       value, largest magnitude.

The tap step runs from the receiving summer's output at the deciding edge to
its output at its own sampling edge two bits later, where neither its input
nor its tap has moved since. The 95% settling time is the end of the last
excursion outside 5% of the step around that settled value that begins
before the receiving sampling edge. A summer still moving at that edge
therefore gives a negative margin, and the kick of the receiving slicer
after its own edge is left out.

3 Results with nominal and doubled wire loads
---------------------------------------------

The figures at each corner are listed in the following table, as nominal
(0.15 fF) / doubled (0.30 fF) / change. They come from
``signoff sim signoff/lane.toml dfe_loop --corner tt`` and the same with
``--corner ss`` and ``--corner ff``, each of which runs the bench at cwire
and at 2·cwire (schematic).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - Timing margin (ps)
     - 46.68 / 44.08 / -2.60
     - 33.22 / 28.62 / -4.60
     - 54.11 / 52.76 / -1.35
   * - Margin, even to odd (ps)
     - 46.68 / 44.09 / -2.59
     - 33.22 / 28.65 / -4.57
     - 54.11 / 52.76 / -1.35
   * - Margin, odd to even (ps)
     - 46.68 / 44.08 / -2.60
     - 33.24 / 28.62 / -4.62
     - 54.13 / 52.80 / -1.33
   * - Loop time (ps)
     - 32.66 / 35.28 / +2.62
     - 46.34 / 50.82 / +4.48
     - 25.36 / 26.63 / +1.27
   * - Clock to SR output (ps)
     - 24.69 / 26.87 / +2.18
     - 33.27 / 36.69 / +3.42
     - 19.25 / 20.51 / +1.26
   * - SR output to 95% (ps)
     - 12.30 / 13.01 / +0.71
     - 18.94 / 20.53 / +1.59
     - 9.52 / 10.04 / +0.52
   * - Tap step 10% to 95% (ps)
     - 10.53 / 11.02 / +0.49
     - 16.73 / 18.16 / +1.43
     - 8.23 / 8.33 / +0.10
   * - Summer eye (mV)
     - 31.59 / 31.36 / -0.23
     - 39.46 / 39.67 / +0.21
     - 30.97 / 30.26 / -0.71
   * - Decision input, least (mV)
     - 18.25 / 18.33
     - 19.76 / 19.85
     - 18.07 / 17.91
   * - Tap step (mV)
     - 242.1 / 242.3
     - 236.1 / 236.4
     - 219.2 / 219.5
   * - Residual at the sampling edge (mV)
     - 3.33 / 3.41
     - 0.91 / 1.41
     - 3.75 / 3.86

The margin is positive at every corner with either wire load, so
``dfe_timing_margin`` and its doubled stretch row are met. Doubling every
wire load costs 4.6 ps of margin at ss, 2.6 ps at tt and 1.4 ps at ff, and
the loop time grows by about the same amount. The clock to SR output grows by 1.3
to 3.4 ps and the SR output to 95% by 0.5 to 1.6 ps, so most of the loss lies
in the slicer, whose StrongARM and SR latch nodes all carry the doubled load.
The least margin with doubled wires is 28.6 ps at ss, three times the 9 ps
that the architecture keeps (*12 GBd NRZ Receiver Lane: Architecture*,
section 4).

The clock-to-output and SR-output-to-95% rows do not add up to the loop
time, because their worst cases come from opposite polarities. A falling
``q`` crosses vdd/2 4 to 6 ps after a rising one, but the tap pair is driven
by ``q`` and ``qb`` together, and the loop time of the two polarities differs
by under 1 ps.

The eye in this bench is set by its 20 mV drive. It is at most 40 mV, less
what the sampling slicer's own kick and the residual of the tap step take off
the least one and the largest zero. After a full-scale tap step the summer
stands 3 to 4 mV past its settled value at the sampling edge at tt and ff,
against 1 mV at ss, so the eye is 31 to 32 mV there against 39.5 mV at ss.
Doubled wire loads move the eye by under 1 mV. This eye is not the lane's
summer eye, which the lane benches measure on a PRBS through the channel.

4 Loop time against the budget
------------------------------

The architecture budgets the loop at ss with a 20 mV input (*12 GBd NRZ
Receiver Lane: Architecture*, section 4). The budget and the measured figures
are listed in the following table (schematic, runs as in section 3). The
budget's first two steps together are compared with the clock to SR output,
and its tap step with the SR output to 95%.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Step
     - Budget at ss
     - ss
     - ss, doubled
     - tt
   * - Clock edge to decision, SR latch and tap switch (ps)
     - 28 + 17
     - 33.3
     - 36.7
     - 24.7
   * - Tap to 95% at the summer output (ps)
     - 25
     - 18.9
     - 20.5
     - 12.3
   * - Loop time, clock edge to 95% (ps)
     - 70
     - 46.3
     - 50.8
     - 32.7
   * - Margin before the next sampling edge, 4 ps skew included (ps)
     - 9 or more
     - 33.2
     - 28.6
     - 46.7

The loop closes in 32.7 ps at tt, inside the 60 ps that the architecture
allows there, and in 46.3 ps at ss.

5 Loops and skews at the slow corner
------------------------------------

Each event at ss is listed in the following table, as nominal / doubled wire
load (schematic, ``signoff sim signoff/lane.toml dfe_loop --corner ss``).

.. list-table::
   :header-rows: 1
   :widths: 10 8 14 8 15 15 15 15

   * - Copy
     - Bit
     - Loop
     - q
     - Input (mV)
     - Clock to q (ps)
     - Loop time (ps)
     - Margin (ps)
   * - early
     - 3
     - odd to even
     - rises
     - +20.1 / +20.1
     - 26.9 / 29.8
     - 45.9 / 50.3
     - 41.5 / 37.0
   * - early
     - 10
     - even to odd
     - rises
     - +19.9 / +20.0
     - 27.1 / 29.9
     - 45.7 / 50.2
     - 33.7 / 29.2
   * - early
     - 18
     - even to odd
     - falls
     - -19.8 / -19.9
     - 33.2 / 36.7
     - 46.2 / 50.8
     - 33.2 / 28.6
   * - late
     - 3
     - odd to even
     - rises
     - +19.8 / +19.9
     - 27.1 / 29.9
     - 45.6 / 50.2
     - 33.8 / 29.2
   * - late
     - 11
     - odd to even
     - falls
     - -19.8 / -19.8
     - 33.3 / 36.7
     - 46.1 / 50.8
     - 33.2 / 28.6
   * - late
     - 18
     - even to odd
     - falls
     - -20.2 / -20.2
     - 33.0 / 36.5
     - 46.3 / 50.8
     - 41.0 / 36.6

The loop times of all six events lie within 0.7 ps of each other, and the
8 ps between the skews falls on the margin alone.

6 Mid-scale tap
---------------

In the lane benches' CI run the trained tap is code 0 at every corner, so
full scale is more than the loop carries today. The same bench at tap code 32
gives the figures in the following table, as nominal / doubled wire load
(schematic,
``python3 benches/dfe_loop.py --corner tt --tap 32``, the same with
``--corner ss``, and each again with ``--cwire 0.30e-15``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - Timing margin (ps)
     - 50.24 / 47.86
     - 39.65 / 35.86
   * - Loop time (ps)
     - 29.14 / 31.46
     - 39.72 / 43.52
   * - Clock to SR output (ps)
     - 24.28 / 26.45
     - 33.01 / 36.45
   * - Tap step 10% to 95% (ps)
     - 7.07 / 7.44
     - 9.89 / 10.62
   * - Summer eye (mV)
     - 37.65 / 37.53
     - 38.58 / 38.64
   * - Tap step (mV)
     - 134.3 / 134.5
     - 147.5 / 147.8

The smaller step settles sooner, so full scale is the worst case of the
loop.

7 Accuracy, cost and what the bench leaves out
----------------------------------------------

The bench steps at up to 2 ps. Its tt deck, rerun by hand with a 1 ps limit,
moved the margin by 0.12 ps, the loop time by 0.14 ps, the clock to output
by 0.11 ps, the tap step's 10% to 95% by 0.29 ps and the eye by 0.23 mV. The
slicers saw 17.9 to 20.2 mV at their sampling edges. At tt and ff that is up
to 2.1 mV less than the 20 mV that the DC run sets: 10 ps before the edge the
summer already stands 0.4 to 1.2 mV short, and the sampling slicer's own kick
takes up to 0.9 mV more. A smaller input if anything slows the decision.

Each run took 47 to 54 CPU s, ngspice and Python together, with the machine
at a load of about 7 on 8 cores (the bench's own ``cpu_s``).

The bench does not cover the following:

- mismatch and noise, which the offset bench and the model's margins treat;
- a layout, since the figures are schematic with estimated wire loads;
- the dividers on the divider side of ``clk_buf``, whose buffer is separate
  from the slicers' own;
- tap codes other than 63 and 32, and patterns other than the events above.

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
   * - ``mirror_drain_min_mv``
     - Lowest drain voltage of the twelve tap DAC mirrors of both summers,
       read in the DC run at zero input.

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
``SIGNOFF_CORNER=tt python3 benches/dfe_loop.py --folder F`` and the same
with ``--cwire 0.30e-15``, and likewise at ss and ff (schematic), on the
cells with the tap DAC of section 7.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - Timing margin (ps)
     - 45.58 / 43.07 / -2.51
     - 31.63 / 27.06 / -4.57
     - 53.25 / 51.63 / -1.62
   * - Margin, even to odd (ps)
     - 45.59 / 43.09 / -2.50
     - 31.65 / 27.06 / -4.59
     - 53.26 / 51.64 / -1.62
   * - Margin, odd to even (ps)
     - 45.58 / 43.07 / -2.51
     - 31.63 / 27.26 / -4.37
     - 53.25 / 51.63 / -1.62
   * - Loop time (ps)
     - 33.80 / 36.30 / +2.50
     - 47.78 / 52.38 / +4.60
     - 26.12 / 27.73 / +1.61
   * - Clock to SR output (ps)
     - 27.71 / 29.88 / +2.17
     - 38.02 / 41.43 / +3.41
     - 21.28 / 22.77 / +1.49
   * - SR output to 95% (ps)
     - 10.30 / 11.07 / +0.77
     - 15.54 / 17.24 / +1.70
     - 8.18 / 8.89 / +0.71
   * - Tap step 10% to 95% (ps)
     - 8.85 / 9.38 / +0.53
     - 13.71 / 15.27 / +1.56
     - 7.30 / 7.63 / +0.33
   * - Summer eye (mV)
     - 28.61 / 27.79 / -0.82
     - 36.73 / 36.95 / +0.22
     - 31.08 / 30.45 / -0.63
   * - Decision input, least (mV)
     - 18.69 / 18.80
     - 19.02 / 19.14
     - 18.46 / 18.57
   * - Tap step (mV)
     - 248.4 / 248.6
     - 262.7 / 262.8
     - 220.1 / 220.1
   * - Residual at the sampling edge (mV)
     - 6.91 / 7.16
     - 1.53 / 1.39
     - 5.96 / 6.18
   * - Lowest tap DAC mirror drain (mV)
     - 182.5 / 182.5
     - 116.9 / 116.9
     - 242.1 / 242.1

The margin is positive at every corner with either wire load, so
``dfe_timing_margin`` and its doubled stretch row are met. Doubling every
wire load costs 4.6 ps of margin at ss, 2.5 ps at tt and 1.6 ps at ff, and
the loop time grows by about the same amount. The clock to SR output grows
by 1.5 to 3.4 ps and the SR output to 95% by 0.7 to 1.7 ps, so most of the
loss lies in the slicer, whose StrongARM and SR latch nodes all carry the
doubled load. The least margin with doubled wires is 27.1 ps at ss, three
times the 9 ps that the architecture keeps (*12 GBd NRZ Receiver Lane:
Architecture*, section 4).

The clock-to-output and SR-output-to-95% rows do not add up to the loop
time, because their worst cases come from opposite polarities. A falling
``q`` crosses vdd/2 4 to 6 ps after a rising one, but the tap pair is driven
by ``q`` and ``qb`` together, and the loop time of the two polarities differs
by under 1 ps.

The eye in this bench is set by its 20 mV drive. It is at most 40 mV, less
what the sampling slicer's own kick and the residual of the tap step take off
the least one and the largest zero. After a full-scale tap step the summer
stands 6 to 7 mV past its settled value at the sampling edge at tt and ff,
against 1.5 mV at ss, so the eye is 28.6 to 31.1 mV there against 36.7 mV at
ss. Doubled wire loads move the eye by under 1 mV. This eye is not the
lane's summer eye, which the lane benches measure on a PRBS through the
channel.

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
     - 38.0
     - 41.4
     - 27.7
   * - Tap to 95% at the summer output (ps)
     - 25
     - 15.5
     - 17.2
     - 10.3
   * - Loop time, clock edge to 95% (ps)
     - 70
     - 47.8
     - 52.4
     - 33.8
   * - Margin before the next sampling edge, 4 ps skew included (ps)
     - 9 or more
     - 31.6
     - 27.1
     - 45.6

The loop closes in 33.8 ps at tt, inside the 60 ps that the architecture
allows there, and in 47.8 ps at ss.

5 Loops and skews at the slow corner
------------------------------------

Each event at ss is listed in the following table, as nominal / doubled wire
load (schematic, runs as in section 3).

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
     - +20.7 / +20.5
     - 31.7 / 34.5
     - 47.2 / 51.7
     - 40.2 / 35.7
   * - early
     - 10
     - even to odd
     - rises
     - +19.7 / +19.8
     - 32.1 / 34.9
     - 47.1 / 51.6
     - 32.3 / 27.9
   * - early
     - 18
     - even to odd
     - falls
     - -19.1 / -19.2
     - 38.0 / 41.4
     - 47.8 / 52.4
     - 31.7 / 27.1
   * - late
     - 3
     - odd to even
     - rises
     - +19.2 / +19.3
     - 32.2 / 35.0
     - 47.1 / 51.5
     - 32.3 / 27.9
   * - late
     - 11
     - odd to even
     - falls
     - -19.0 / -19.1
     - 38.0 / 41.4
     - 47.8 / 52.2
     - 31.6 / 27.3
   * - late
     - 18
     - even to odd
     - falls
     - -21.4 / -21.3
     - 37.2 / 40.7
     - 47.6 / 52.1
     - 39.8 / 35.3

The loop times of all six events lie within 0.9 ps of each other, and the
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
     - 47.80 / 45.46
     - 36.62 / 32.79
   * - Loop time (ps)
     - 31.54 / 33.88
     - 42.77 / 46.62
   * - Clock to SR output (ps)
     - 27.17 / 29.34
     - 37.34 / 40.77
   * - Tap step 10% to 95% (ps)
     - 7.32 / 7.91
     - 9.15 / 10.02
   * - Summer eye (mV)
     - 36.98 / 36.47
     - 35.63 / 34.75
   * - Tap step (mV)
     - 136.2 / 136.3
     - 152.4 / 152.4

The smaller step settles sooner, so full scale is the worst case of the
loop.

7 Tap DAC headroom
------------------

Each summer's tap DAC holds six binary mirrors under a 5-fin reference
diode at 10 uA. Each mirror is steered either to the tap pair (N4, N5) or
to the dump pair (N6, N7), which splits the unused current between the
outputs so that the output common mode does not depend on the code. The
output common-mode loop holds the load current, so any current that one
path carries and the other does not is taken from the main pair, and the
summer's gain would move with the tap. Every mirror must therefore keep at
least 100 mV from drain to source at ss, at codes 0 and 63 and with the tap
steered either way. The dump pair has 16 fins a side, half the 32-fin tap
pair for half the current, so the dump node at code 0 sits at the tap
tail's level at full scale.

The block runs (``python3 benches/characterise.py --channel long --corner
tt``, and likewise at ss and ff, schematic) read the mirror drains in the
tap run and the currents in an operating point of the summer at codes 0
and 63, each steer in turn. The lane and model benches print the same
figures from their own block runs. The figures are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Lowest mirror drain, code 0 (mV)
     - 190.7
     - 123.9
     - 250.4
   * - Lowest mirror drain, code 63 (mV)
     - 184.1
     - 118.6
     - 243.3
   * - Bit 5 on the dump path, code 0 (uA)
     - 264.3
     - 237.5
     - 292.5
   * - Bit 5 on the tap path, code 63 (uA)
     - 262.7
     - 234.0
     - 291.1
   * - Main pair, code 0 (uA)
     - 911.8
     - 667.4
     - 1312.2
   * - Main pair, code 63 (uA)
     - 914.7
     - 673.7
     - 1314.7
   * - Tap at code 0 / 63 (mV)
     - 0.00 / 129.51
     - -0.02 / 138.08
     - 0.00 / 113.48

The lowest drain sits on bit 5 at every corner, and bit 0, whose switch
is larger for its current, sits 8 to 10 mV higher. The main pair's current
moves by under 1% between the end codes. The dfe_loop bench reads its own
lowest drain at code 63 with the two summers steered opposite ways (section
3), within 2 mV of the block runs.

Against the cells before this sizing (the lane's CI run, dfe_loop bench at
cwire), the margin rose from 30.50 to 31.63 ps at ss, from 45.13 to 45.58 ps
at tt and from 53.13 to 53.25 ps at ff. The tap step at code 63 rose from
236.8 to 262.7 mV at ss and settles faster (13.7 against 16.5 ps from 10% to
95%). The eye fell from 38.6 to 36.7 mV at ss, 34.1 to 28.6 mV at tt and
33.9 to 31.1 mV at ff, with a larger residual at the sampling edge. The
main pair at code 0 lost 126 uA at ss, because the dump path now draws its
full share of the load current, and the summer's gain at 10 MHz fell from
1.85 to 1.06 dB there (block runs of the long channel, CI run against the
run above).

8 Accuracy, cost and what the bench leaves out
----------------------------------------------

The bench steps at up to 2 ps. Its tt deck, rerun by hand with a 1 ps limit,
moved the margin by 0.12 ps, the loop time by 0.14 ps, the clock to output
by 0.11 ps, the tap step's 10% to 95% by 0.29 ps and the eye by 0.23 mV
(cells before the sizing of section 7). The slicers saw 18.5 to 21.8 mV at
their sampling edges in the runs of section 3. At tt and ff that is up to
1.5 mV less than the 20 mV that the DC run sets, because the summer still
moves before the edge and the sampling slicer's own kick takes a little
more. A smaller input if anything slows the decision.

Each run took 74 to 108 CPU s, ngspice and Python together, with the
machine at a load of about 7 on 8 cores (the bench's own ``cpu_s``).

The bench does not cover the following:

- mismatch and noise, which the offset bench and the model's margins treat;
- a layout, since the figures are schematic with estimated wire loads;
- the dividers on the divider side of ``clk_buf``, whose buffer is separate
  from the slicers' own;
- tap codes other than 63 and 32, and patterns other than the events above.

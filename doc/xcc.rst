.. ----------------------------------------------------------------------------
.. xcc.rst    gain stage with cross-coupled cascodes, measured
.. ----------------------------------------------------------------------------

Gain stage
==========

The gain stage ``xcc_amp`` sits between the second CTLE stage and the two
DFE summers. It is a differential pair with NMOS cascodes whose gates are
cross-coupled, the core voltage amplifier of optical-receiver TIAs. Four
devices are stacked in the main branch: the tail, the input device, the
cascode and the load. Each cascode gate takes a tap of the opposite load,
so that the gate rises on the side whose output falls.

Every figure in this document comes from ngspice runs of the schematic
netlist ``build/xschem/xcc_amp.spice`` with estimated wire loads. No layout
is drawn. Each table names the command that made it.

1 Design
--------

The parts of the cell are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Part
     - Devices
     - Value and purpose
   * - Input pair
     - N4, N5
     - 400 fins each, 1.0 mV threshold sigma
   * - Degeneration
     - R8
     - 300 ohm between the split tails, sets the gain near 1.9 at tt
   * - Fixed tails
     - N2, N12
     - 70 fins each, mirrored from ``ibias``
   * - Servo tails
     - N3, N13
     - 250 fins each, driven by the common-mode loop
   * - Cascodes
     - N6, N7
     - 200 fins each, gate on the tap of the opposite load
   * - Loads
     - R1 to R4
     - 300 ohm from vdd to the tap and 140 ohm from the tap to the output,
       so the tap carries 0.68 of the output swing and sits about 60 mV
       above the output
   * - Fast common-mode loop
     - R5 to R7, N8 to N11
     - output common mode divided by 0.554 and compared with the Vgs of the
       4-fin mirror load N9, holds the common mode at GHz rates
   * - Slow common-mode loop
     - R11, R12, N14 to N19, N25, C15
     - output common mode averaged on senses and compared with cref by a
       comparator of 4-device stacks at 0.65 uA, integrated on 2.7 pF
       (trim), and fed back by N14 as 12 to 19 uA into the fast loop's
       sense node against the 7.5 uA that N25 draws, which trims out the
       fast loop's offset
   * - Common-mode reference
     - R14, R15
     - cref = 0.775 vdd, 515 mV at 0.665 V

The slow loop holds the mean of the outputs at cref, a fraction of the
supply set by a resistor ratio, so rscale drops out and the level follows
vdd as the summers' own common-mode loop does (5/7 vdd at their outputs).
Section 5 gives the reference, its window and its area.

The tap is the level shift of the cross connection. It keeps the input
devices' drain-source voltage (Vds1) near 190 mV at rest at tt, well away
from the gain singularity at low Vds1.

2 Cross-coupled against fixed-gate cascodes
-------------------------------------------

The testbench ``benches/xcc_technique.sp`` holds four copies of the stage,
each loaded by both ``dfe_summer`` cells as in the lane, each with its own
supply. The first is the cell as drawn. The second has its cascode gates on
DC sources set to the voltages that the cross connection gives them at zero
input, so it runs at the same current, load and operating point. The third
is the second with its four load resistors scaled until its gain matches the
cross-coupled gain within 0.2%. Its common-mode loop then lowers its current.
The fourth is opened at the cascode gates for the loop gain. The inputs are
driven at the pins at a common mode of 0.36 V, and each corner uses its own
rscale and cscale.

The results are given in the following table (``benches/xcc_technique.py``
after ``make netlists``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Figure
     - tt cross
     - tt fixed
     - ss cross
     - ss fixed
     - ff cross
     - ff fixed
   * - DC gain
     - 1.919
     - 1.854
     - 1.605
     - 1.544
     - 2.241
     - 2.149
   * - -3 dB bandwidth (GHz)
     - 23.39
     - 16.76
     - 21.34
     - 14.81
     - 24.53
     - 18.93
   * - Supply current (mA)
     - 0.823
     - 0.823
     - 0.581
     - 0.581
     - 1.326
     - 1.326

At equal current and load, the cross connection adds 3.5%, 4.0% and 4.3% of
gain and 40%, 44% and 30% of bandwidth at tt, ss and ff. At equal gain, the
fixed-gate stage needs its load raised by 6.2%, 6.9% and 9.1%. It then
reaches 15.87, 13.93 and 17.49 GHz at 0.778, 0.547 and 1.219 mA. The value of
the technique in this cell is therefore bandwidth: 47%, 53% and 40% more at
equal gain, for 6 to 9% more current.

Most of this does not come from the DC loop gain, which is only 0.034 at tt.
In a plain cascode the capacitance of the cascode source node (the input
device's drain junction and the cascode's gate and source) takes part of the
signal current above a few GHz. The cross connection lifts the cascode gate
on the side whose current rises, so that node should move less. This
reading rests on the loop gain, which rises with frequency; the swing of
the node itself was not printed. In the R1 sweep's AC run at tt, rscale 1.2
and an input common mode of 0.38 V it reads 0.036 at 10 MHz, 0.126 at 6 GHz,
0.182 at 10 GHz and 0.322 at 40 GHz, and it stays under 0.4 up to 200 GHz.

3 Loop gain
-----------

The cross connection closes its loop through the drain conductance of the
input device. With a fraction f of the output swing on the opposite gate,
the DC loop gain is L = G0 f gds/gm, where G0 is the fixed-gate gain and
gds/gm is that of the input device at its operating point. The stage gain
is G = G0/(1 - L). The bench prints both sides of this relation, and the
input device's gds/gm at 120 mV from a separate sweep of one device at the
same current. The results are given in the following table
(``benches/xcc_technique.py``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Figure
     - tt
     - ss
     - ff
     - Unit
     - Note
   * - Loop gain, measured
     - 0.034
     - 0.038
     - 0.041
     -
     - opened copy
   * - G0 f gds/gm
     - 0.035
     - 0.039
     - 0.042
     -
     - f = 0.682
   * - Vds1 at rest
     - 191.4
     - 172.3
     - 189.0
     - mV
     -
   * - gds/gm at rest
     - 0.0273
     - 0.0373
     - 0.0287
     -
     -
   * - gds/gm at 120 mV
     - 0.0553
     - 0.0766
     - 0.0565
     -
     -
   * - Bound on L
     - 0.096
     - 0.110
     - 0.112
     -
     - f = 1, gain held

Holding G near its present value, L/(1 - L) = G f gds/gm. With f = 1 and
the input device at 120 mV, the loop gain is bounded near 0.1. A loop gain
of 0.5 would need gds/gm of 0.52 at tt and 0.62 at ss. A drain sweep of one
400-fin input device at its rest current (40 to 240 mV, a scratch deck of
the same kind as the bench's) reaches those values only near 50 mV of Vds
(0.47 at tt and 0.60 at ss at 50 mV), in the latching region that the
design review describes. The design review's limit of 0.5 therefore cannot
be approached while Vds1 stays at 120 mV or more.

Variants of the cell were run to see how much of the bound can be taken.
Each was a copy of the netlist with the listed values changed, run with
``benches/xcc_technique.py --corners tt --netlist COPY`` and with ``run`` of
``benches/xcc_sweep.py`` at ss, rscale 0.8 and an input common mode of 0.38 V, where Vds1 is
least. The other points of the R1 grid were not run for the variants, so
"holds" means only that these two runs met every R1 limit. The results are
given in the following table (schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 12 12 10 10

   * - R1/R2 (ohm)
     - f
     - Cascode fins
     - L at tt
     - Gain at tt
     - Bandwidth at tt (GHz)
     - Vds1 at 150 mV, ss (mV)
     - L at ss
     - Result
   * - 300/140
     - 0.68
     - 200
     - 0.034
     - 1.919
     - 23.39
     - 139.9
     - 0.049
     - as drawn
   * - 350/90
     - 0.80
     - 200
     - 0.044
     - 1.931
     - 24.72
     - 133.7
     - 0.070
     - holds
   * - 365/75
     - 0.83
     - 200
     - 0.048
     - 1.936
     - 25.10
     - 131.1
     - 0.079
     - holds
   * - 380/60
     - 0.86
     - 200
     - 0.052
     - 1.941
     - 25.46
     - 124.3
     - 0.088
     - holds
   * - 350/90
     - 0.80
     - 160
     - 0.047
     - 1.929
     - 27.77
     - 118.5
     - 0.086
     - Vds1 misses
   * - 350/90
     - 0.80
     - 400
     - 0.038
     - 1.935
     - 15.88
     - 165.9
     - 0.047
     - bandwidth falls
   * - 440/0.01
     - 1.00
     - 800
     - 0.051
     - 1.960
     - 8.69
     - 148.0
     - 0.059
     - bandwidth falls

Raising the tap to 0.86 takes the loop gain from 0.034 to 0.052 at tt and
from 0.049 to 0.088 at ss. Gain, current and output common mode barely move,
and hysteresis stayed at 0.13 mV. The bandwidth gains 9% at tt, but the
response at 6 GHz improves by only 0.04 dB (-0.35 to -0.31 dB), while the
Vds1 margin at ss falls from 19.9 to 4.3 mV. No variant is a clear win for
the lane, so the cell is left as drawn. Its loop gain stays at 0.031 to
0.049 over the R1 sweep.

4 R1 sweep with mismatch
------------------------

The R1 sweep (``make xcc-sweep``) drives the stage, loaded by both summers,
with a triangle of -200 to +200 mV and back in two 80 ns passes, at tt, ss
and ff, rscale 0.8 and 1.2, and input common modes of 0.34 and 0.38 V. It
checks hysteresis (2 mV), Vds1 at 150 mV of output at ss (120 mV), loop gain
(0 to 0.5), compression at 150 mV (1 dB, read about the output at zero
input), output common mode (0.50 to 0.53 V at 0.665 V, as a fraction of
vdd elsewhere), bandwidth (9 GHz) and the summers' tail and input pair
(section 5.1). Vds1 is printed at both input extremes, as the least of the
two input devices. ``JOBS`` sets how many runs go at once.

Mismatch is a threshold shift on every device of the cell (``delvtrand``
of BSIM-CMG), drawn with numpy ``default_rng(seed)`` in netlist order with a
sigma of 20 mV/sqrt(nfin), and written into the copy of the netlist that
each run makes. The seeds are 1, 2, 3 and 4. Each seed runs the whole grid,
so the sweep makes 60 runs and takes about 74 CPU minutes on the cell of
section 5.
Note that a positive ``delvtrand`` raises the drain current of nmos_lvt in
this model; the draws are symmetric, so the sign does not matter here.

The results are given in the following table (``make xcc-sweep``,
schematic, 60 runs). Each row holds the four runs of one seed at one corner
(rscale 0.8 and 1.2, input common mode 0.34 and 0.38 V). Hysteresis is the
largest of the four, Vds1 the least, and the other columns give the range.

.. list-table::
   :header-rows: 1
   :widths: 7 7 9 9 9 9 12 12 12 14

   * - Seed
     - Corner
     - Hysteresis (mV)
     - Vds1 at +200 mV in (mV)
     - Vds1 at -200 mV in (mV)
     - Vds1 at 150 mV out (mV)
     - Loop gain
     - Output offset (mV)
     - Output CM (mV)
     - Limits missed
   * - none
     - tt
     - 0.22
     - 122.0
     - 122.0
     - 167.1
     - 0.031 to 0.038
     - 0.0
     - 521.6 to 524.9
     - none
   * - none
     - ss
     - 0.19
     - 106.9
     - 106.9
     - 139.9
     - 0.033 to 0.049
     - 0.0
     - 516.3 to 521.3
     - none
   * - none
     - ff
     - 0.33
     - 88.8
     - 88.8
     - 160.1
     - 0.037 to 0.044
     - 0.0
     - 502.5 to 505.5
     - none
   * - 1
     - tt
     - 0.23
     - 94.1
     - 96.1
     - 147.5
     - 0.037 to 0.049
     - 1.10 to 1.89
     - 496.3 to 499.7
     - output CM, 4 of 4
   * - 1
     - ss
     - 0.20
     - 87.7
     - 89.4
     - 126.7
     - 0.042 to 0.071
     - 1.41 to 1.90
     - 491.9 to 496.5
     - output CM, 4 of 4
   * - 1
     - ff
     - 0.41
     - 63.5
     - 64.7
     - 140.5
     - 0.042 to 0.054
     - 0.26 to 1.81
     - 476.9 to 480.0
     - output CM, 4 of 4
   * - 2
     - tt
     - 0.23
     - 92.1
     - 94.4
     - 146.2
     - 0.038 to 0.051
     - 2.38 to 3.21
     - 494.1 to 497.6
     - output CM, 4 of 4
   * - 2
     - ss
     - 0.20
     - 87.3
     - 88.9
     - 126.7
     - 0.043 to 0.073
     - 2.48 to 3.06
     - 490.8 to 495.7
     - output CM, 4 of 4
   * - 2
     - ff
     - 0.41
     - 61.1
     - 63.1
     - 139.1
     - 0.043 to 0.056
     - 1.87 to 3.48
     - 473.9 to 477.2
     - output CM, 4 of 4
   * - 3
     - tt
     - 0.25
     - 173.5
     - 169.3
     - 200.7
     - 0.022 to 0.024
     - -0.34 to 0.33
     - 578.1 to 582.8
     - output CM, 4 of 4
   * - 3
     - ss
     - 0.28
     - 136.2
     - 132.2
     - 153.5
     - 0.021 to 0.027
     - 0.52 to 1.03
     - 560.3 to 573.0
     - output CM and compression (1.10 to 1.82 dB), 4 of 4
   * - 3
     - ff
     - 0.24
     - 162.4
     - 161.3
     - 204.2
     - 0.028 to 0.030
     - -2.27 to -1.91
     - 562.5 to 565.7
     - output CM, 4 of 4
   * - 4
     - tt
     - 0.22
     - 125.9
     - 126.4
     - 167.5
     - 0.031 to 0.037
     - -3.68 to -1.36
     - 526.6 to 530.8
     - output CM at rscale 0.8, CM 0.34 V
   * - 4
     - ss
     - 0.19
     - 107.4
     - 108.5
     - 140.0
     - 0.033 to 0.047
     - -1.90 to -0.58
     - 519.5 to 526.5
     - none
   * - 4
     - ff
     - 0.32
     - 94.4
     - 93.2
     - 160.4
     - 0.036 to 0.042
     - -5.99 to -2.37
     - 508.0 to 511.5
     - none

Every run holds the hysteresis, Vds1, loop gain and bandwidth limits. The
largest hysteresis is 0.41 mV, Vds1 at 150 mV of output at ss is 126.7 mV or
more, the loop gain lies between 0.021 and 0.073, and the least bandwidth is
16.9 GHz. The output offset stays within 6 mV.

The output common mode fails. Seeds 1, 2 and 3 miss its window in all 36 of
their runs, and seed 4 misses it once (530.8 mV), so 37 of the 48 mismatch
runs miss a limit. The common-mode loop rests on 4-fin devices with 10 mV of
threshold sigma, and it moves the output common mode by about 1.8 times their
offset (36 mV sigma at tt). Seed 3 lifts the common mode by 55 mV. The stage
then draws about 30% less current, so at ss its gain falls to 1.22 to 1.35
and it compresses by up to 1.82 dB at 150 mV. The figures above are those
of the cell with one common-mode loop.

Two later cells added a slow loop to hold the window under mismatch and at
the crossed corners. Their figures follow, and section 5 replaces them.

The first added a slow loop on stacked devices, which
cuts the output common mode's mismatch sigma from 30.9 to 2.5 mV over 40
seeds at tt. On the new cell, the sweep's runs with no mismatch and with
seeds 1 and 2 (36 runs, transient, called from the sweep's own measurement
code two at a time because each run takes about 3.5 CPU minutes) met every
limit: output common mode 505.8 to 526.1 mV, hysteresis 0.59 mV at most,
compression 0.49 dB at most, Vds1 at 150 mV of output at ss 138.8 mV at
least and loop gain 0.050 at most. Seeds 3 and 4 were read only from the
operating point that the sweep takes its rest values from (which matched
the transient runs within 0.1 mV), at 507.3 to 525.6 mV. Gain moved by -0.4
to -1.9%, bandwidth by +0.3 to +0.8% and supply current by +0.9 to +4.7%
over the 12 unseeded runs. These are runs by hand on a copy of the project,
schematic. The crossed corners still missed the window on that cell.

The slow loop's reference was then rebuilt as a weighted difference of two
stack voltages, a pmos stack at 40 uA and an nmos diode at 10 uA weighted
3.75 and 3.12 by resistor ratios. Its 12 unseeded runs of the sweep and the xcc
step of ``benches/crossings.py`` at ss_cold and ff_hot_low (runs by hand,
schematic, two at a time) met every limit, with the figures listed in the
following table. Each row holds the runs of one corner or crossing (both
input common modes, and at the locked corners both rscale values).

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 14 14 14 12

   * - Corner
     - Output CM (mV)
     - Compression (dB)
     - Hysteresis (mV)
     - Vds1 at 150 mV out (mV)
     - Loop gain
     - Bandwidth (GHz)
   * - tt
     - 519.3 to 519.6
     - 0.21
     - 0.60
     - 164.5
     - 0.032 to 0.040
     - 19.8
   * - ss
     - 518.6 to 518.9
     - 0.44
     - 0.77
     - 139.0
     - 0.033 to 0.050
     - 21.2
   * - ff
     - 519.8 to 520.1
     - 0.10
     - 0.38
     - 171.9
     - 0.034 to 0.039
     - 17.4
   * - ss_cold
     - 511.8
     - 0.33
     - 1.40
     - 153.2
     - 0.030 to 0.035
     - 22.0
   * - ff_hot_low
     - 513.4
     - 0.37
     - 0.43
     - 139.7
     - 0.036 to 0.049
     - 24.9

Compression and hysteresis are the largest of each row, Vds1 and bandwidth
the least. Seeds 1 to 4 were read at the operating point only (515.3 to
520.2 mV at the locked corners, 508.4 to 513.6 mV at the crossings), and
40 seeds at tt give a sigma of 2.85 mV. The stage draws 1.055 mA at tt
instead of 0.861 mA, and a run of the sweep takes about 2.3 times the CPU
of the cell before. The design failure note on the gain stage output common
mode at crossed corners gives the method, the operating points and the
figures with the bias cell in place of the ideal 10 uA.
That reference held 51,968 fins in N15 to N24 and its integrator 30 pF.

5 Common-mode reference
-----------------------

The slow loop compares the mean of the outputs (senses, through R11 and
R12 of 200 kohm) with cref, which R14 and R15 set to 0.775 vdd. R11 and R12
were 4.4 Mohm at first. The transient decks carry a 100 Mohm shunt on every
node (rshunt), which then pulled senses 2.2% below the outputs' mean, so the
loop set the output 12 to 15 mV high in every lane and block run (see the
design failure note on the gain stage's sense node under a node shunt). Both resistors scale
with rscale, so only their ratio enters. The comparator is a pair of nmos
stacks (N15 on senses, N18 on cref) with a pmos mirror (N16, N17) and a
tail N19 of 0.65 uA. Its output trim integrates on C15 and drives N14,
which feeds the fast loop's sense node. Each stack holds four devices in
series, which acts as one device four times as long and raises the
comparator's output resistance. The residual error of the loop is 0.4 to
2.6 mV at the operating points of the locked corners and the crossings.

The comparator's offset reaches the output at unity weight. With the
sweep's draws (20 mV/sqrt(nfin)) the nmos stacks give 1.44 mV and the pmos
stacks 1.77 mV of threshold sigma a side, about 3.2 mV in all at the
output. Forty seeds at tt, rscale 1.0 and an input common mode of 0.36 V
gave a sigma of 3.20 mV and a range of 537.0 to 550.4 mV (operating points
of the sweep's cells, runs by hand), 7.5 mV or more inside the window.

N14 is 96 fins wide so that trim rests about 0.1 V above the comparator's
tail, where the output stack stays in saturation (see the design failure
note on the slow common-mode loop comparator without headroom). N19 sets
the slew of trim at 0.24 V/us, and that slew sets the start-up time.

5.1 Window
~~~~~~~~~~

The plan's signal budget gives the common-mode values at the slow corner's
supply (*12 GBd NRZ Receiver Lane: Architecture*, section 3). A level that
follows the supply serves the summers, whose own loop holds their outputs
at 5/7 vdd. The sweep therefore reads the output common mode against 0.500
to 0.530 V at 0.665 V and against the same fraction of vdd at the other
supplies. The window at each supply of the sweep is given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - vdd (V)
     - Low (mV)
     - High (mV)
     - Points
   * - 0.665
     - 500.0
     - 530.0
     - ss and the crossings but ff_passives_high
   * - 0.700
     - 526.3
     - 557.9
     - tt
   * - 0.735
     - 552.6
     - 585.8
     - ff and ff_passives_high

The sweep also reads both summers on the swept copy at every point of
the triangle where the stage's output lies within 150 mV. The tail
mirror (N3 of ``dfe_summer``, at tailm) must keep 100 mV of drain voltage,
and each input device (N1, N2) must keep its drain voltage above the
saturation voltage that BSIM-CMG gives (vdssat). The sweep prints the
least of each.

5.2 Area
~~~~~~~~

The devices of the reference and the whole cell are listed in the
following table, before and after the change (from the schematics).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Weighted reference
     - Supply fraction
   * - Reference and comparator fins
     - 51,968 (N15 to N24)
     - 644 (N15 to N19)
   * - N14 fins
     - 8
     - 96
   * - Bias diode N1 fins
     - 1,024
     - 1,024
   * - Cell fins
     - 54,859
     - 3,623
   * - Cell devices
     - 146
     - 50
   * - Integrator C15
     - 30 pF x cscale
     - 2.7 pF x cscale (2.97 pF at most)
   * - Wire loads
     - 142 x 0.15 fF x cscale
     - 49 x 0.15 fF x cscale
   * - Reference resistors
     - R13 to R15, 2.95 MOhm x rscale
     - R14, R15, 1.0 MOhm x rscale

C15 is the only capacitor of the cell above a wire load. With one gain
stage a lane, the lane's fins fall from 64,456 to 13,220 (computed from
the cell totals). N1 stays a stack of 16 devices of 64 fins, although its
offset now only moves the fast loop's level, which the slow loop trims.

5.3 Sweep
~~~~~~~~~

The R1 sweep (``make xcc-sweep JOBS=3``, schematic, 60 runs with no
mismatch and seeds 1 to 4, on the cell with R11 and R12 at 200 kohm and
the summers of this revision) met every limit at every point. It took
3,654 CPU s and 21 min 30 s of wall time with three runs at once, beside
``make crossings``. A first run with R11 and R12 at 4.4 Mohm met every
limit as well (3,882 CPU s).
The results are given in the following table. Each row holds the four runs
of one seed at one corner (rscale 0.8 and 1.2, input common mode 0.34 and
0.38 V). Hysteresis and compression are the largest of each row, the
margins, Vds1 and bandwidth the least.

.. list-table::
   :header-rows: 1
   :widths: 7 7 12 9 9 9 8 8 8 9 8

   * - Seed
     - Corner
     - Output CM (mV)
     - Inside window (mV)
     - Summer tail (mV)
     - Summer pair over vdssat (mV)
     - Hysteresis (mV)
     - Vds1 at 150 mV out (mV)
     - Loop gain
     - Compression (dB)
     - Bandwidth (GHz)
   * - none
     - tt
     - 543.1 to 543.3
     - 14.6
     - 157.8
     - 36.1
     - 0.68
     - 182.1
     - 0.028 to 0.032
     - 0.31
     - 20.3
   * - none
     - ss
     - 517.5 to 518.0
     - 12.0
     - 125.0
     - 41.7
     - 0.69
     - 138.6
     - 0.033 to 0.051
     - 0.44
     - 21.8
   * - none
     - ff
     - 569.9 to 570.0
     - 15.8
     - 199.7
     - 19.4
     - 0.50
     - 212.7
     - 0.027 to 0.029
     - 0.24
     - 18.0
   * - 1
     - tt
     - 544.9 to 545.1
     - 12.8
     - 159.5
     - 34.3
     - 0.69
     - 183.8
     - 0.027 to 0.032
     - 0.33
     - 20.3
   * - 1
     - ss
     - 519.4 to 520.0
     - 10.0
     - 126.6
     - 39.8
     - 0.74
     - 140.3
     - 0.032 to 0.049
     - 0.46
     - 21.8
   * - 1
     - ff
     - 571.6 to 571.7
     - 14.1
     - 201.3
     - 17.9
     - 0.50
     - 214.7
     - 0.027 to 0.028
     - 0.25
     - 18.0
   * - 2
     - tt
     - 545.3 to 545.5
     - 12.4
     - 159.9
     - 33.9
     - 0.75
     - 184.4
     - 0.027 to 0.032
     - 0.34
     - 20.3
   * - 2
     - ss
     - 519.8 to 520.4
     - 9.6
     - 126.9
     - 39.4
     - 0.73
     - 140.7
     - 0.032 to 0.048
     - 0.47
     - 21.8
   * - 2
     - ff
     - 572.1 to 572.2
     - 13.6
     - 201.8
     - 17.4
     - 0.56
     - 215.1
     - 0.027 to 0.028
     - 0.27
     - 18.0
   * - 3
     - tt
     - 544.0 to 544.1
     - 13.8
     - 158.5
     - 35.2
     - 0.71
     - 180.2
     - 0.027 to 0.032
     - 0.33
     - 20.3
   * - 3
     - ss
     - 517.6 to 517.8
     - 12.2
     - 124.9
     - 41.5
     - 0.72
     - 136.0
     - 0.033 to 0.051
     - 0.44
     - 21.8
   * - 3
     - ff
     - 571.0 to 571.0
     - 14.8
     - 200.6
     - 18.5
     - 0.54
     - 211.2
     - 0.027 to 0.029
     - 0.26
     - 18.0
   * - 4
     - tt
     - 543.8 to 544.0
     - 13.9
     - 158.4
     - 35.3
     - 0.69
     - 179.5
     - 0.028 to 0.033
     - 0.33
     - 20.3
   * - 4
     - ss
     - 518.1 to 518.6
     - 11.4
     - 125.5
     - 41.0
     - 0.73
     - 136.3
     - 0.033 to 0.051
     - 0.45
     - 21.8
   * - 4
     - ff
     - 570.5 to 570.6
     - 15.2
     - 200.3
     - 18.9
     - 0.51
     - 209.7
     - 0.027 to 0.029
     - 0.26
     - 18.0

The output common mode keeps 9.6 mV or more inside its window, least at ss
with seed 2. The summers' tails keep 124.9 mV or more, least at ss and
rscale 0.8, where the common mode is lowest against the supply. Their input
pairs keep 17.4 mV or more over vdssat, least at ff and rscale 1.2, where
it is highest. The largest hysteresis is 0.75 mV, Vds1 at 150 mV of output
at ss is 136.0 mV or more, and the least bandwidth is 18.0 GHz. The stage
draws 0.593 to 0.984 mA over the sweep (X3 at rest, i(vdd)).

The xcc step of ``benches/crossings.py`` (its function ``xcc``, called for
the five crossings three at a time, schematic, no mismatch) met every limit
at both input common modes. It took 690 CPU s and 4 min 35 s of wall time.
The results are given in the following table, each row the worst of the two
input common modes. ``make crossings`` on the cell with R11 and R12 at 200
kohm read the same output common modes and margins, and hysteresis of 1.05,
0.39, 0.69, 0.69 and 0.46 mV.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 10 10 10 10 10

   * - Crossing
     - Output CM (mV)
     - Inside window (mV)
     - Summer tail (mV)
     - Summer pair over vdssat (mV)
     - Hysteresis (mV)
     - Vds1 at 150 mV out (mV)
     - Loop gain
     - Compression (dB)
   * - ss_cold
     - 516.1
     - 13.9
     - 146.6
     - 62.6
     - 1.21
     - 156.9
     - 0.034
     - 0.36
   * - ff_hot_low
     - 517.5
     - 12.5
     - 168.3
     - 25.7
     - 0.41
     - 141.9
     - 0.047
     - 0.40
   * - ss_passives_low
     - 518.0
     - 12.0
     - 119.8
     - 91.8
     - 0.74
     - 138.7
     - 0.051
     - 0.44
   * - ss_review
     - 518.0
     - 12.0
     - 119.8
     - 91.8
     - 0.73
     - 138.7
     - 0.051
     - 0.44
   * - ff_passives_high
     - 569.9
     - 15.8
     - 238.4
     - 13.4
     - 0.51
     - 212.7
     - 0.028
     - 0.23

5.4 Start-up
~~~~~~~~~~~~

``make xcc-startup`` runs ``benches/xcc_startup.sp`` at ss and ff: one
stage loaded by both summers, inputs at 0.36 V, the operating point taken
for the final level and the transient started with trim at 0 V. The run
lasts 72,000 unit intervals of the 12 GBd line (6 us). It fails unless the
output common mode ends within 2 mV of its level. The results are given in
the following table (schematic, run by hand on the final cells with R11 and
R12 at 200 kohm and the inputs fed through the second CTLE stage's 395 ohm
load, about 27 CPU s for both corners; from ideal inputs at 4.4 Mohm the
times were 1,581 and 1,468 ns).

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Corner
     - Output CM (mV)
     - Within 2 mV from (ns)
     - Within 2 mV from (UI)
   * - ss
     - 517.5
     - 1,671
     - 20,048
   * - ff
     - 570.0
     - 1,541
     - 18,493

From a discharged trim, N14 drives the sense node hard, and at ss the
output common mode stays near 0.3 V for about 1.4 us while trim slews up.
It then reaches its level within about 0.2 us.

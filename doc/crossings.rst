.. ----------------------------------------------------------------------------
.. crossings.rst    the lane at crossed corners
.. ----------------------------------------------------------------------------

Crossed corners
===============

The locked corners pair the slow process with 105 C, the low supply and the
high passives, and the fast process with 0 C, the high supply and the low
passives. Some references of the lane lean on that pairing. The CTLE sets its
current against the Vsg of one device, whose process and temperature terms
cancel where slow meets hot. The gain stage did the same with the Vgs of one
device, then with a weighted pair (section 3), until its slow loop took a
fraction of the supply as its reference (section 1.1). The crossings
below pair process, temperature, supply and passives otherwise. They are not
sign-off corners and carry no row of their own. The specification's rows
are read against them to show where the design leans on the pairing.

``make crossings`` runs at every crossing the rx_input and ctle decks, the
gain stage sweep of ``make xcc-sweep`` at the crossing's rscale and both
input common modes, the vcm_ref start-up of ``make startup-vcm``, the block
runs of the long channel, and the transistor lane on codes that the RTL
trained against the model of that crossing's block runs. The lane runs on
the long channel at every crossing, and on the short channel at ss_cold and
ff_passives_high as well. Each job runs one ngspice process at a time, two
jobs run at once unless ``JOBS`` says otherwise, and the results table is
written to ``build/crossings/results.rst``. Every figure in this document
comes from the schematic netlists.

1 Crossings
-----------

The crossings are listed in the following table. Every local net carries
0.15 fF times cscale, as at the locked corners.

================  =======  ========  =======  ======  ======  ====================================
Crossing          Process  Temp (C)  vdd (V)  rscale  cscale  Case
================  =======  ========  =======  ======  ======  ====================================
ss_cold           ss       0         0.665    1.2     1.1     slow and cold
ff_hot_low        ff       105       0.665    0.8     0.9     fast and hot at low supply
ss_passives_low   ss       105       0.665    0.8     0.9     low passives with slow devices
ss_review         ss       105       0.665    0.8     1.1     low resistors, high capacitors
ff_passives_high  ff       0         0.735    1.2     1.1     high passives with fast devices
================  =======  ========  =======  ======  ======  ====================================

A crossing's header holds the kit's model file for its process, its
temperature, and the parameters vdd, rscale, cscale and cwire, written as
for a locked corner. The block runs and the lane bench are given the
crossing's process as their corner name, because the block figures take a
temperature label from a locked corner. Every simulation uses the
crossing's own header.

1.1 Run on the present cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings JOBS=3`` ran on commit b041961, with the trim DACs of 30 uA
or less, the summer's resized tap path and the gain stage's reference at
0.775 of vdd (schematic). It took 2,984 CPU s and 19 min 22 s of wall time
beside ``make xcc-sweep``, and every figure met its row. A first run on the
same cells with R11 and R12 of xcc_amp at 4.4 Mohm and the slicer balance
searched over -0.3 to 0.3 V stopped at ff_passives_high (see the design
failure note on the gain stage's sense node under a node shunt). The dummy
slicer's trim pair was turned off after this run, which the lane runs below
do not include. The figures of the decks and of the vcm_ref start-up are
listed in the following table.

================  ================  ===================  ====================  =========================  ===========
Crossing          Return loss (dB)  Peaking code 0 (dB)  Peaking code 63 (dB)  vcm_ref within 10 mV (ms)  vcm_ref (V)
================  ================  ===================  ====================  =========================  ===========
ss_cold           12.23             0.81                 19.00                 4.25                       0.450
ff_hot_low        14.46             0.28                 14.11                 2.83                       0.450
ss_passives_low   14.48             0.25                 12.49                 2.83                       0.450
ss_review         13.32             0.32                 13.32                 2.83                       0.450
ff_passives_high  12.16             0.87                 21.52                 4.96                       0.498
================  ================  ===================  ====================  =========================  ===========

The gain stage sweep's figures are listed in the following table, each the
worse of the two input common modes. The output common mode is read against
0.50 to 0.53 V at 0.665 V and the same fraction of the supply at 0.735 V.

================  ====  ==============  ==================  ================  ===============  ===================  =========  =============
Crossing          Gain  Output CM (mV)  Inside window (mV)  Compression (dB)  Hysteresis (mV)  Vds1 at 150 mV (mV)  Loop gain  Limits missed
================  ====  ==============  ==================  ================  ===============  ===================  =========  =============
ss_cold           1.82  516.1 to 516.1  13.9                0.36              1.05             157                  0.034      none
ff_hot_low        1.56  517.5 to 517.5  12.5                0.40              0.39             142                  0.047      none
ss_passives_low   1.50  518.0 to 518.0  12.0                0.44              0.69             139                  0.051      none
ss_review         1.50  518.0 to 518.0  12.0                0.44              0.69             139                  0.051      none
ff_passives_high  1.92  569.9 to 569.9  15.8                0.23              0.46             213                  0.028      none
================  ====  ==============  ==================  ================  ===============  ===================  =========  =============

The block runs' main figures on the long channel are listed in the
following table.

================  =========================  =========================  =====================  ================  ===================  ========================  =======
Crossing          CTLE code 55 peaking (dB)  Gain stage at 10 MHz (dB)  Summer at 10 MHz (dB)  Tap code 63 (mV)  Threshold span (mV)  Clock to Q at 20 mV (ps)  CPU (s)
================  =========================  =========================  =====================  ================  ===================  ========================  =======
ss_cold           15.90                      5.23                       2.74                   140.1             492                  34.1                      46
ff_hot_low        11.36                      4.14                       1.46                   107.6             525                  25.7                      48
ss_passives_low   10.10                      3.49                       -0.47                  95.6              459                  35.7                      44
ss_review         10.93                      3.49                       -0.47                  95.7              453                  36.3                      44
ff_passives_high  18.11                      6.14                       4.48                   161.5             606                  21.0                      44
================  =========================  =========================  =====================  ================  ===================  ========================  =======

The lane's figures are listed in the following table. Every run compared
its bits with no error and trained in 25.79 us. The summer eye is lowest
at ss_passives_low (70.8 mV against the 40 mV of the specification's
slow-corner row), and the model's height agrees within 12.5%.

================  =======  ======  ====  ===============  ================  ===============  ====================  ===============  =======
Crossing          Channel  Errors  Bits  Summer eye (mV)  Model height (%)  Model width (%)  CTLE, tap, threshold  Energy (pJ/bit)  CPU (s)
================  =======  ======  ====  ===============  ================  ===============  ====================  ===============  =======
ss_cold           long     0       528   183.4            11.3              2.0              53, 0, 52             0.287            297
ss_cold           short    0       536   244.9            4.3               4.6              56, 1, 49             0.286            286
ff_hot_low        long     0       528   115.6            12.5              2.9              55, 0, 43             0.451            308
ss_passives_low   long     0       528   70.8             8.8               2.9              55, 1, 40             0.403            279
ss_review         long     0       528   85.7             7.1               2.1              55, 0, 41             0.404            285
ff_passives_high  long     0       528   300.1            1.7               1.4              52, 0, 52             0.395            360
ff_passives_high  short    0       536   313.4            11.6              1.9              57, 0, 51             0.394            351
================  =======  ======  ====  ===============  ================  ===============  ====================  ===============  =======

Sections 2 to 6 report the earlier runs, on cells before these repairs.

Two runs of ``benches/crossings.py``, the script behind ``make crossings``,
are reported. The first ran on the cells as they stood before the crossings
were run, with the lane at three crossings only. The second ran on the cells of the
final lane runs, in which ctle_stage has a larger capacitor bank (bits 1 and
2 at 110 and 220 fF, with switches of 256 and 512 fins). The bias cell,
xcc_amp and dfe_summer are the same in both runs.

2 Front-end decks and start-up
------------------------------

The figures of the decks and of the vcm_ref start-up are listed in the
following table, as first run / second run. A star marks a figure that
misses its row of the specification, or a start-up that ends more than
10 mV from its level.

================  ================  ===================  ====================  ====================  =============
Crossing          Return loss (dB)  Peaking code 0 (dB)  Peaking code 63 (dB)  vcm_ref settled (ms)  vcm_ref (V)
================  ================  ===================  ====================  ====================  =============
ss_cold           12.24 / 12.23     0.58 / 0.78          17.69 / 18.96         4.25 / 4.25           0.450 / 0.450
ff_hot_low        14.47 / 14.46     0.21 / 0.30          13.14 / 14.13         2.83 / 2.83           0.450 / 0.450
ss_passives_low   14.49 / 14.48     0.18 / 0.25          11.42 * / 12.49       2.83 / 2.83           0.450 / 0.450
ss_review         13.33 / 13.32     0.24 / 0.32          12.11 / 13.32         2.83 / 2.83           0.450 / 0.450
ff_passives_high  12.17 / 12.16     0.68 / 0.90          20.40 / 21.56         4.96 / 4.96           0.498 / 0.498
================  ================  ===================  ====================  ====================  =============

The CTLE's peaking at code 63 missed 12 dB at ss_passives_low on the first
cells, where the resistors and capacitors are both low with slow devices.
The second run meets it with 0.49 dB to spare. vcm_ref settles latest at
ff_passives_high, 4.96 ms after power-up, against 4.25 ms at the worst
locked corner. The least time from power-up to the first start was
therefore raised from 5 ms to 6 ms. rx_input was repeated with ``signoff sim`` at ss
with temp 0, which is ss_cold, and gave 12.236 dB as above.

3 Gain stage sweep
------------------

The sweep's figures are listed in the following table, each the worse of
the two input common modes (0.34 and 0.38 V). The stage and its summer
load did not change between the runs, and the second run repeats the first
within 0.01 dB. The sweep feeds each stage 10 uA of ibias from an ideal
source, as ``make xcc-sweep`` does, so the bias cell is no part of it.

================  ====  ==============  ================  ===============  ===================  =========  =============================
Crossing          Gain  Output CM (mV)  Compression (dB)  Hysteresis (mV)  Vds1 at 150 mV (mV)  Loop gain  Limits missed
================  ====  ==============  ================  ===============  ===================  =========  =============================
ss_cold           1.51  569 to 570      1.46              0.36             184                  0.021      compression * and output CM *
ff_hot_low        1.83  446 to 447      0.22              0.19             100                  0.136      output CM *
ss_passives_low   1.49  520 to 521      0.45              0.17             140                  0.049      none
ss_review         1.49  520 to 521      0.45              0.17             140                  0.049      none
ff_passives_high  2.18  502 to 503      0.08              0.33             160                  0.040      none
================  ====  ==============  ================  ===============  ===================  =========  =============================

The output common mode leaves its 0.50 to 0.53 V window at ss_cold and
ff_hot_low, and the compression at 150 mV exceeds 1 dB at ss_cold. Vds1 is
held to 120 mV at slow crossings only, as at the locked corners. The
hysteresis and the loop gain stay within their limits everywhere.

These runs used the cell with one common-mode loop. The cell has since
gained a slow second loop on stacked devices, which holds the common mode
under mismatch. The sweep at the two failing crossings alone, on the new
cell (runs by hand, schematic), read 566.7 mV with 1.51 dB of compression
and 3.08 to 3.85 mV of hysteresis at ss_cold, and 453.5 mV at ff_hot_low.
The slow loop follows the common-mode shift of a compressed stage within
the sweep's 80 ns passes, hence the hysteresis.

The reference of the slow loop is now 3.75 times a pmos stack's level less
3.12 times a weakly inverted nmos diode's, weighted by resistor ratios (see
the failure note *Gain stage output common mode at crossed corners*). The
xcc step of ``benches/crossings.py`` at the two crossings alone, on that cell
(runs by hand, schematic, input CM 0.34 and 0.38 V), read 511.8 mV with at
most 0.33 dB of compression and 1.40 mV of hysteresis at ss_cold, and
513.4 mV with 0.37 dB at ff_hot_low, within every limit of the sweep.

4 Block runs of the long channel
--------------------------------

The block runs' main figures are listed in the following table. Only the
CTLE's figures changed between the runs, so the others are given once.

================  =========================  =========================  =====================  ================  ===================  ========================
Crossing          CTLE code 55 peaking (dB)  Gain stage at 10 MHz (dB)  Summer at 10 MHz (dB)  Tap code 63 (mV)  Threshold span (mV)  Clock to Q at 20 mV (ps)
================  =========================  =========================  =====================  ================  ===================  ========================
ss_cold           14.68 / 15.87              3.56                       3.16                   128.1             448                  30.8
ff_hot_low        10.53 / 11.38              5.63                       2.06                   105.1             455                  23.0
ss_passives_low   9.17 / 10.10               3.29                       -0.18                  84.5              394                  31.7
ss_review         9.85 / 10.93               3.29                       -0.18                  84.6              394                  32.3
ff_passives_high  17.06 / 18.15              7.44                       5.13                   163.9             549                  19.1
================  =========================  =========================  =====================  ================  ===================  ========================

At rscale 0.8 with slow devices the summer's gain falls below one, and the
tap DAC reaches 84.5 mV at code 63 against the 120 mV of the plan.

5 Bias cell
-----------

The bias cell is unchanged. A constant-gm reference, whose currents follow
1/rscale, was considered for the gain stage and the summers and rejected on
the runs below.

The gain stage's and summers' currents are not set by the fixed reference.
Each stage's common-mode loop sets its current to a fixed load drop over
the load resistance, so the current already rises as the resistors fall.
Their ibias sets other things. In xcc_amp it is the current at which the
diode N1 gives the common-mode reference, and in dfe_summer it feeds the tap
DAC, whose current flows in the summer loads at every code, and the
common-mode amplifier. A stage's gain is gm/Id times its load drop, and
gm/Id falls as the current density rises at low rscale.

The runs are listed in the following table. Each is the operating point and
AC analysis of the block runs' front-end deck (driver, long channel, front
end and both summers at code 52) with the first run's cells, made by a
scratch script that is not kept. A reference of 30 uA stands for a bias
that follows 1/rscale from ss to ss_review.

===================================  ==================  ===============  ===========  ============================  ==================
Run                                  CTLE at 6 GHz (dB)  Gain stage (dB)  Summer (dB)  Pads to summer at 6 GHz (dB)  Gain stage CM (mV)
===================================  ==================  ===============  ===========  ============================  ==================
ss, as committed                     -0.75               4.06             1.86         4.66                          523
ss_review, as committed              -5.60               3.29             -0.18        -2.84                         526
ss_review, reference 30 uA           -5.61               2.18             -0.32        -4.06                         561
ss_review, summers' ibias 1.5 times  -5.60               3.29             -0.25        -2.91                         526
ss, reference 13.3 uA                -0.74               4.98             2.12         5.78                          488
ss, summer pair 108 fins             -0.75               4.06             3.74         6.03                          523
ss_review, summer pair 108 fins      -5.60               3.29             2.16         -0.84                         526
===================================  ==================  ===============  ===========  ============================  ==================

From ss to ss_review, which differ only in rscale, the gain from the pads to
the summer output at 6 GHz falls by 7.5 dB, of which the CTLE loses 4.9 dB,
the summer 2.0 dB and the gain stage 0.8 dB. A reference raised as 1/rscale
raises the gain stage's common-mode reference and lowers its gain by
1.1 dB, and the summers lose gain as their tap DAC takes more of the load
current. A lower reference raises the gain stage's gain but moves its
output common mode out of its window. The summer's main pair at 108 fins
instead of 72 gains 2.3 dB at ss_review, which is a change to dfe_summer.
The gains therefore cannot be held by the bias cell, and the summer eye
meets its row at every crossing without a change to it (section 6).

6 Lane at the crossings
-----------------------

The lane bench (``benches/lane.py``, as in sign-off) ran at each crossing in
the second run: block runs, training of the RTL
against the model, then 590 UI of PRBS15 through the pads, the channel and
the transistor lane on the trained codes, and the model's replay of the
same run. Its figures are listed in the following table (schematic; the
model's height and width are its errors against the transistors). A run
of a few hundred bits proves no error rate. The training logic changed while
this run was made, so the two ss_cold runs trained on the earlier RTL and
the other five on the later one. Every run trained in 25.67 us.

================  =======  ======  ====  ===============  ================  ===============  ====================  ===============  =======
Crossing          Channel  Errors  Bits  Summer eye (mV)  Model height (%)  Model width (%)  CTLE, tap, threshold  Energy (pJ/bit)  CPU (s)
================  =======  ======  ====  ===============  ================  ===============  ====================  ===============  =======
ss_cold           long     0       520   157.9            59.3 *            1.4              53, 0, 52             0.271            1180
ss_cold           short    0       528   213.6            5.1               4.6              56, 1, 48             0.270            1196
ff_hot_low        long     0       520   157.6            15.8              3.6              55, 0, 48             0.460            1125
ss_passives_low   long     0       520   73.3             18.7              4.4              55, 1, 41             0.390            1120
ss_review         long     0       520   77.7             19.9              4.4              54, 0, 42             0.390            999
ff_passives_high  long     0       520   426.4            3.0               3.5              53, 0, 58             0.402            1143
ff_passives_high  short    0       528   388.0            8.7               1.9              57, 0, 58             0.400            1196
================  =======  ======  ====  ===============  ================  ===============  ====================  ===============  =======

Every run compared its bits with no error, and the summer eye meets the
specification's 40 mV at every crossing, lowest at ss_passives_low. Energy
per bit is held at the typical corner only, and it reads 0.27 to
0.46 pJ/bit here. The typical corner's 0.39 pJ/bit was not rerun, because
the bias cell did not change. The model's eye was
59.3% above the transistors' at ss_cold on the long channel, where the row
allows 20%. With the second CTLE stage's common-mode droop in the model, a
rerun of the two ss_cold lanes read 9.3% (long, 164.4 mV on the
transistors, codes 53, 0, 51) and 6.7% (short, 210.7 mV, codes 56, 1, 49),
by ``benches/crossings.py --only lanes --crossings ss_cold`` run by hand on
the cells before the new gain-stage reference and the slicer and trim DAC
changes (see the failure note
*Model eye high on the long channel at ss_cold*).

The first run's lane bench was made at three crossings before the
ctle_stage change, with the figures in the following table (schematic). On
the codes that the RTL trained, ss_review reads 75.8 mV, where an earlier
run on hand-picked codes had read 20.9 mV.

================  =======  ======  ====  ===============  ================  ===============  ====================  ===============
Crossing          Channel  Errors  Bits  Summer eye (mV)  Model height (%)  Model width (%)  CTLE, tap, threshold  Energy (pJ/bit)
================  =======  ======  ====  ===============  ================  ===============  ====================  ===============
ff_hot_low        long     0       520   143.0            21.7 *            3.7              55, 1, 47             0.460
ss_passives_low   long     0       520   67.6             17.9              3.7              55, 2, 41             0.390
ss_review         long     0       520   75.8             15.2              3.6              54, 3, 41             0.391
================  =======  ======  ====  ===============  ================  ===============  ====================  ===============

7 Design failures
-----------------

The failures that the crossings found are described in their own notes,
listed in the following table.

=================================================  ==========================================
Note                                               State
=================================================  ==========================================
CTLE peaking short of 12 dB with low passives      fixed in ctle_stage
Gain stage output common mode at crossed corners   fixed in xcc_amp
Stage gains fall with the resistor spread          open, row met, the fix belongs in dfe_summer
Model eye high on the long channel at ss_cold      fixed in the model
Gain stage sense node under a node shunt           fixed in xcc_amp and the block runs
=================================================  ==========================================

At the crossings, the gain stage's output common mode (ss_cold and
ff_hot_low), its compression (ss_cold) and the model's eye height on the
long channel (ss_cold, and ff_hot_low on the first cells) failed, and the
CTLE's peaking at ss_passives_low failed on the first cells only.

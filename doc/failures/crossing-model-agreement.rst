.. ----------------------------------------------------------------------------
.. crossing-model-agreement.rst    model eye high on the long channel at ss_cold
.. ----------------------------------------------------------------------------

Model eye high on the long channel at ss_cold
=============================================

1 Failure
---------

The lane bench on the long channel at ss_cold (slow, 0 C, 0.665 V,
rscale 1.2, cscale 1.1), run by ``make crossings`` on trained codes
(CTLE 53, tap 0), read a summer eye of 157.9 mV on the schematic against
251.6 mV in the model's replay of the same run. The height error was 59.3%,
against the specification's 20% for agreement, and the width error 1.4%.
The short channel at ss_cold agreed within 5.1%, and every other run at a
crossing within 19.9% (ss_review).

The worst samples were those that the note *Model eye high on the long
channel at ss* describes for the locked slow corner, only deeper. The
transistors' worst one was bit 507, a lone one after 12 zeros, at 68.5 mV
against 144.0 mV in the model, and their worst zero bit 465, the first
zero after 15 ones, at -90.0 mV against -145.7 mV. Away from long runs the
model's levels were flat at about 143 mV, held by the gain stage's static
compression, while the transistors' ones averaged 163 mV.

2 Cause
-------

A run of the driver, the long channel and the front end on the lane's
bits at ss_cold (schematic, code 53, 590 UI, summers as load, slicers in
reset, run by hand) probed both CTLE stages. At the second stage's output
the first bit after 9 to 15 like bits reaches 44 to 58 mV at six of the
seven such bits, where the model's CTLE gives 77 mV, and its output common
mode falls from about 380 mV to 284 to 295 mV at that bit. Bits after runs
of one or two reach 110 mV there, against 78 mV in the model, because the
model's static curve comes from a DC sweep and limits the peaked signal
too early. The first stage's output at those six bits is 9 to 25 mV.

The replay of the lane run on the cells of this note (old model, 163.5 mV
on the schematic against 252.2 mV, 54.3%) was then fed the probed
waveforms in place of the model's own blocks. With the probed second-stage
output it read 194.8 mV (19.2%), and with the probed gain-stage output as
well 168.4 mV (3.0%). The CTLE therefore holds most of the error. The gain
stage holds the rest, because its gain falls with its input common mode
(1.22 at the worst bits against 1.37 to 1.44 elsewhere).

3 Droop state in the model
--------------------------

The bit model now carries the second stage's common-mode limit as one
state m, the CTLE output low-passed over the run. Wherever the output u
(after the static curve, whose largest output is L) opposes m, it is cut in
proportion:

.. code-block:: text

   tau dm/dt = clip(u / L, -1, 1) - m
   y         = u (1 - D max(0, -sgn(u) m))

A run of like bits leaves the output at its own level and drives m to its
sign, and the first bits of the other sign are cut by up to D, recovering
as m follows them. The replay works the state on its time grid, and the
stream used by training and the margins works it over one period of the
repeating pattern.

D and tau come from a block run made with the others at every corner and
channel mode: the bench driver, the mode's channel and the front end at
the mode's middle CTLE code (52 long, 60 short), with both summers as the
gain stage's load and no slicers. The pattern is an alternating preamble of
8 bits and then, for runs of 16, 8 and 4, a run of ones, a lone zero and a
one, a run of zeros, a lone one and a zero (104 UI with the idle and the
tail). At the centre of every bit that changes sign, the second stage's
output is compared with the model's CTLE driven by the run's own pads (its
small-signal response at that code and its static curve). D and tau are
chosen so that the ratio of the two varies least over the transitions. A
constant ratio is left to the static curve, because the static curve is
low on every peaked bit, as section 2 shows. D is searched from 0 to 0.95
and tau from 2 UI to 5 ns. Below 2 UI the state follows the last bit
alone, and D and tau trade against each other with almost no change in
the fit (at tt, 0.95 at 79 ps against 0.47 at 200 ps).

The figures of the final block runs are listed in the following table
(schematic, block runs of the model and lane benches). A time constant of
167 ps is the lower end of the search.

============  =======  ====  ====  ========
Corner        Channel  Code  D     tau (ps)
============  =======  ====  ====  ========
tt            long     52    0.47  198
tt            short    60    0.06  167
ss            long     52    0.61  167
ss            short    60    0     167
ff            long     52    0.32  167
ff            short    60    0.05  167
ss_cold       long     52    0.65  302
ss_cold       short    60    0.06  167
============  =======  ====  ====  ========

The droop run costs 8.0 CPU s alone (ss_cold, long) and 10 to 14 CPU s
beside other runs, about a tenth of the block runs of one corner and mode.
A CI run makes six sets of block runs, one more in the slow test of the
block runs and one more for the planted fault that moves a model row, so
the droop run adds about 65 CPU s to CI on a quiet machine.

4 Results
---------

The lane runs on the final model are listed in the following table
(schematic against model, long-channel lane bench by ``signoff sim`` at ss
and tt, crossings by ``benches/crossings.py --only lanes --crossings
ss_cold``, 528 to 536 bits compared with no error). The column without
droop is the replay of the same transistor run with D set to zero, which
is the model as it stood before.

============  =======  =====================  ===========  ==========  ================  ======  =====
Corner        Channel  CTLE, tap, threshold   Transistors  Model (mV)  Without droop     Height  Width
                                              (mV)                     (mV, height)      (%)     (%)
============  =======  =====================  ===========  ==========  ================  ======  =====
ss_cold       long     53, 0, 51              164.4        179.7       252.2, 53.4%      9.3     1.4
ss_cold       short    56, 1, 49              210.7        224.8       225.0, 6.8%       6.7     2.6
ss            long     54, 0, 50              184.0        197.7       218.6, 18.8%      7.4     0.7
tt            long     55, 0, 56              298.2        302.8       302.8, 1.6%       1.6     0
============  =======  =====================  ===========  ==========  ================  ======  =====

The model benches at tt, ss and ff on both channels trained with no
failure flag and met every row. The long channel's margin at ss is
195.1 mV and 0.829 UI (212.6 mV and 0.834 UI in the clean-clone CI run
before the change), and the short channel's 194.9 mV and 0.931 UI.

An earlier form of the fit searched tau from 50 ps. It gave 0.95 at
79 ps at tt and 0.87 at 112 ps at ss, and the lane bench read 1.76% at tt
and 5.70% at ss on the long channel (ss on code 55), and 9.0% at ss_cold.
The lower end of the search was raised to 2 UI for the reason given in
section 3, and every run above was repeated.

The model still lies above the transistors at every run listed. The fitted
depth is read at the CTLE's output, so it also stands in for the gain
stage's loss of gain as its input common mode falls. A model of that loss
would need a sweep of the gain stage at a second input common mode, which
was not made. The gain stage's output common mode still leaves its window
at this crossing (see *Gain stage output common mode at crossed corners*).

.. ----------------------------------------------------------------------------
.. datasheet.rst    quay-sampler receiver lane datasheet
.. ----------------------------------------------------------------------------

quay-sampler: 12 GBd NRZ receiver lane
======================================

quay-sampler receives 12 GBd NRZ data on one differential pair and delivers
a 16-bit word at 750 MHz. It is built in transistors from pad to parallel
word on the ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ± 5%
from 0 to 105 C. A 100 Ω termination sits behind 200 fF pads. Two
source-degenerated CTLE stages with switched RC codes and a gain stage with
cross-coupled NMOS cascodes follow, then a half-rate direct one-tap DFE with
StrongARM slicers and SR latches, dividers and a demultiplexer to eight
lanes at 1.5 GHz. Logic on the word clock builds the word and trains the
lane. One design serves a 5 dB and a 16 dB channel at 6 GHz.

.. code-block:: text

    pad/ESD ─ rx_term ─ ctle_stage ─ ctle_stage ─ xcc_amp ─┬─ dfe_summer even ─┬─ strongarm data even
                                                           │      ▲ tap        └─ strongarm error even
                                                           └─ dfe_summer odd ──── strongarm data odd
    ck0/ck180 ─ clk_buf ─┬─ slicer clocks
                         └─ div2 ─ div2 ─ div2 ─ retiming ─ demux2 tree ─ lane[7:0], err[3:0]
                         rx_logic: gearbox ─ 16-bit word, training, PRBS checker, registers

Every figure in this datasheet names its run and its source. Schematic
figures come from ngspice runs of the xschem netlists with junction areas
and 0.15 fF of estimated wire load on every local net. No analog layout is
drawn on ASAP7. Model figures come from the bit-by-bit model, whose
parameters come from block runs of the schematic at the same corner. Layout
figures come from the logic's routed database. A transistor run of a few
hundred bits proves no error rate, and ngspice's devices are silent in
transient. Every rate below is an estimate of the model, with the noise and
jitter that it assumes. The channels are the project's own RLGC models, and
no compliance with a standard is claimed.

1 Operating conditions
----------------------

The lane is specified at the three corners of the following table. Resistors
and capacitors are ideal, with the spreads given as rscale and cscale, and
every local net carries cwire times cscale.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 14 14 18

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - rscale
     - cscale
     - cwire (fF)
   * - tt
     - typical
     - 0.700
     - 25
     - 1.0
     - 1.0
     - 0.15
   * - ss
     - slow
     - 0.665
     - 105
     - 1.2
     - 1.1
     - 0.15
   * - ff
     - fast
     - 0.735
     - 0
     - 0.8
     - 0.9
     - 0.15

The bench driver gives 800 mVppd into a matched 100 Ω load with 20 ps edges
behind 200 fF pads, through 100 nF coupling capacitors of the host board.
The bench clocks ck0 and ck180 are 6 GHz, rail to rail, driven through 50 Ω
with 15 ps edges. The reference input iref takes 20 µA.

2 Channel modes
---------------

One design serves both channels. The channel-mode register selects only the
range of CTLE codes that training searches. The modes are listed in the
following table, and their insertion loss is plotted in
``doc/channel_loss.png``.

.. list-table::
   :header-rows: 1
   :widths: 14 34 16 18 18

   * - Mode
     - Channel
     - Loss at 6 GHz
     - CTLE codes
     - CTRL.mode
   * - short
     - package-and-trace route, RLGC ladder of 12 sections
     - 5 dB
     - 56 to 63
     - 0
   * - long
     - board trace, RLGC ladder of 18 sections
     - 16 dB
     - 48 to 55
     - 1

.. image:: channel_loss.png

The loss that each mode supports with training is given in section 8.

3 Ports
-------

The analog part has the ports of the following table at its boundary with
the bench and the logic.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Port
     - Direction
     - Meaning
   * - inp, inn
     - in
     - Line input at the pads, AC coupled by the host
   * - ck0, ck180
     - in
     - 6 GHz clocks, 0 and 180 degrees
   * - iref
     - in
     - 20 µA reference current
   * - rstb
     - in
     - Divider reset, active low
   * - ctle5 to ctle0
     - in
     - CTLE code (rs[2:0] on bits 5 to 3, cs[2:0] on bits 2 to 0)
   * - tap5 to tap0, thr5 to thr0
     - in
     - DFE tap code and error threshold code
   * - ofe, ofo, ofr (6 bits each)
     - in
     - Offset trim codes of the even, odd and error slicers
   * - zero
     - in
     - Input-zeroing switch of both summers
   * - lane7 to lane0
     - out
     - Demultiplexed data at 1.5 GHz
   * - err3 to err0
     - out
     - Demultiplexed error samples at 1.5 GHz
   * - ck1g5, ck750
     - out
     - Lane clock and word clock
   * - vdd, vss
     - supply
     - 0.7 V ± 5%

The logic (``rx_logic``) has the ports of the following table. Every output
but the word is driven from a flop with an asynchronous reset.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk
     - in
     - 1
     - 750 MHz word clock (ck750)
   * - rst_n
     - in
     - 1
     - Reset, active low, asserted asynchronously and released on the clock
   * - lane, err
     - in
     - 8, 4
     - Demultiplexed data and error samples
   * - reg_write, reg_address, reg_write_data
     - in
     - 1, 3, 32
     - Host register port, written on the rising edge
   * - reg_read_data
     - out
     - 32
     - Register addressed at the previous rising edge
   * - ctle_code, tap_code, thr_code
     - out
     - 6 each
     - Codes to the analog part
   * - ofs_even, ofs_odd, ofs_err
     - out
     - 6 each
     - Offset trim codes to the analog part
   * - zero
     - out
     - 1
     - Asserted during the offset trim
   * - word, word_err
     - out
     - 16, 8
     - Parallel data, bit 0 first in time, and its error samples

4 Codes
-------

The codes are static between trainings. Their ranges are listed in the
following table (schematic, tt, from the block runs of the model benches,
the ctle and dfe_loop benches).

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Code
     - Range
     - Effect
   * - ctle_code
     - 0 to 63
     - rs[2:0] sets the degeneration resistance and cs[2:0] the capacitor
       bank of both CTLE stages. Code 0 peaks 0.52 dB and code 63 17.83 dB
       at tt (section 6).
   * - tap_code
     - 0 to 63
     - First-tap current of both summers, one polarity, 0 to about
       120 mV at the summer output (a step of 242 mV between the two
       decisions at code 63, tt)
   * - thr_code
     - 0 to 63, offset binary
     - Error threshold, 267 mV·(2c − 63)/63 at the error slicer's input
       (about 8.5 mV a step), no zero code
   * - ofs_even, ofs_odd, ofs_err
     - 0 to 63, mid-scale 32
     - Slicer offset trim, ±60 mV at the slicer input in steps of about
       1.9 mV

5 Registers and word bits
-------------------------

Writes are taken on the rising edge at which reg_write is high, and reads are
registered. Addresses 5 to 7 read as zero. The register map is listed in the
following table. Fields and their reset values are given in section 4 of
the training logic document (``doc/logic.rst``).

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 54

   * - Address
     - Register
     - Access
     - Fields (bits)
   * - 0
     - CTRL
     - write, read
     - start (0), mode (1), prbs_enable (2), override (3)
   * - 1
     - STATUS
     - read
     - busy (0), done (1), offset_fail (2), ctle_fail (3), lms_fail (4),
       timeout (5), step (10:8), metric (21:16)
   * - 2
     - CODES_LINK
     - read, write under override
     - ctle_code (5:0), tap_code (13:8), thr_code (21:16)
   * - 3
     - CODES_OFFSET
     - read, write under override
     - ofs_even (5:0), ofs_odd (13:8), ofs_err (21:16)
   * - 4
     - PRBS
     - read
     - errors (15:0), lock (16)

Lane k carries half-word bit k, and half-word bit 0 is the first in time.
Error lane j carries the error sample of half-word bit 2j. The gearbox
captures the first half-word on the falling edge of the word clock and loads
the word on the rising edge. The RTL and the model use the same positions,
listed in the following table. Every lane bench checks the lane order on the
transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Word bit
     - Source
     - Slicer
   * - word[k], k = 0 to 7
     - lane[k], first half-word
     - even k on ck0, odd k on ck180
   * - word[8 + k], k = 0 to 7
     - lane[k], second half-word
     - even k on ck0, odd k on ck180
   * - word_err[j], j = 0 to 3
     - err[j], first half-word, sample of word[2j]
     - error slicer on ck0
   * - word_err[4 + j], j = 0 to 3
     - err[j], second half-word, sample of word[8 + 2j]
     - error slicer on ck0

6 Electrical characteristics
----------------------------

Every row of the specification is listed in the following table with its
worst figure at each corner where it is held, its source, its limit and its
status. The table is generated by ``doc/tables.py`` from the values that
``signoff run signoff/lane.toml`` writes to
``build/signoff/lane/spec/values.csv``, and its title names the run. The
status holds the worst figure against the row's limit by the rule that
signoff applies, and a row that the run did not measure is listed as not
run. A row held at fewer corners leaves the others blank (·), and a corner
that the run lacks is marked with a dash (–). The rows of the logic and its
layout are held once, in the tt column, because they simulate no process
corner, and the flow times its own slow and fast corners. Stretch rows gate
nothing. The lane rows come from PRBS15 through pads, channel and the
transistor lane on the codes that the RTL found against the model at the
same corner, and the bits-compared rows count the bits. The model's margins
are estimates at 1e-12 with 1.5 mV rms noise at the summer output and
300 fs rms jitter, before residual offset.

.. include:: spec_tables.rst
   :start-after: table rows begins
   :end-before: table rows ends

The tables of sections 6, 10, 12 and 13 that name a run in their title are
made again after a sign-off run by the following command, from the
project's root.

.. code-block:: text

    python3 doc/tables.py build/signoff/lane/spec/values.csv \
        --run "clean-clone CI run of commit <commit>" -o doc/spec_tables.rst

7 Training
----------

Nothing starts at reset. After reset release the host writes CTRL with the
mode and start together, and the training time runs from reset release, that
write included. The host must not start the first training before vcm_ref
has settled, at least 6 ms after power-up (section 11). Training runs the
steps of the following table in a fixed order. The cycles come from every
model bench of the clean-clone CI run of commit 38cd66b (model, RTL in
Icarus against the block runs of each corner), which gave the same counts
at every corner and on both channels.

.. list-table::
   :header-rows: 1
   :widths: 20 44 18 18

   * - Step
     - Method
     - Cycles
     - Time (µs)
   * - Offset trim
     - Zero asserted, binary search of each slicer's trim on the ones
       density, then counts at F − 1 and F + 2 that bracket its result
     - 552
     - 0.74
   * - CTLE search
     - Sign-sign LMS on tap and threshold at each code of the mode, then a
       threshold scan for the eye metric
     - 14,282
     - 19.04
   * - Final LMS
     - Best code, tap and threshold
     - 2,000
     - 2.67
   * - Front-end offset
     - Threshold on the zeros' and the ones' levels, the mean subtracted
       from the three trims
     - 2,500
     - 3.33
   * - Reset release to the first step, host write included
     -
     - 5
     - 0.01
   * - Total
     -
     - 19,339
     - 25.79

A failed result check sets its STATUS flag (offset_fail, ctle_fail,
lms_fail, or timeout for a stall) and ends training with done set and busy
clear, the codes of the failed step left readable. The training trace of
``doc/training_trace.png`` shows the codes against time.

The trace below comes from ``make training-trace`` (RTL in Icarus against
the model of the tt block runs, long channel, run by hand on the sources of
commit 38cd66b). Training ended at 25.79 µs with CTLE 54, tap 0, threshold 50 and
trims 32, 32 and 34. The
threshold visits each CTLE code's ones' level and then scans below it, and
in the front-end step it follows the zeros' level before it returns.

.. image:: training_trace.png

8 Supported channel loss
------------------------

The loss that each mode supports was found by training the RTL against the
model over channels from 2 to 40 dB at 6 GHz (``make loss-sweep``, model
on schematic block runs, run by hand at tt and ss on the sources of
a22bf84, whose table equals that of an earlier run on the same model and
block runs). Each
channel is an RLGC ladder fitted by ``channel/ladder.py`` with the long
route's skin-effect and dielectric terms scaled by its loss over 16 dB,
with the long route's 18 sections and 1 ns of delay, so that the 16 dB
point is the long route itself. The loss is the ladder's S21 at 6 GHz in
ngspice. The block runs are those of the corner, with the channel's
response taken through the same driver, pads and termination. One more
point puts two copies of the long route in series (31.95 dB at 6 GHz and
2 ns of delay), so that loss and delay both lie beyond the long mode.

A point is supported when training ends done with no failure flag and the
margins at 1e-12 meet the specification's 15 mV and 0.2 UI. The margins
are listed in the following table (mV / UI at 12 GBd, 1.5 mV rms noise,
300 fs rms jitter, before residual offset). A point marked missed trained
with margins under the specification's, one marked closed trained to an eye
that is closed at 1e-12 (its vertical figure is then the opening at the
sampling phase, below zero), and one marked ctle_fail ended training with
that flag.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Loss (dB)
     - short mode, tt
     - short mode, ss
     - long mode, tt
     - long mode, ss
   * - 2
     - 283.3 / 0.92
     - 191.5 / 0.94
     - 338.3 / 0.92
     - 230.7 / 0.91
   * - 5
     - 275.4 / 0.92
     - 197.0 / 0.93
     - 332.0 / 0.92
     - 237.8 / 0.89
   * - 8
     - 255.1 / 0.92
     - 194.8 / 0.88
     - 323.9 / 0.91
     - 218.2 / 0.90
   * - 11
     - 262.2 / 0.88
     - 192.5 / 0.86
     - 317.6 / 0.89
     - 223.0 / 0.87
   * - 14
     - 262.9 / 0.86
     - 172.7 / 0.85
     - 311.7 / 0.87
     - 202.4 / 0.85
   * - 16
     - 227.1 / 0.85
     - 167.7 / 0.82
     - 290.2 / 0.85
     - 207.1 / 0.83
   * - 18
     - 203.5 / 0.82
     - 150.7 / 0.80
     - 259.1 / 0.82
     - 185.7 / 0.80
   * - 20
     - 174.1 / 0.78
     - 146.0 / 0.76
     - 219.2 / 0.78
     - 151.7 / 0.77
   * - 24
     - 152.3 / 0.73
     - 100.6 / 0.70
     - 109.5 / 0.63
     - 81.1 / 0.67
   * - 26
     - 118.0 / 0.68
     - 51.4 / 0.61
     - 55.0 / 0.49
     - 47.3 / 0.56
   * - 28
     - 60.9 / 0.55
     - 45.8 / 0.60
     - 14.6 / 0.29 (missed)
     - -2.3 / 0.00 (closed)
   * - 30
     - 21.9 / 0.37
     - 34.9 / 0.58
     - -27.3 / 0.00 (closed)
     - -29.2 / 0.00 (closed)
   * - 32
     - -11.3 / 0.00 (closed)
     - -2.0 / 0.00 (closed)
     - ctle_fail
     - ctle_fail
   * - 34
     - -38.1 / 0.00 (closed)
     - -25.4 / 0.00 (closed)
     - ctle_fail
     - ctle_fail
   * - 36
     - ctle_fail
     - ctle_fail
     - ctle_fail
     - ctle_fail
   * - 40
     - ctle_fail
     - ctle_fail
     - ctle_fail
     - ctle_fail
   * - long route twice
     - -0.1 / 0.00 (closed)
     - -10.7 / 0.00 (closed)
     - ctle_fail
     - ctle_fail

Every point ended training done. Those with no failure flag took 25.67 to
25.83 µs. The short mode is supported from 2 to 30 dB and the long mode from
2 to 26 dB, at tt and at ss alike. Up to 20 dB the long mode's codes give
the larger margin, and from 24 dB the short mode's, which peak more.

Beyond its supported loss each mode first trains with no flag and misses the
margins. The short mode's eye is closed at 32 and 34 dB at both corners. The
long mode reads 14.6 mV and 0.29 UI at 28 dB at tt, and its eye is closed at
28 dB at ss and at 30 dB at both corners. From 36 dB in the short mode and
from 32 dB in the long mode training ends with ctle_fail, because no code's
eye metric reaches the 10 mV floor. Note that a training with no flag does
not show margin on such a channel. The CTLE check counts fewer than 1 in
1,000 ones below the threshold, far from 1e-12, and the swept channels up to
4 dB beyond a mode's supported loss trained with no flag.

With the long route twice in series, training ends with ctle_fail in the
long mode at tt and ss. The short mode trains with no flag to codes 63
and 62 with the tap at 6 and 5, and its eye is closed (-0.1 mV at tt,
-10.7 mV at ss). The sweep took 746 CPU s at tt (152 s of block runs) and
639 CPU s at ss (113 s). The plot ``doc/loss_sweep.png`` shows the table.

.. image:: loss_sweep.png

9 Energy
--------

The lane's energy per bit is the mean supply power over the data part of
each lane bench's run, divided by 12 Gb/s. It covers the whole analog part
from the termination to the demultiplexer outputs, the clock buffers and
dividers included, and leaves out the logic and the bench's own sources.
Each block's share is read through a zero-volt source in its supply in
``spice/lane.sp``. The figures are listed in the following table (schematic,
clean-clone CI run of commit 38cd66b, pJ per bit, short channel / long
channel).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - tt
     - ss
     - ff
   * - Front end
     - 0.1986 / 0.1993
     - 0.1503 / 0.1510
     - 0.2808 / 0.2815
   * - DFE
     - 0.1839 / 0.1839
     - 0.1404 / 0.1401
     - 0.2522 / 0.2524
   * - Clock buffers and dividers
     - 0.0086 / 0.0086
     - 0.0074 / 0.0074
     - 0.0104 / 0.0104
   * - Retiming and demultiplexer
     - 0.0019 / 0.0018
     - 0.0018 / 0.0018
     - 0.0019 / 0.0020
   * - Reference current (20 µA), the remainder
     - 0.0012 / 0.0012
     - 0.0011 / 0.0011
     - 0.0013 / 0.0013
   * - Total
     - 0.3942 / 0.3949
     - 0.3010 / 0.3015
     - 0.5466 / 0.5477

The front end carries the CTLE stages, the gain stage, the bias and the
termination's divider, and the DFE the summers with their tap currents,
the four DACs and the slicers with their SR latches. The clock buffers and
dividers switch small loads, so their share is under 2%. The specification
binds the total at tt to 1.2 pJ.

Each of the four DACs of the DFE takes its supply through its own zero-volt
source in ``spice/dfe.sp``. Their mean currents over the data part of the
same runs, at the trained codes, are listed in the following table (µA,
short channel / long channel).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - DAC
     - tt
     - ss
     - ff
   * - Even data slicer's trim DAC
     - 13.2 / 13.2
     - 13.7 / 10.7
     - 17.3 / 17.3
   * - Odd data slicer's trim DAC
     - 13.2 / 13.2
     - 13.7 / 10.7
     - 17.3 / 17.3
   * - Error slicer's trim DAC
     - 18.7 / 18.7
     - 14.7 / 15.0
     - 24.4 / 24.4
   * - Threshold DAC
     - 17.2 / 18.2
     - 13.3 / 13.3
     - 19.0 / 22.4

A DAC's current depends on its code. Over all 64 codes, one DAC loaded by
its slicer drew at most 21.3 µA at tt, 17.1 µA at ss and 28.0 µA at ff
(codes 21 and 42, fast devices with rscale 0.8 at 0.735 V), and 25.7 µA at
the crossing ff_hot_low (operating points of the DAC's netlist, run by hand,
schematic). The DACs drew 118 to 161 µA at tt in the previous revision.

10 Latency
----------

Latency runs from the start of a word's first bit at the pad to the
word-clock edge that loads the word register. The lane bench reads it from
the transistor lane's outputs at the word clock, with the gearbox's counted
cycles, as the worst over every whole word of the run. The latency rows
are listed in the following table, generated with that of section 6.

.. include:: spec_tables.rst
   :start-after: table latency begins
   :end-before: table latency ends

The steps were last read in the clean-clone CI run of commit 3af29a2, on
cells whose slicers had a narrower threshold pair, and their totals lie
within 0.1 UI of those of the clean-clone CI run of commit 38cd66b. They are listed
in the following table (schematic, clean-clone CI run of commit 3af29a2,
short channel / long channel).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Step (UI)
     - tt
     - ss
     - ff
   * - Rest of the word at the pad (counted)
     - 15 / 15
     - 15 / 15
     - 15 / 15
   * - Pad to lane outputs, last half-word (at most)
     - 5.5 / 5.3
     - 5.9 / 5.8
     - 5.2 / 5.1
   * - Lane outputs to the registering edge (least)
     - 4.1 / 4.1
     - 4.2 / 4.2
     - 4.1 / 4.1
   * - Total (worst word)
     - 24.62 / 24.47
     - 25.13 / 25.04
     - 24.31 / 24.15

The rest of the word is counted. The wait in the gearbox is the least time
from a change of the lane outputs to the word-clock edge that takes it, so
the step from pad to lane outputs is the remainder and is at most what the
table gives.

11 Start-up
-----------

No start-up path is built into rx_term. The termination divider charges the
host's coupling capacitors with a time constant near 1.5 ms. ``make
startup-vcm`` runs rx_term from discharged capacitors at each corner and
prints when vcm_ref stays within 10 mV of its level: 3.87 ms at tt, 4.25 ms
at ss and 3.31 ms at ff (schematic, run by hand on the committed netlist),
and 4.96 ms at the latest at the crossed corners of ``make crossings``. The
least time from power-up to the first start is therefore 6 ms.

12 DFE feedback with doubled wire loads
---------------------------------------

The first tap is fed back directly. Each data slicer's SR latch drives the
tap pair of the other phase's summer, which must settle within one UI. The
``dfe_loop`` bench drives both loops with the deciding slicer at 20 mV, tap
code 63 and ck180 moved 4 ps early and late, at the nominal wire load and
with every wire load doubled. The timing margin is the time from the tap's
settling to 95% to the receiving slicer's clock edge. Its rows are listed
in the following table, generated with that of section 6.
``doc/dfe_loop.rst`` describes the bench and how each figure moves.

.. include:: spec_tables.rst
   :start-after: table dfe_loop begins
   :end-before: table dfe_loop ends

The bench's other figures are listed in the following table (schematic,
clean-clone CI run of commit 38cd66b), as nominal / doubled.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Loop time, clock edge to tap settled to 95% (ps)
     - 33.8 / 36.2
     - 47.7 / 52.3
     - 26.0 / 27.7
   * - Slicer clock to SR latch output at 20 mV (ps)
     - 27.7 / 29.9
     - 38.0 / 41.4
     - 21.3 / 22.8
   * - Tap step, 10% to 95% (ps)
     - 8.8 / 9.4
     - 13.7 / 15.2
     - 7.2 / 7.5
   * - Tap DAC's lowest mirror drain at code 63 (mV)
     - 182.5 / 182.5
     - 116.9 / 116.9
     - 242.1 / 242.1

13 Logic layout
---------------

The logic is synthesised and laid out by the kit's stock OpenROAD flow for
asap7 (``flow/run.py`` with ``flow/config.mk`` and ``flow/constraint.sdc``,
``make flow``). It is synthesised in LVT cells against the slow Liberty,
placed at 20% utilisation, given a
clock tree, repaired at the slow and fast corners together and routed, with
a timing derate of 5% on both corners (early 0.95, late 1.05). The word
clock is 1,333 ps. The lanes change a quarter period after each edge of the
word clock, and the host port, codes and word take a fifth of the period
each way. The routed database is timed at each corner on its own, with the
parasitics extracted from its wires. The rows of the flow are listed in the
following table, generated with that of section 6.

.. include:: spec_tables.rst
   :start-after: table flow begins
   :end-before: table flow ends

The size and cost of the routed logic are listed in the following table
(layout, clean-clone CI run of commit 38cd66b).

.. list-table::
   :header-rows: 1
   :widths: 52 24

   * - Figure (routed layout)
     - Value
   * - Cells
     - 5,200
   * - Core area (µm²)
     - 2,934
   * - CPU of the bench (s)
     - 978

.. image:: flow_routed.png

14 Margins from the model
-------------------------

The vertical margin and the bit error rate at the slow corner against the
sampling phase are plotted in ``doc/margin_scan.png`` (``make margin-scan``,
model, run by hand at ss on trained codes: short channel CTLE 57, long
channel CTLE 55, tap 0 on both). The margins are estimates at 1e-12 with
1.5 mV rms noise at the summer output and 300 fs rms jitter, before residual
offset. The figures are listed in the following table (model, make
margin-scan run by hand at ss, entered with commit 08601c0).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure (model, ss)
     - short channel
     - long channel
   * - Margin at the trained phase (mV)
     - 195.0
     - 212.6
   * - Highest margin (mV), phase from the trained one (UI)
     - 195.6, −0.19
     - 218.6, −0.12
   * - Width at 0 mV (UI)
     - 0.93
     - 0.83
   * - Width at 15 mV (UI)
     - 0.91
     - 0.81

.. image:: margin_scan.png

15 Open items
-------------

Every item that is not met stands in ``signoff/pending``, which CI prints.
Beyond the rows of section 6, the items of the following table are open.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Item
     - State
   * - Channels beyond a mode
     - Training ends done on every channel of the loss sweep. Up to 4 dB
       beyond a mode's supported loss it ends with no flag on an eye that
       is closed at 1e-12, because the CTLE check counts at about 1e-3
       (section 8).
   * - CPU of CI
     - The clean-clone CI run of commit 38cd66b took 6,543 CPU s, and a
       run of the same work at 0cd3f6d 6,738 CPU s, against
       the 5,500 planned for CI before the recovered-clock mode, within
       the 8,000 allowed. The offset bench grew by about 750 CPU s with
       the slower trim DACs of 30 µA.

16 Sign-off
-----------

``signoff run signoff/lane.toml`` is the sign-off of the lane, and only its
last line SIGNOFF PASS signs it off. The clean-clone CI run of commit
38cd66b ended SIGNOFF OPEN. The 37 rows of the lane as built were met, the
18 rows of the recovered-clock mode stood open in ``signoff/pending``
because their benches do not exist yet, and the four planted faults were
caught (a CTLE switch polarity, a training start that keeps the tap, the
error slicer's threshold pair crossed twice, and the flow's hold margin left
at -200 ps). It took 28 min 29 s and 6,543 CPU s on 8 cores. In that run
every model and lane bench made its own block runs and training, each lane
output drove one port buffer and the LVT gearbox flops of the routed logic,
and the err lanes were compared on a section with the threshold 16 codes
down and on one at code 63. Section 6 gives its figures, and the other
sections name the runs of their own figures. A last clean-clone run, of
0cd3f6d, gave the same values in every row in 29 min 9 s and 6,738 CPU s,
and one of 217c1fb in 27 min 12 s and 6,228 CPU s. The last, of ebb6324,
gave the same values again, but on a machine that ran every bench 1.9 to
2.3 times longer it took 1 h 3 min 43 s and 14,402 CPU s, over the 8,000
that CI allows, and the last, of a880db2, the same values in 58 min 5 s and
13,229 CPU s on that machine (``ci-cpu`` in ``signoff/pending``).

The release check, ``signoff run signoff/lane.toml --release``, was not run
on this revision, because it passes only with nothing open. The items of
section 15 are the project's own and hold no row of the specification.

17 Devices and capacitance
--------------------------

No analog layout is drawn, so the fins and the explicit capacitors of each
cell stand for its area. They are listed in the following table, counted by
``doc/area.py`` from the schematic netlists of this revision (wire loads of
0.15 fF a net left out).

.. include:: area_table.rst
   :start-after: area table begins
   :end-before: area table ends

The gain stage's output common mode is held by a fast loop against the Vgs
of its bias diode and a slow loop that trims the fast one. The slow loop's
reference is a resistor divider at 0.775 of vdd (R14 and R15, 1 Mohm in
all, 0.7 µA), so that the level is a fraction of the supply, as the
summers' own common-mode loop is. Its comparator (N15 to N19) holds 644
fins, its trim device N14 96 fins and its integrator C15 2.7 pF (2.97 pF at
cscale 1.1). The reference of the previous revision, a weighted difference
of a pmos stack and an nmos diode, held 51,968 fins and a 30 pF integrator,
and the lane 64,472 fins and 33.4 pF. The window of 0.50 to 0.53 V holds
at 0.665 V, and at 0.7 and 0.735 V it is read as the same fraction of the
supply. In the clean-clone CI run of commit 38cd66b the block runs'
operating points put the output common mode at 543.2 mV at tt, 517.4 mV
at ss and 570.0 mV at ff, 14.7, 12.6 and 15.7 mV inside that window.

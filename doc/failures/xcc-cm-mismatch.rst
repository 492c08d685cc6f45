.. ----------------------------------------------------------------------------
.. xcc-cm-mismatch.rst    gain stage output common mode under mismatch
.. ----------------------------------------------------------------------------

Gain stage output common mode under mismatch
============================================

The first mismatch seeds of the xcc_amp sweep moved the output common mode
out of its 0.50 to 0.53 V window. Seed 1 read 499.7 mV at tt, rscale 0.8 and
an input common mode of 0.34 V, against 524.9 mV with no mismatch, and the
stage current rose from 1.02 to 1.16 mA. With seeds 1 to 4 the common mode
left the window in 37 of 48 runs of ``make xcc-sweep``.

Cause
-----

The common-mode loop compared the divided output common mode with the Vgs
of the 4-fin bias diode N1, through the 4-fin devices N8 to N11. Each of
these has a threshold sigma of 10 mV, and the sense divider (0.554) scales
any offset by 1.8 at the output. An operating point of the schematic at tt
(input common mode 0.36 V, both summers as load, one scratch deck not kept
in the project) with a 10 mV shift on one device at a time moved the output
common mode by the amounts in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Device
     - Role
     - Output CM per +10 mV
   * - N1
     - bias diode, the reference
     - -17.2 mV
   * - N8
     - sense input
     - -17.4 mV
   * - N9
     - mirror of ibias into the amplifier
     - +17.8 mV
   * - N10
     - pmos mirror, diode side
     - +13.8 mV
   * - N11
     - pmos mirror, output side
     - -14.7 mV
   * - N3, N4, N6
     - servo tail, input device, cascode
     - 0.5 mV or less

Over 40 seeds the output common mode of that operating point had a sigma
of 30.9 mV. The reference and the sense device must stay at the fin density
of N1 (2.5 uA a fin), where the Vgs of nmos_lvt holds over the locked
corners, and ibias is 10 uA, so a wider single device needs more current.
N1 alone gives 17 mV of sigma while it carries only ibias.

Attempts
--------

Every figure in the following table comes from the schematic with both
summers as load. Sigma is that of the output common mode over seeds 1 to 40
at tt, rscale 1.0 and an input common mode of 0.36 V (operating points of
scratch decks built from the sweep's own cells, not kept in the project).
Runs in window counts the 48 seeded runs of the sweep by their operating
point. Hysteresis is that of ``benches/xcc_sweep.py`` at the named run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 14 40

   * - Variant
     - Sigma (mV)
     - Runs in window
     - Result
   * - As committed (4-fin N1, N8 to N11)
     - 30.9
     - 11 of 48
     - The reference and the loop set the spread.
   * - N8 to N11 at 16 fins and 40 uA, N1 unchanged
     - 19.2
     - 21 of 48
     - N1 sets the floor, and the stage draws 58 uA more at tt.
   * - N1 and N8 to N11 as stacks of 16 devices of 64 fins at 10 uA
     - 2.4
     - 48 of 48
     - The loop oscillates near 500 MHz. With 1 pF on cmfb it is stable,
       but the slow loop gives 1.50 mV of hysteresis at ss, rscale 1.2,
       0.38 V (1.12 mV with 0.5 pF).
   * - As above with N8, N10 and N11 at 40 uA (8 devices of 128 fins)
       and N9 as 16 devices of 256 fins
     - 2.0
     - 48 of 48
     - Hysteresis 0.58 mV at ss but 1.53 mV at tt, rscale 0.8, 0.34 V,
       and 9.4% more current at ss.
   * - Fast loop as committed, trimmed by a slow loop of stacks (the fix)
     - 2.5
     - 48 of 48
     - See below.

A stack of k devices of 4k fins in series passes 10 uA at nearly the Vgs of
one 4-fin device, because it acts as one device k times longer, while its
threshold offset falls by k. This gives the loop the same tracking over
corners with far less mismatch and no more current. The stacks' gate load
is large, so any stack inside the fast loop slows it, and the loop's lag
behind the common-mode shift at full swing reads as hysteresis.

Fix
---

The committed loop (R5 to R7, N8 to N11 at 4 fins) keeps the output common
mode at GHz rates. A second, slow loop sets its level. R11 to R13 divide the
output common mode by 0.576, N15 compares it with the stack N1 through the
stacks N16 to N18, and the integrating node trim (3 pF) drives N14, which
feeds 6 to 9 uA into the fast loop's sense node. R7 was lowered to 15k so
that this current can move either way and absorb the fast loop's offset
(about 27 mV sigma at the output, from the shifts above) with margin. N1 and
N15 to N18 are stacks of 16 devices of 64 fins at 10 uA, so only their
offset reaches the output.

The slow loop's two branches, its divider and N14 draw 30 to 35 uA, and the
stage's supply current rises by 0.9 to 4.7% over the sweep (see below),
also because the output common mode moves by a few millivolts. A
common-mode kick of 100 uA for 2 ns into each output settles as fast as in
the committed cell, with a slow tail of 0.5 mV over 30 ns (scratch deck at
tt, ss and ff).

Results
-------

The sweep was run with the measurements and limits of
``benches/xcc_sweep.py`` on the schematic, two runs at a time from a scratch
driver rather than by ``make xcc-sweep``, because the stacks make each run
take about 3.5 minutes. With no mismatch and with seeds 1 and 2, all 36 runs
met every limit. The output common mode read 505.8 to 526.1 mV, hysteresis
0.59 mV at most, compression at 150 mV 0.49 dB at most, Vds1 at 150 mV at
ss 138.8 mV at least and the loop gain 0.050 at most. Seeds 3 and 4 were not
run in transient. Their operating points, on the same rest copy that the
sweep reads, put the output common mode at 507.3 to 525.6 mV, so all 48
seeded runs sit inside the window by that measure.

The stage's figures with no mismatch at an input common mode of 0.34 V are
listed in the following table, as committed before the fix and after it
(same runs).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner, rscale
     - DC gain
     - Bandwidth (GHz)
     - Supply current (mA)
   * - tt, 0.8
     - 2.005 and 1.997
     - 28.87 and 29.06
     - 1.024 and 1.064
   * - tt, 1.2
     - 2.012 and 1.992
     - 19.75 and 19.86
     - 0.703 and 0.726
   * - ss, 0.8
     - 1.570 and 1.564
     - 32.71 and 32.95
     - 0.846 and 0.885
   * - ss, 1.2
     - 1.636 and 1.611
     - 21.42 and 21.48
     - 0.589 and 0.609
   * - ff, 0.8
     - 2.454 and 2.407
     - 24.31 and 24.50
     - 1.333 and 1.350
   * - ff, 1.2
     - 2.362 and 2.318
     - 17.17 and 17.31
     - 0.908 and 0.917

At 0.38 V the gain changes by -0.6 to -1.7%, the bandwidth by +0.3 to
+0.8% and the current by +0.9 to +4.1%. The gain falls by up to 1.9% at ff
because R11 and R12 load the outputs. Hysteresis rose from 0.33 mV at most
to 0.57 mV at most with no mismatch, since the slow loop still moves a
little during the 80 ns passes.

The lane and model benches at ss were run once each on the fixed cell
(``signoff sim signoff/lane.toml lane_long --corner ss`` and ``model_long``,
schematic, by hand). The lane compared 520 bits with 0 errors, with a
summer eye of 198.6 mV, trained codes 55, 0 and 51, and the model's eye
height 12.2% and width 0% from the transistors'. The model bench gave
margins of 212.6 mV and 0.834 UI at 12 GBd and 196.9 mV and 0.798 UI at
14 GBd, with a data level at 63.3% of the threshold's top. The clean-clone
CI run of c71d740 gave 190.9 mV and 16.5% in the lane and 209 mV and
0.84 UI in the model.

The fix leaves the output common mode at the crossings ss_cold and
ff_hot_low out of the window, and at ss_cold it raises the sweep's
hysteresis from 0.36 to 3.85 mV (see *Gain stage output common mode at
crossed corners*).

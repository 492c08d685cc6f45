.. ----------------------------------------------------------------------------
.. xcc-cm-mismatch.rst    gain stage output common mode under mismatch
.. ----------------------------------------------------------------------------

Gain stage output common mode under mismatch
============================================

The first mismatch seeds of the xcc_amp sweep moved the output common mode
out of its 0.50 to 0.53 V window. Seed 1 read 499.7 mV at tt, rscale 0.8 and
an input common mode of 0.34 V, against 524.9 mV with no mismatch, and the
stage current rose from 1.02 to 1.16 mA.

The common-mode loop compares the divided output common mode with the Vgs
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

Together they give the output common mode a sigma of about 36 mV at tt,
more than the whole window. The shifts add linearly: the draws of seed 1
predict -25.3 mV, and the run read -25.2 mV. Seed 3 draws +33 mV on N10
and predicts +58 mV.

No fix was made in this pass. Holding three sigma inside the window needs
the loop's offset cut by about 7, which 4-fin devices at 2.5 uA a fin
cannot give. Larger devices at the same density need a larger reference
current from the bias cell. At the same current, their Vgs no longer tracks
over the corners, and the sense divider must be set again. The alternative
is a reference that does not rest on the Vgs of one small device, which
the note on the gain stage output common mode at crossed corners also asks
for.

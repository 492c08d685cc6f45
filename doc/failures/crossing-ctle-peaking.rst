.. ----------------------------------------------------------------------------
.. crossing-ctle-peaking.rst    CTLE peaking short of 12 dB with low passives
.. ----------------------------------------------------------------------------

CTLE peaking short of 12 dB with low passives
=============================================

The ctle deck, run at the crossing ss_passives_low (slow process, 105 C,
0.665 V, rscale 0.8, cscale 0.9) by ``make crossings``, gives 11.42 dB of
peaking at code 63 from the schematic, under the specification's 12 dB.
The same run gives 12.11 dB at ss_review (rscale 0.8, cscale 1.1) and
13.14 dB at ff_hot_low, whose passives are those of ss_passives_low with
fast devices. The sign-off run gives 15.61 dB at the locked slow corner.

The zero of each stage sits at 1/(Rs Cs). The locked corners pair low
resistors with low capacitors and high with high, so the product spans 0.72
to 1.32 of nominal, but the slow process only meets the low product at a
crossing. There the zero lies 1.39 times above its nominal frequency, and
the slow devices' lower gm leaves less degeneration to undo, which the
1.7 dB between ff_hot_low and ss_passives_low shows.

A bias change cannot restore it. A larger CTLE current raises the DC gain
faster than the gain at 6 GHz, and peaking fell to 11.08 dB with the CTLE
reference resistor at 40 kohm and 10.57 dB at 36 kohm (ctle deck at
ss_passives_low with a changed bias netlist, schematic).

The fix is in ctle_stage (see *Larger CTLE bank lifts the long-mode data
level*). Bits 1 and 2 of the capacitor bank are now 110 and 220 fF, and
their switches have 256 and 512 fins. With these cells
the deck gives 12.49 dB at ss_passives_low, 13.32 dB at ss_review and
14.13 dB at ff_hot_low, and 0.90 dB or less at code 0 at every crossing
(``make crossings``, schematic). A bank raised by a quarter on every bit
(62.5, 125 and 250 fF with the earlier switches) had given 12.03 dB at
ss_passives_low (ctle deck, schematic).

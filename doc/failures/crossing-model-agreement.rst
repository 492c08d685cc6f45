.. ----------------------------------------------------------------------------
.. crossing-model-agreement.rst    model eye high on the long channel at ss_cold
.. ----------------------------------------------------------------------------

Model eye high on the long channel at ss_cold
=============================================

The lane bench on the long channel at ss_cold (slow, 0 C, 0.665 V,
rscale 1.2, cscale 1.1), run by ``make crossings`` on trained codes
(CTLE 53, tap 0), reads a summer eye of 157.9 mV on the schematic against
251.6 mV in the model's replay of the same run. The height error is 59.3%,
against the specification's 20% for agreement. The width error is 1.4%.
The short channel at ss_cold agrees within 5.1%, and every other run at a
crossing within 19.9% (ss_review). On the cells before the ctle_stage change
ff_hot_low read 21.7%, from its first bits after long runs as well.

The worst samples are those that the note *Model eye high on the long
channel at ss* describes for the locked slow corner, only deeper. The
transistors' worst one is bit 507, a lone one after 12 zeros, at 68.5 mV
against 144.0 mV in the model, and their worst zero is bit 465, the first
zero after 15 ones, at -90.0 mV against -145.7 mV (the even summer sampled
at its own clock edges, read by a scratch script from the run's waveforms
and the model's replay). Away from long runs the model's levels are flat
at about 143 mV, held by the gain stage's static compression, while the
transistors' ones average 163 mV. At ss_cold the gain stage also compresses
by 1.46 dB at 150 mV with its output common mode at 570 mV (see *Gain stage
output common mode at crossed corners*), so the model's static curve and
the transistors part further on every bit.

The fix is the common-mode path through the CTLE that the note on the
locked slow corner proposes, and a gain stage whose output common mode
holds its window at this crossing. Neither is made here. The row is held
at the locked corners only, where it stands in the pending list at ss.

.. ----------------------------------------------------------------------------
.. model-ctle-compression.rst    model level high on the short channel
.. ----------------------------------------------------------------------------

Model level high on the short channel
=====================================

The first model took both CTLE stages as linear, from their small-signal
response, and compressed only at the gain stage. On the short channel the
pads carry about 360 mV of main cursor and the CTLE stages limit, so the
model's main cursor at the summer output was 194 mV at code 56 at tt
against 164 mV fitted the same way to a transistor run of the front end and
summers (42% high at code 63).

The block runs now sweep the front end from the pads to the gain-stage input
at DC, up and down, at the mode's degeneration, and the model compresses the
CTLE output by that curve. At tt the model then lies within 4% of the
transistors at short code 56 and long codes 50 and 55, and 13% low at short
code 63, where the CTLE limits later at high frequency than at DC and the
summer compresses in the transistors but not in the model (hand runs of the
front end and summers on a PRBS7).

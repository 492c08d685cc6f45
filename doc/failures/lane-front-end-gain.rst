.. ----------------------------------------------------------------------------
.. lane-front-end-gain.rst    front end limits on both channels
.. ----------------------------------------------------------------------------

Front end limits on both channels
=================================

In the first transistor lane the summer outputs swung near 250 mV on both
channels, so the lane worked as a limiting receiver. The CTLE's first cut
gave about 310 mV of main cursor at its second stage output on the long
channel at code 63, four times the plan's 80 mV, and the gain stage added a
gain of 3.9 against a plan of about 1.8. Each block met its own bench
against stand-in loads, but no block held the chain's gain plan. The CTLE
gain is being cut by about 12 dB at every code and the gain stage brought to
about 1.8, with the short channel given a code that keeps its main cursor
under 150 mV at the gain stage output.

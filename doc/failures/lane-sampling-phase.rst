.. ----------------------------------------------------------------------------
.. lane-sampling-phase.rst    sampling phase chosen at a flattened peak
.. ----------------------------------------------------------------------------

Sampling phase chosen at a flattened peak
=========================================

The first lane runs at tt put the slicer clock edge on the peak of an
isolated one at the summer output. The long channel then gave 107 errors in
640 bits with the clock edge on the data transitions, and the short channel's
edge sat 28 ps late in its eye. The gain stage limits, so the pulse has a
flat top and its maximum falls late in it. The bench now takes the midpoint
of the pulse's two half-height crossings, which moved the edge about 30 ps
earlier on both channels. The limiting itself is a gain-plan fault of the
front end, noted separately.

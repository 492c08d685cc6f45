.. ----------------------------------------------------------------------------
.. xcc-bandwidth-grid.rst    gain stage bandwidth read on a coarse grid
.. ----------------------------------------------------------------------------

Gain stage bandwidth read on a coarse grid
==========================================

The hysteresis sweep of xcc_amp read its -3 dB frequency as the first point
of a 20-point-a-decade AC run below the -3 dB level. The readings moved in
steps of 12% and always lay above the true corner. At tt, rscale 0.8 and an
input common mode of 0.34 V the stage read 31.7 GHz against 28.9 GHz, and
its fixed-gate copy 22.4 GHz against 20.3 GHz. Every ss run with rscale 1.2
read 22.4 GHz for the stage, so a change of up to 12% could not be seen.

The AC run now has 50 points a decade, and the corner is interpolated in
log frequency and dB between the two points that straddle -3 dB. A single
pole and a double pole read within 1% of their known corners in the tests.

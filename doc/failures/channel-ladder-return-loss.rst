.. ----------------------------------------------------------------------------
.. channel-ladder-return-loss.rst    channel ladder return loss
.. ----------------------------------------------------------------------------

Channel ladder return loss
==========================

The first long-channel ladder held 16 sections of 5 ps, so only 80 ps of
the 1 ns route sat in the ladder and the rest in the lossless line behind
it. Its series resistance then exceeded the ladder's own inductive
reactance up to about 6 GHz, the input impedance of a leg rose to 110 to
123 ohm between 0.5 and 1 GHz, and the return loss fell to 7.4 dB, where
the distributed line that the ladder stands for has 14 dB or better.

The long ladder now has 18 sections of 7 ps (126 ps, first cut-off near
45 GHz) and the short one 12 sections of 6 ps. The loss at 6 GHz is
unchanged, and the worst return loss of a leg is 8.5 dB near 0.57 GHz on
the long channel and 16.3 dB on the short one. The remaining dip is the
cost of keeping the sections short enough for 20 GHz.

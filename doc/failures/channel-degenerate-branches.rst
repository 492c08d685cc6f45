.. ----------------------------------------------------------------------------
.. channel-degenerate-branches.rst    collapsed ladder branches
.. ----------------------------------------------------------------------------

Collapsed ladder branches
=========================

The unconstrained least-squares fit of the branch values drove one of
three dielectric branches to 13 Gohm, an open circuit with a 0.25 zF
capacitor. With the longer sections it also drove two skin branches of
the long ladder below 1 micro-ohm, which are shorts. The fit was using the
spare branches to absorb the lumped sections' own error, and the decks
would have carried elements with no physical meaning.

The ladder now has two dielectric branches (2 and 15 GHz), and the fit
holds every branch within a factor of 3 of its first guess, which is a
non-negative least-squares fit of the branch's real part to the skin
resistance or the dielectric conductance alone. The fitted loss still
follows the distributed line within 0.3 dB from 0.1 to 20 GHz.

.. ----------------------------------------------------------------------------
.. trim-check-partner-coupling.rst    trim check failed slicers moved by their partner
.. ----------------------------------------------------------------------------

Trim check failed slicers moved by their partner
================================================

The trim's result check counted the final code's unmeasured neighbour and
accepted it within 32 of 512 samples of one half. The even data slicer and
the error slicer share a summer output, and each one's balance moves by 0.35
to 0.55 mV with the other's last decision (design review of the released
lane, section X1), while the search and the check count under different
partner decisions. In the logic bench with the model's partner coupling,
this check ended in offset_fail on 1 of 6 seeds at 0.4 mV of coupling and on
6 of 6 at 1 mV, every final code within one code of its target (``python3
tb/logic_bench.py --case trim_partner_small --case trim_partner_large`` on
the previous RTL, model). The same check passed a slicer whose DAC was stuck
at a code where the slicer happened to balance.

The check now brackets the search's result. It counts at F − 1 and at F + 2,
and passes when n(F − 1) is at most 256 + 64, n(F + 2) at least 256 − 64 and
the two differ by at least 128, with F within 1 to 61. The trim takes 552
cycles in place of 483. A first form asked for a spread of 256, one half. In
a Monte Carlo of the rule on the model's stream (1.5 mV rms noise, 1 mV of
coupling, offsets drawn within ±20 mV, 360 slicers, a script run by hand
that is not part of the project) it failed 2
slicers, each with its final code within one code of its target: where a
balance falls near a code, the partner's shift brings one end of the
bracket to one half, and the spread came to 251 and 253. With a spread of
128 the same Monte Carlo failed none of 1,200 slicers. Both partner cases of
the logic bench pass on all 6 seeds, and both stuck-DAC cases end in
offset_fail (logic bench, 18 cases, model).

.. ----------------------------------------------------------------------------
.. fault-patch-stale.rst    planted fault no longer applied to its cell
.. ----------------------------------------------------------------------------

Planted fault no longer applied to its cell
===========================================

The clean-clone CI run of b70c1a5 ended SIGNOFF FAIL with every row of the
specification met or pending. The planted fault that crosses the error
slicer's threshold pair could not be applied: its context still held the
pair at nfin 16 after the pair was widened to nfin 18, so patch rejected
its one hunk and signoff reported the faults check as an error.

The patch was made again on the current cell, with the same two crossed
gate labels. On a patched copy the model bench on the long channel at ss
ended training with ctle_fail at CTLE code 48 and a margin of −41.5 mV,
and stopped because code 63 then balances at −248.7 mV (run by hand).
``tests/test_faults.py`` now applies every planted fault to the sources
with ``patch --dry-run`` in ``make check``, so a stale patch fails in the
tests before sign-off.

The next clean-clone CI run, of a658810, applied the patch but still did not
count the fault as caught. The model bench now fails when the threshold's
top is not above zero, and it exited with 1 on the patched cell, so signoff
read no value of margin_long_mv and judged nothing to have gone from pass to
fail. A training that ends with a flag already fails its rows and may leave
codes on a threshold that does not work, so the model bench now judges the
threshold's range only on a training that ended with no flag. On the
patched copy it then printed the margin of −41.5 mV and ended with 0 (run by
hand).

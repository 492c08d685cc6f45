.. ----------------------------------------------------------------------------
.. training-trim-check.rst    offset trim failed on a balanced slicer
.. ----------------------------------------------------------------------------

Offset trim failed on a balanced slicer
=======================================

At ff both model benches ended in offset_fail with every trim code near the
middle of its range. The error slicer's balance fell almost exactly on trim
code 34, where the ones density was 0.494. The search measured code 34 once
at just above one half and settled on code 33. The check then measured
code 34 again, read it at just below one half, and found both codes on the
same side. With 512 samples a count the density is known only to about
0.022 rms, so a balance that falls on a code fails this check about as often
as it passes, on a trim that is as good as it can be.

The neighbour's side is now judged within 1/16 of one half (32 of 512
samples), the counting error of its own samples. A slicer still fails where
the search ends at either end of its range, or where the density does not
cross one half near the final code.

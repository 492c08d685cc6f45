.. ----------------------------------------------------------------------------
.. training-override-start.rst    start under override trimmed against host codes
.. ----------------------------------------------------------------------------

Start under override trimmed against host codes
===============================================

A start with override set kept the host's tap and threshold for the offset
trim. With a trained threshold of 49 to 56, the error slicer's trim cannot
cancel the threshold and training ends in offset_fail. With a threshold of
34 to 36, the error slicer's trim absorbs 7.8 mV a code above 32, the
front-end step reads that as front-end offset and moves all three trims, and
the data slicers end 15 to 31 mV off with no flag. The override case of the
logic bench trimmed with the lanes held at zero and could not see it.

Every start now sets the tap to 0 and the threshold to 32 for the trim. The
host's codes are held and loaded when the trim ends, and the LMS starts from
them. The logic bench's override_live case (override, tap 4, threshold 36,
long route, live data) ends with no flag and trim residuals of +0.3, +1.4 and
+1.6 mV against a trim step of about 1.9 mV (``python3 tb/logic_bench.py``,
model). With the planted fault that keeps the codes at a start, the same
case ends in offset_fail.

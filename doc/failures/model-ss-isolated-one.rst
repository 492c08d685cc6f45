.. ----------------------------------------------------------------------------
.. model-ss-isolated-one.rst    model eye high on the long channel at ss
.. ----------------------------------------------------------------------------

Model eye high on the long channel at ss
========================================

On the long channel at ss, trained to CTLE code 53 or 55, the model's summer
eye is well above the transistors'. Over the whole run the two summer
waveforms agree closely (correlation 0.996, rms 113 and 119 mV), and the
mean levels of the ones and zeros agree within 4 mV. The difference lies in
the worst ones: a lone one after ten or more zeros reaches only 65 to 78 mV
in the transistors against 108 to 113 mV in the model, and the difference
between the two waveforms follows the mean of the last 8 to 64 bits
(correlation 0.43 to 0.46). A long run drives the front end deep into its
limit at the slow corner's low supply, and it recovers over several UI. The
model holds only a static compression after each linear block, so it
recovers at once.

Two attempts were made on the model. With the CTLE's compression from a DC
sweep of the front end (see *Model level high on the short channel*), a lane
run by hand at code 53 read a height error of 52%. Adding the summer's
compression from the gain stage's sweep brought the replay of that same run
to 46%. The clean-clone CI run, which trained to code 55, read 20.5% against
a row of 20%. Every other corner and channel lies within 9%. A model of the
slow recovery (a compression whose limit follows the recent data) is the
next step.

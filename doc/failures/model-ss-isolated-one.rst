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
a row of 20%. Every other corner and channel lies within 9%.

The third attempt looked for the block that holds the memory. A lane bench
run at ss on the long channel (schematic, code 55, 590 UI) read 188.1 mV in
the transistors against 226.6 mV in the model, a height error of 20.5%. Its
worst samples are the first bit after a long run in both directions: bit 507
(a lone one after 12 zeros) at 84 mV against 131 mV in the model, and
bit 465 (the first zero after 15 ones) at -104 mV against -136 mV. A run of
the front end and summers on the same bits, with the slicers at rest and tap
code 0, probed the inner nodes. Its summer output lies within 1.7 mV rms of
the lane's. The replay was then fed the probed waveforms in place of the
model's own blocks, with the following results.

======================================================  ===========  ======
Model from this node on, probed waveform before it      Eye (mV)     Error
======================================================  ===========  ======
Model throughout (as the lane bench replays it)         226.6        20.5%
Second CTLE stage output (model gain stage and summer)  202.9        7.9%
First CTLE stage output (model second stage onward)     224.5        19.3%
======================================================  ===========  ======

The second CTLE stage therefore holds most of the error, and the cause is a
common-mode shift. On a fast, large transition the first stage's output
common mode rises, and its mean peak grows with the run before the edge
(10 mV after a single bit, 41 mV after ten or more). The second stage's
sources follow it, and its tails, which have about 155 mV across them at ss,
conduct more. The second stage's output common mode then drops by 19 mV after
a single bit and by 66 mV after ten or more. At bit 507 it falls from 353 to
279 mV, the low output falls to 262 mV and the pair limits. The
second stage gives 50 mV there, where its own linear response to the
probed first-stage output gives 68 mV. On the falling edge that follows, the
common mode rises to 382 mV and the stage follows its linear response within
3 mV. The first stage adds a smaller part. It sits at its limit (146 mV)
through a long run, and its degeneration capacitor then holds 175 mV, so the
first bit after the run reaches 24 mV at its output against 38 mV in a
linear-then-compressed model of that stage.

Differential models were tried on this run, with their parameters from
block runs at ss (the first-stage response and DC sweep came from copies of
the front-end decks that also probe the first stage). The table below gives
the replays.

=================================================================  ===========  ======
Model of the CTLE                                                  Eye (mV)     Error
=================================================================  ===========  ======
Both stages as one, compressed by their DC sweep (present model)   226.6        20.5%
Two stages, each compressed by its own DC sweep                    227.5        21.0%
As above, first stage as a pair with its degeneration as a state   228.0        21.2%
As above, second stage also as a pair with a state                 228.5        21.5%
=================================================================  ===========  ======

The pair model takes its curve from the DC sweep, and its peaking (1.16) and
time constant (132 ps) from the stage's response. It brings the first
stage's output at bit 507 to 29 mV, but no variant lowers bit 507 at the
summer below 123 mV, because a differential model cannot carry the second
stage's common-mode limit. A time constant of twice the measured one reads
19.4%, but nothing measured supports it. The model was therefore left as it
was, and the row stays unmet at 20.5%.

The next model needs a common-mode path through the CTLE: the first stage's
output common mode as a state driven by its large transitions, and the
second stage's limit on its low output side as a function of that common
mode. Both can be measured by a short step of the two stages at each corner.

After the CTLE's capacitor bank was enlarged on bits 1 and 2 (see *Larger CTLE
bank lifts the long-mode data level*), training at ss on the long channel
picked code 54, and a lane bench run by hand at ss (schematic, 590 UI) read
190.9 mV in the transistors against 222.4 mV in the model, a height error
of 16.5%, inside the row. The common-mode limit of the second stage is
still there and the model still leaves it out, so the margin to the row is
small.

The model now carries the second stage's common-mode limit as a state,
measured by a block run of the front end at every corner (see *Model eye
high on the long channel at ss_cold*, sections 3 and 4). A lane bench run
at ss on the long channel (schematic, code 54, 528 bits compared) read
184.0 mV in the transistors against 197.7 mV in the model, a height error
of 7.4%. The model without the state replays the same run at 218.6 mV,
18.8%.

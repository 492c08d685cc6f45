.. ----------------------------------------------------------------------------
.. loss-sweep-sampling-phase.rst    training stopped by the model on lossy channels
.. ----------------------------------------------------------------------------

Training stopped by the model on lossy channels
===============================================

The model's sampling-phase rule sends an isolated one after 16 UI of zeros
and puts the slicer clock edge midway between the half-height crossings of
its pulse at the summer output. As first written, it took the highest point
of the summer in the 20 UI after the launch as the pulse's peak and the
median of those 20 UI as its base. Where no point under half height lay
before or after that peak, it raised an error. Every CTLE code of the mode
asks for its phase during the search, so one such code stopped the whole
training run in Icarus, with no flag and no codes, and the lane bench
stopped on a traceback.

Cause
-----

The rule assumed that the summer had settled on the zeros before the one
arrived. The skin effect of a lossy channel leaves a tail that lasts far
longer than 16 UI, so the summer was still falling towards the zeros' level
through the whole window. At the lowest codes of a mode, whose pulse is
smallest, the summer at the start of the window then stood above the
pulse's peak. The highest point was the window's first, and no point could
lie under half height before it. On the 32 dB ladder at tt, code 48, the
summer fell by 61 mV over the window and stood at -111.9 mV at its start,
and the peak of the one, 53.4 mV high, reached only -115.0 mV. On the long
route at code 55 the summer falls by 12.5 mV over the window and the pulse
is 348 mV high.

A channel longer than the preamble fails in another way. The preamble's own
edge then reaches the summer inside the window. With the long route twice
in series (2 ns) the one arrives 25.6 UI after its launch, beyond the
window, so the rule measured the preamble's edge.

The first loss sweep cut the long route's ladder to length, so its delay
grew with its loss, and from 24 dB no point trained. That sweep was changed
to keep the long route's delay, which moved the failure to 32 dB in the
long mode and to 34 dB in the short mode with the present block runs.

Fix
---

The isolated one is now taken as the run that carries it less the same run
without it, over 48 UI after the launch, so the settling of the preamble
drops out and a delay of up to about 3.5 ns stays inside the window. The
summer's own crossings still give the phase wherever the summer's highest
point lies inside the half-height span of that difference. That holds at
every code of the block runs of both modes at tt, ss and ff and of every
swept channel up to 30 dB, and the phases there are unchanged to the bit.
Elsewhere the difference's own crossings give the phase, and where it
never falls back under half height inside the window, or never rises above
zero, the edge goes on its peak. Every code therefore gets a phase, and the
rule raises no error.

The CTLE search then scores each code on the eye that the stream gives, and
training always ends done. On channels beyond the modes it ends with
ctle_fail, or clean with a closed eye (datasheet, section 8). The lane and
start-polarity benches print the STATUS flags and codes of a flagged
training as figures and fail with a one-line message, a training that
could not run fails every bench with a message, and the loss sweep lists a
flagged point as "training failed" with its flags.

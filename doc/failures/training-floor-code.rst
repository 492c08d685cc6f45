.. ----------------------------------------------------------------------------
.. training-floor-code.rst    eye floor counted from the wrong zero
.. ----------------------------------------------------------------------------

Eye floor counted from the wrong zero
=====================================

The lowest passing CTLE metric was computed from the threshold DAC's nominal
level, 246 mV·(2c − 63)/63, which puts the DAC's zero at code 31.5 and gave
code 33. The error slicer is trimmed with the threshold at code 32, so its
zero lies at code 32, and code 33 is only 7.8 mV above it, short of the
10 mV floor. The floor is now counted from code 32, 32 + ⌈10·63/(2·246)⌉,
which gives code 34 (15.6 mV). The logic bench's closed-eye case already
expected code 34 and passes with the RTL.

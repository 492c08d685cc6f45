.. ----------------------------------------------------------------------------
.. offset-clock-rest.rst    offset bench clocks rested while the trim DACs settle
.. ----------------------------------------------------------------------------

Offset bench clocks rested while the trim DACs settle
=====================================================

With the 30 uA trim DAC the offset bench skips 85 decisions a seed while the
DACs settle, and a seed's transient grew from 54 to 129 clock periods. Only
the settling time is needed there, not the decisions, so both bench clocks
were held low (slicers precharged) for all but the last 6 periods of each
settling interval, two time constants of a one-slicer DAC at ss, so that
the kickback's average on the trim nodes could return before the count. The
clocks were written as PWL sources with one pulse pair a running period.
Every row kept its own time, so every reading and code move stayed at the
time of the continuous clock, and the DAC read a period ahead of each count
still had its clock running. The rests covered 50 of the 129 periods.

The bench was run at tt and ss with the rests and with the continuous clock
in the same tree (``python3 benches/offset.py --corner <corner> --folder
<folder>``, schematic, two ngspice runs side by side, each corner alone).
The figures are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, continuous
     - tt, rested
     - ss, continuous
     - ss, rested
   * - CPU of the bench (s)
     - 655.9
     - 504.8, 533.2
     - 638.3
     - 505.6
   * - Wall time (min:s)
     - 5:32
     - 4:20, 4:35
     - 5:22
     - 4:15
   * - Newton iterations a seed, mean
     - 22,706
     - 18,052
     - 22,348
     - 17,684
   * - Time points a seed, mean
     - 6,214
     - 5,617
     - 6,213
     - 5,616
   * - Final codes that moved (by one)
     -
     - 3 of 48
     -
     - 1 of 48
   * - Trimmed offset, worst (mV)
     - 2.390
     - 2.390
     - 3.925
     - 3.925
   * - Trimmed offset of the even slicers, worst (mV)
     - 2.177
     - 2.177
     - 3.552
     - 1.732
   * - ``trim_unsettled_pct`` (%)
     - 0.97
     - 0.81
     - 1.59
     - 1.57

The second rested run at tt repeated every figure of the first. The machine
carried a load average of 3 to 8 on its 8 cores during these runs. The
untrimmed balances, summer gains and front-end figures were the same to the
last digit. The CPU fell by 19 to 23% at tt and by 21% at ss, and the
Newton iterations by 21% at both. A resting period still took about 36 time
points and 83 Newton iterations, against 48 and 176 for a running one,
because the 5 ps step limit holds at least 33 steps a period while the DACs
settle. Even at two iterations a step the rests could not take more than
about a quarter of the iterations off. At ss the one final code that moved
(even slicer, seed 3, 24 to 25) moved the even slicers' worst trimmed
offset by 1.8 mV.

The bench keeps its continuous clock.

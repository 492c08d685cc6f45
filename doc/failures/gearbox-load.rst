.. ----------------------------------------------------------------------------
.. gearbox-load.rst    lane outputs loaded by the wrong flip-flops
.. ----------------------------------------------------------------------------

Lane outputs loaded by the wrong flip-flops
===========================================

The lane bench loaded each lane output with the input stage of the kit's
DFFHQNx1 or DFFLQNx1 in RVT. The routed logic places a BUFx2 input buffer
on every lane and err port and maps the gearbox's first flops to DFFHQx4
and DFFLQx4 in LVT, so the lane outputs never saw a flop's D pin.

The bench then loaded each lane output with two copies of the whole
BUFx2_ASAP7_75t_L from the kit's LVT netlist, each driving the D and CLK
input stage of one LVT x4 flop, one for the falling-edge flop and one for
the word register. On the trained codes at tt on the long channel the
capture margins moved from 344.1 and 309.4 ps to 345.9 and 307.2 ps, with
no bit error (``signoff sim`` of lane_long at tt at b680803, schematic).
In the routed logic one buffer drives both flops, so each lane output
still carried one BUFx2 input (4 fins and a wire) more than the logic
gives it.

Each lane and err output now drives one port buffer, whose output drives
the input stages of both flops, with wire loads on every net. On the
trained codes at tt on the short channel the capture margins read 348.7
and 305.1 ps, against 346 and 307 ps with a buffer for each flop, with no
bit error in 536 and 0.4364 pJ a bit (``python3 benches/lane.py --channel
short`` at tt on the sources of 514fa05 with this change, schematic).
The keep-out window stays at 60 ps before and 80 ps after each word-clock
edge. The LVT flops need at most 40.2 ps of setup and 64.5 ps of hold at D
(SS Liberty), and the flow times the ports through the buffer and the clock
tree.

.. ----------------------------------------------------------------------------
.. clocking-dynamic-op.rst    clocked-inverter flops and the operating point
.. ----------------------------------------------------------------------------

Clocked-inverter flops and the operating point
==============================================

The first reduced demultiplexer used clocked-inverter (C2MOS) latches, four
transistors each. With the clocks static at time zero, every latch that
holds leaves its output and the two inner nodes of its stacks tied to the
rails only through off devices. ngspice then failed the operating point of
the clocking testbench in gmin stepping, source stepping and the transient
start alike, because each floating output set the gates of the next stage
and the chain was held only by leakage with full gain between the nodes.

The latches are now a transmission gate into an inverter. The only floating
node left in each holding latch is the inverter's gate, which is tied through
the off gate to a driven net, and every cell output comes from an inverter.
The operating point converges in source stepping with the bench clocks in
phase and with them complementary, as the lane testbench drives them.

# ----------------------------------------------------------------------------
# constraint.sdc    timing of the lane logic, in ps and fF
# ----------------------------------------------------------------------------

current_design rx_logic

set clk_period  1333
set io_share    0.2
set lane_change 333

# ----------------------------------------------------------------------------
# Word clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]

# ----------------------------------------------------------------------------
# Lanes from the demultiplexer
# ----------------------------------------------------------------------------
# The lanes run at twice the word clock, and each word-clock edge falls in
# the middle of a lane bit, so every lane changes a quarter period after
# each edge. Max and min are equal because the change is at a known phase.

set lane_ports [get_ports {lane[*] err[*]}]

set_input_delay -clock clk -max $lane_change $lane_ports
set_input_delay -clock clk -min $lane_change $lane_ports
set_input_delay -clock clk -clock_fall -add_delay -max $lane_change $lane_ports
set_input_delay -clock clk -clock_fall -add_delay -min $lane_change $lane_ports

# ----------------------------------------------------------------------------
# Host port, codes and word
# ----------------------------------------------------------------------------
# The host launches and captures on the word clock with a fifth of the period
# each way. Its shortest delay is not known, so the minimum is taken as zero,
# which leaves the host inputs to the flow's hold repair.

set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set io_delay    [expr {$clk_period * $io_share}]

set_input_delay  -clock clk -max $io_delay $host_inputs
set_input_delay  -clock clk -min 0         $host_inputs
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0         [all_outputs]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n only clears the two-flop synchroniser in rx_logic, whose release is
# retimed on clk, so its own arrival is not timed.

set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------

# Each input is driven as from a small buffer of the kit, and each output
# carries 3 fF, a few gate loads and a short wire.

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs]
set_load 3.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

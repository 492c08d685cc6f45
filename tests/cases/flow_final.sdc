current_design rx_logic
create_clock -name clk -period 1333.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 333.0000 -clock [get_clocks {clk}] -add_delay [get_ports {lane[0]}]
set_input_delay 333.0000 -clock [get_clocks {clk}] -clock_fall -add_delay [get_ports {lane[0]}]
set_false_path\
    -from [get_ports {rst_n}]
set_load -pin_load 3.0000 [get_ports {zero}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

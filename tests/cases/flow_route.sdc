current_design wacod_sar
create_clock -name clk -period 20.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 18.6100 -clock [get_clocks {clk}] -min -add_delay [get_ports {comp}]
set_input_delay 19.3000 -clock [get_clocks {clk}] -max -add_delay [get_ports {comp}]
set_load -pin_load 0.0050 [get_ports {done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

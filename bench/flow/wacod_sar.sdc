current_design wacod_sar

set clk_period 20.0

# CLOCK
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]  ;# steering inverters of the DAC, pF

# PORT DELAYS
# comp settles 0.70, 0.91 and 1.39 ns ahead of valid at fast, tt and slow (comparator bench,
# comp_lead_ns). The smallest lead sets the latest arrival and the largest the earliest.
# The leads are measured against valid at the comparator, which is this block's clk port, so
# the delays count from the port and the tree's latency is credited (no -reference_pin).
set comp_lead_min 0.70
set comp_lead_max 1.39
set_input_delay -clock clk -max [expr {$clk_period - $comp_lead_min}] [get_ports comp]
set_input_delay -clock clk -min [expr {$clk_period - $comp_lead_max}] [get_ports comp]

# The code must reach the DAC within 2 ns of valid, because the detector settles over the rest
# of the period.
set code_budget 2.0
set_output_delay -clock clk -max [expr {$clk_period - $code_budget}] [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done}]

# RESET
# rst_n comes from outside with no relation to valid. Its release only has to reach every
# register within a bound, because the first valid after it only sets running.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

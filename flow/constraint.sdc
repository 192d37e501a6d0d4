current_design empref_ctrl

# 1 MHz bench clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set inputs [get_ports {rst_n ok cmp tc[*]}]
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n and ok clear every flop at once, cmp meets a two-flop synchroniser, and the TC code
# from the memory reaches tcl through one AND gate: all are asynchronous, so they keep a
# bound but no hold check
set_max_delay 10 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

current_design wanstep_logic

# CLOCKS
create_clock -name ref_clk -period 9.804 [get_ports clk]
create_clock -name div_clk -period 8.333 [get_ports div_clk]
set_input_transition 0.15 [get_ports {clk div_clk}]

# The divider count crosses only through the Gray code and the two-flop synchroniser on the falling ref edge
set_clock_groups -asynchronous -group ref_clk -group div_clk

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_input_delay 2.0 -clock ref_clk [get_ports {rst_n addr[*] wdata[*] write slope}]

# The width detector samples wide and late on the falling ref edge
set_input_delay 1.0 -clock ref_clk -clock_fall [get_ports {wide late}]

# OUTPUTS
set_output_delay 2.0 -clock ref_clk [all_outputs]
set_load 0.02 [all_outputs]

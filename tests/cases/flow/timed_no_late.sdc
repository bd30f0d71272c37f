###############################################################################
# Created by write_sdc
###############################################################################
current_design wanstep_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name div_clk -period 8.3330 [get_ports {div_clk}]
set_propagated_clock [get_clocks {div_clk}]
create_clock -name ref_clk -period 9.8040 [get_ports {clk}]
set_propagated_clock [get_clocks {ref_clk}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {div_clk}]\
 -group [get_clocks {ref_clk}] -comment {ref_clk div_clk}
set_timing_derate -early 0.9500

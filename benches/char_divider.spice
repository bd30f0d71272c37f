Divider delay at code 12, two dividers at two clock rates from the same release

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "divider.param"        $ release_s, start_s, clock0_hz, clock1_hz, stop_s

* FORCE
vdd vdd 0 {vdd}
vrelease rst_set 0 pwl(0 0 {release_s} 0 {release_s + 50e-12} {vdd})
xdrst rst_set 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
vhigh high_set 0 {vdd}
xdhigh high_set 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
vlow low_set 0 0
xdlow low_set 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
vclk0 clk_set0 0 pulse(0 {vdd} {start_s} 20p 20p {0.5 / clock0_hz - 20e-12} {1 / clock0_hz})
xdclk0 clk_set0 0 0 vdd vdd clk0 sky130_fd_sc_hd__buf_4
vclk1 clk_set1 0 pulse(0 {vdd} {start_s} 20p 20p {0.5 / clock1_hz - 20e-12} {1 / clock1_hz})
xdclk1 clk_set1 0 0 vdd vdd clk1 sky130_fd_sc_hd__buf_4

* DUT
xdivider0 clk0 high high low low rst_n div0 vdd 0 divider   $ code 12
xdivider1 clk1 high high low low rst_n div1 vdd 0 divider
cl_div0 div0 0 10f
cl_div1 div1 0 10f

* CONTROL
.tran 1p {stop_s} 0 10p
.control
set num_threads=1
set wr_singlescale
set numdgt=12
run
wrdata divider.dat v(clk0) v(div0) v(clk1) v(div1)
.endc
.end

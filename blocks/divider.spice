.subckt divider clk code3 code2 code1 code0 rst_n div vdd vss
xhalf clk rst_n half vdd vss div2
xcount half code3 code2 code1 code0 rst_n div vdd vss counter
cw_half half vss 5f   $ wire
.ends

* BUFFER STAND-IN
.subckt buffer inp inn clk_ser clk_div vbn vdd vss
.func lim(x) {0.5 + 0.5*tanh(x/0.05)}

* LIMITING DRIVERS
bser serx vss v='v(vdd,vss)*lim(v(inp,inn))'
rser serx clk_ser 60
bdiv divx vss v='v(vdd,vss)*lim(v(inp,inn))'
rdiv divx clk_div 100

* LOADS AND SUPPLY
* a fixed current stands for the CML stage and driver supply
cinp inp vss 15f
cinn inn vss 15f
cvbn vbn vss 20f
bsupply vdd vss i=3m
.ends

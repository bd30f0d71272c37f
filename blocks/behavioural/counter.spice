* COUNTER STAND-IN
.subckt counter clk code3 code2 code1 code0 rst_n out vdd vss

* INPUTS
bclk clkx vss v='v(clk,vss)/v(vdd,vss)'
breset rstx vss v='v(rst_n,vss)/v(vdd,vss)'
bc3 c3x vss v='v(code3,vss)/v(vdd,vss)'
bc2 c2x vss v='v(code2,vss)/v(vdd,vss)'
bc1 c1x vss v='v(code1,vss)/v(vdd,vss)'
bc0 c0x vss v='v(code0,vss)/v(vdd,vss)'
aadc [clkx rstx c3x c2x c1x c0x] [clkd run c3 c2 c1 c0] adc
ahold run clear inverter

* INCREMENT
ai0 q0 n0 inverter
ax1 [q1 q0] n1 xor
aa2 [q1 q0] k2 and
ax2 [q2 k2] n2 xor
aa3 [q2 k2] k3 and
ax3 [q3 k3] n3 xor

* END OF COUNT
* the state returns to zero when the incremented count equals the code
ae0 [n0 c0] e0 xnor
ae1 [n1 c1] e1 xnor
ae2 [n2 c2] e2 xnor
ae3 [n3 c3] e3 xnor
aend [e0 e1 e2 e3] last and
anot last more inverter
ad0 [n0 more] d0 and
ad1 [n1 more] d1 and
ad2 [n2 more] d2 and
ad3 [n3 more] d3 and

* STATE
af0 d0 clkd NULL clear q0 qb0 flop
af1 d1 clkd NULL clear q1 qb1 flop
af2 d2 clkd NULL clear q2 qb2 flop
af3 d3 clkd NULL clear q3 qb3 flop
afo last clkd NULL clear od ob flop

* OUTPUT
adac [od] [ox] dac
bout oo vss v='v(vdd,vss)*v(ox)'
rout oo out 200
cclk clk vss 3f

.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.model xnor d_xnor(rise_delay=1p fall_delay=1p)
.ends

* DIVIDE-BY-2 STAND-IN
.subckt div2 clk rst_n q vdd vss delay=40p

* INPUTS
bclk clkx vss v='v(clk,vss)/v(vdd,vss)'
breset rstx vss v='v(rst_n,vss)/v(vdd,vss)'
aadc [clkx rstx] [clkd run] adc
ahold run clear inverter

* TOGGLE
aflop qbd clkd NULL clear qd qbd flop

* OUTPUT
adac [qd] [qx] dac
bq qo vss v='v(vdd,vss)*v(qx)'
rq qo q 200
cclk clk vss 3f

.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay={delay} reset_delay={delay} rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.ends

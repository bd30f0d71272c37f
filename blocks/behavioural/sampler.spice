* SAMPLER STAND-IN
.subckt sampler inp inn clk q qb vdd vss delay=30p

* DECISION
bsign signx vss v='v(inp,inn) > 0 ? 1 : 0'
bclk clkx vss v='v(clk,vss)/v(vdd,vss)'
aadc [signx clkx] [sign clkd] adc
aflop sign clkd NULL NULL qd qbd flop

* OUTPUTS
adac [qd qbd] [qx qbx] dac
bq qo vss v='v(vdd,vss)*v(qx)'
rq qo q 200
bqb qbo vss v='v(vdd,vss)*v(qbx)'
rqb qbo qb 200

* LOADS
cinp inp vss 5f
cinn inn vss 5f
cclk clk vss 10f

.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay={delay} rise_delay=1p fall_delay=1p)
.ends

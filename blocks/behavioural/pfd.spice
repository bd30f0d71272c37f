* PFD STAND-IN
.subckt pfd ref div pfd_en up dn vdd vss reset=150p

* INPUTS
bref refx vss v='v(ref,vss)/v(vdd,vss)'
bdiv divx vss v='v(div,vss)/v(vdd,vss)'
benable enx vss v='v(pfd_en,vss)/v(vdd,vss)'
bone onex vss v=1
aadc [refx divx enx onex] [refd divd en one] adc

* FLIP-FLOPS
aup one refd NULL clear upd upb flop
adn one divd NULL clear dnd dnb flop
aboth [upd dnd] both and
aoff en off inverter
aclear [both off] clear or

* OUTPUTS
adac [upd dnd] [ux dx] dac
bup uo vss v='v(vdd,vss)*v(ux)'
rup uo up 200
bdn do vss v='v(vdd,vss)*v(dx)'
rdn do dn 200

* LOADS
cref ref vss 3f
cdiv div vss 3f

.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay={reset} fall_delay={reset})
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model or d_or(rise_delay=1p fall_delay=1p)
.ends

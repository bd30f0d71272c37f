* STEPPER STAND-IN
.subckt stepper phase slope ref trk_en ib up dn vdd vss step=0.6n

* INPUTS
bphase phx vss v='v(phase,vss)/v(vdd,vss)'
bslope slx vss v='v(slope,vss)/v(vdd,vss)'
bref refx vss v='v(ref,vss)/v(vdd,vss)'
benable enx vss v='v(trk_en,vss)/v(vdd,vss)'
aadc [phx slx refx enx] [ph sl refd en] adc

* STEP PULSE
* one pulse of length step from each falling ref edge
afall refd fall inverter
adelay fall late wait
aend late stop inverter
aand [fall stop en] go and
axor [ph sl] raise xor
ahold raise lower inverter
aup [go raise] upd and
adn [go lower] dnd and

* OUTPUTS
adac [upd dnd] [ux dx] dac
bup uo vss v='v(vdd,vss)*v(ux)'
rup uo up 200
bdn do vss v='v(vdd,vss)*v(dx)'
rdn do dn 200

* LOADS
cphase phase vss 2f
cslope slope vss 2f
cref ref vss 2f
cib ib vss 5f

.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model wait d_buffer(rise_delay={step} fall_delay={step})
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.model xor d_xor(rise_delay=1p fall_delay=1p)
.ends

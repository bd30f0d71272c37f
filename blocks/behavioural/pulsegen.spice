* PULSE GENERATOR STAND-IN
.subckt pulsegen ref inj_en ib pulse sclk sclk_late vdd vss
+ delay=100p width=100p quarter=104p hold=1.4n

* INPUTS
bref refx vss v='v(ref,vss)/v(vdd,vss)'
benable enx vss v='v(inj_en,vss)/v(vdd,vss)'
aadc [refx enx] [refd end] adc
cref ref vss 5f
cenable inj_en vss 2f

* DELAY LINE
* sclk rises at the pulse centre and sclk_late a quarter oscillator period after it, and both fall hold after
* sclk rises
astart refd start early
abefore refd before late
acentre refd centre middle
aquarter refd quarter last
aclose refd close closing
ainv before stop inverter
ainvclose close open inverter
aand [start stop end] pulsed and
asclk [centre open] sclkd and
alate [quarter open] lated and

* OUTPUTS
adac [pulsed sclkd lated] [px sx lx] dac
bpulse pd vss v='v(vdd,vss)*v(px)'
rpulse pd pulse 50
bsclk sd vss v='v(vdd,vss)*v(sx)'
rsclk sd sclk 50
bsclkl ld vss v='v(vdd,vss)*v(lx)'
rsclkl ld sclk_late 50

.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p)
.model early d_buffer(rise_delay={delay} fall_delay={delay})
.model late d_buffer(rise_delay={delay+width} fall_delay={delay+width})
.model middle d_buffer(rise_delay={delay+width/2} fall_delay={delay+width/2})
.model last d_buffer(rise_delay={delay+width/2+quarter} fall_delay={delay+width/2+quarter})
.model closing d_buffer(rise_delay={delay+width/2+hold} fall_delay={delay+width/2+hold})
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model and d_and(rise_delay=1p fall_delay=1p)
.ends

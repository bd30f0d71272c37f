* INJECTOR STAND-IN
.subckt injector tail pulse vbn vdd vss itail=2.5m
.func on(x) {1/(1+exp(-(x-0.5)/0.03))}

* TAIL SWITCH
* the whole tail current stops while pulse is high
bsink tail vss i='itail*(1 - on(v(pulse,vss)/v(vdd,vss)))*tanh(max(v(tail,vss),0)/0.05)'
cpulse pulse vss 10f
cvbn vbn vss 20f
.ends

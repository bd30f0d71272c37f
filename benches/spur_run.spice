Oscillator with injector, pulse path and tracking pump at bank code 16, one run from a preset start

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)
.include "run.param"            $ fire_s, period_s, high_s, enable_s, enable_high, track_s, track_stop_s, phase_s, stop_s
.include "start.ic"             $ the run's start, from presets or a snapshot
.include "spur_circuit.spice"   $ oscillator, pulse path, samplers, pump and filter

* OPTIONS
.option method=trap

* CONTROL
.tran 1p {stop_s} 0 2p
.control
set num_threads=1
set wr_singlescale
set numdgt=12
run
let tank = v(tank_p) - v(tank_n)
let switch = v(xinjector.gate)
let centre = (v(tank_p) + v(tank_n)) / 2
let vbn = v(vbn)
let var_p = (v(xvco.var_p) + v(xvco.var_n)) / 2
let var_q = (v(xvco.var_q) + v(xvco.var_m)) / 2
let gate = (v(xvco.gate_n) + v(xvco.gate_p)) / 2
let plate0 = (v(xvco.a0) + v(xvco.b0)) / 2
let plate1 = (v(xvco.a1) + v(xvco.b1)) / 2
let plate2 = (v(xvco.a2) + v(xvco.b2)) / 2
let plate3 = (v(xvco.a3) + v(xvco.b3)) / 2
wrdata run.txt tank switch v(ref) centre vbn var_p var_q gate plate0 plate1 plate2 plate3 v(vtune) v(xfilter.zero)
.endc
.end

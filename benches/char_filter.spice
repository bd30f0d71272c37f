Loop filter admittance at two frequencies and the preset voltage

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "filter.param"         $ f_low, f_high
.csparam f_low={f_low}
.csparam f_high={f_high}

* FORCE
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg
vhold hold 0 dc 0.9 ac 1
vtrk trk 0 0
vpreset preset 0 0

* DUT
xbias iref vbn ib vpre vdd 0 bias
xfilter hold trk preset vpre vdd 0 loopfilter

* CONTROL
.control
set num_threads=1
op
let vpre_v = v(vpre)
echo "vpre_v = $&vpre_v"
let f = f_low
ac lin 1 $&f $&f
let y0_re = real(-i(vhold))
let y0_im = imag(-i(vhold))
echo "y0_re = $&y0_re"
echo "y0_im = $&y0_im"
let f = f_high
ac lin 1 $&f $&f
let y1_re = real(-i(vhold))
let y1_im = imag(-i(vhold))
echo "y1_re = $&y1_re"
echo "y1_im = $&y1_im"
wrdata filter.dat y1_re
.endc
.end

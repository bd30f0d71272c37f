Noise on vtune from the loop filter in tracking and the idle charge pump

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "filter.param"         $ f_low, f_high

* PARAMETERS
.csparam f_low={f_low}
.csparam f_high={f_high}

* FORCE
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg   $ output resistance of the reference current
vtrk trk 0 {vdd}
vpreset preset 0 0
vupp upp 0 0
rupp upp up_pfd 100
vdnp dnp 0 0
rdnp dnp dn_pfd 100
vupt upt 0 0
rupt upt up_trk 100
vdnt dnt 0 0
rdnt dnt dn_trk 100
* The inductor sets vtune's operating point at 0.9 V, as the tracking loop holds it, and is an open circuit
* across the band. It is noiseless, so only the blocks' own noise reaches vtune.
vset vset 0 dc 0.9 ac 1
lhold vset vtune 1meg

* DUT
xbias iref vbn ib vpre vdd 0 bias
xpump up_pfd dn_pfd up_trk dn_trk vtune ib vdd 0 chargepump
xfilter vtune trk preset vpre vdd 0 loopfilter
cw_vtune vtune 0 5f   $ wire to the varactors

* CONTROL
* KLU breaks .noise, so the default sparse solver runs here.
.control
set num_threads=1
set wr_singlescale
set filetype=ascii
noise v(vtune) vset dec 10 $&f_low $&f_high 1
setplot noise1
write noise_filter.raw all
wrdata noise_filter.dat onoise_spectrum
.endc
.end

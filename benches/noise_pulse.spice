Noise of the pulse generator's ramp currents, halfway down the start, end and sclk ramps

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "pulse.param"          $ trip, f_low, f_high

* PARAMETERS
.csparam f_low={f_low}
.csparam f_high={f_high}
.csparam f_cap={f_high}

* FORCE
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
iiref vdrv iref 20u
riref vdrv iref 10meg   $ output resistance of the reference current
vref ref_ideal 0 {vdd}
xref1 ref_ideal 0 0 vdrv vdrv ref_mid sky130_fd_sc_hd__buf_2
xref2 ref_mid 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_4
venable enable_set 0 {vdd}
xenable enable_set 0 0 vdrv vdrv inj_en sky130_fd_sc_hd__buf_2
* With ref high the ramps discharge. Each is held at its buffer's trip point, so its holding source
* carries the ramp current and its noise, and sees the ramp node's capacitance.
vstart xpulsegen.rs 0 dc {trip} ac 1
vend xpulsegen.re 0 dc {trip} ac 0
vsclk xpulsegen.rm 0 dc {trip} ac 0

* DUT
xbias iref vbn ib vpre vdd 0 bias
xpulsegen ref inj_en ib pulse sclk sclk_late vdd 0 pulsegen
xinjector tail pulse vbn vdd 0 injector

* LOADS
vtail tail 0 0.45   $ tank pair's source node
cw_pulse pulse 0 3f   $ wire
cl_sclk sclk 0 8f   $ phase sampler's clock input
cl_sclk_late sclk_late 0 8f   $ slope sampler's clock input
cw_vbn vbn 0 10f   $ wire
cw_ib ib 0 10f   $ wire

* PROBE
hstart start_out 0 vstart 1
hend end_out 0 vend 1
hsclk sclk_out 0 vsclk 1

* CONTROL
* KLU breaks .noise, so the default sparse solver runs here.
.control
set num_threads=1
set wr_singlescale
set filetype=ascii
op
let start_ua = -i(vstart)*1e6
let end_ua = -i(vend)*1e6
let sclk_ua = -i(vsclk)*1e6
echo "start_ua = $&start_ua"
echo "end_ua = $&end_ua"
echo "sclk_ua = $&sclk_ua"
ac lin 1 $&f_cap $&f_cap
let start_ff = imag(-i(vstart))/(2*pi*f_cap)*1e15
echo "start_ff = $&start_ff"
noise v(start_out) vstart dec 10 $&f_low $&f_high 1
setplot noise1
write noise_pulse_start.raw all
alter vstart acmag=0
alter vend acmag=1
ac lin 1 $&f_cap $&f_cap
let end_ff = imag(-i(vend))/(2*pi*f_cap)*1e15
echo "end_ff = $&end_ff"
noise v(end_out) vend dec 10 $&f_low $&f_high 1
setplot noise3
write noise_pulse_end.raw all
wrdata noise_pulse.dat onoise_spectrum
alter vend acmag=0
alter vsclk acmag=1
ac lin 1 $&f_cap $&f_cap
let sclk_ff = imag(-i(vsclk))/(2*pi*f_cap)*1e15
echo "sclk_ff = $&sclk_ff"
noise v(sclk_out) vsclk dec 10 $&f_low $&f_high 1
setplot noise5
write noise_pulse_sclk.raw all
.endc
.end

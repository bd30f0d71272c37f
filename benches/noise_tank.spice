Noise current into the tank at the balanced point of the cycle, code 16 and vtune 0.9 V

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "tank.param"           $ tank_cm, f_low, f_high

* PARAMETERS
.csparam f_low={f_low}
.csparam f_high={f_high}

* FORCE
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
iiref vdrv iref 20u
riref vdrv iref 10meg   $ output resistance of the reference current
vtune vtune 0 0.9
vbank0 bank0 0 0
vbank1 bank1 0 0
vbank2 bank2 0 0
vbank3 bank3 0 0
vbank4 bank4 0 {vdd}
vref ref_ideal 0 0
xref1 ref_ideal 0 0 vdrv vdrv ref_mid sky130_fd_sc_hd__buf_2
xref2 ref_mid 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_4
venable enable_set 0 0
xenable enable_set 0 0 vdrv vdrv inj_en sky130_fd_sc_hd__buf_2
* Both tank nodes are held at the oscillation's common mode, the state of every zero crossing. The sources
* carry the short-circuit noise current of everything on the tank.
vhold_p tank_p 0 dc {tank_cm} ac 1
vhold_n tank_n 0 dc {tank_cm}

* DUT
xcoil tank_p tank_n coil
xvco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd 0 vco
xpulsegen ref inj_en ib pulse sclk sclk_late vdd 0 pulsegen
xinjector tail pulse vbn vdd 0 injector
xphase tank_p tank_n sclk phase phase_b vdd 0 sampler
xslope tank_p tank_n sclk_late slope slope_b vdd 0 sampler
xbias iref vbn ib vpre vdd 0 bias
xbuffer tank_p tank_n clk_ser clk_div vbn vdd 0 buffer

* LOADS
cw_tail tail 0 3f   $ wire
cw_pulse pulse 0 3f   $ wire
cw_sclk sclk 0 3f   $ wire
cw_sclk_late sclk_late 0 3f   $ wire
cw_vbn vbn 0 10f   $ wire
cw_ib ib 0 10f   $ wire
cw_vpre vpre 0 2f   $ wire
cw_clk_div clk_div 0 4f   $ wire
cl_phase phase 0 5f   $ stepper
cl_slope slope 0 5f   $ stepper
cl_clk_div clk_div 0 5f   $ divider
cser clk_ser 0 150f   $ serializer

* PROBE
* half the difference of the holding currents, the floating noise current into the tank, at 1 V/A
hsense_p sense_p 0 vhold_p 0.5
hsense_n sense sense_p vhold_n -0.5
* their sum, which carries the tail current's noise
hsum_p sum_p 0 vhold_p 1
hsum_n sum sum_p vhold_n 1

* CONTROL
* KLU breaks .noise, so the default sparse solver runs here.
.control
set num_threads=1
set wr_singlescale
set filetype=ascii
op
let tail_v = v(tail)
echo "tail_v = $&tail_v"
noise v(sense) vhold_p dec 10 $&f_low $&f_high 1
setplot noise1
write noise_tank.raw all
noise v(sum) vhold_p dec 10 $&f_low $&f_high 1
setplot noise3
write noise_tank_sum.raw all
setplot noise1
wrdata noise_tank.dat onoise_spectrum
.endc
.end

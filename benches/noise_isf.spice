Oscillator phase shifts from small charge kicks into the tank, free running at code 16 and vtune 0.9 V

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "isf.param"            $ kick size and timing, start presets, stop

* OPTIONS
.option method=trap klu

* PARAMETERS
.csparam stop={stop}
.param kick_peak={kick_charge/6p}

* FORCE
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
iiref vdrv iref 20u
riref vdrv iref 10meg   $ output resistance of the reference current
vtune_set vtune_set 0 0.9
* the loop filter's C2 behind 100 ohm holds vtune against the varactors' rectified current
rtune vtune_set vtune 100
ctune vtune 0 7p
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
* Kicks of 11 ps base into tank_p and out of tank_n, one every kick_spacing. The second source joins at
* kick_double, so the later kicks carry twice the charge at the same phases. Every corner of one kick must
* lie at least 0.5 ps from every other, because the varactor model stops the run at breakpoints closer than
* that (a 1 fs top, or two sources' edges 1e-24 s apart). A top of 0 is taken as the default width and gave
* over 200 times the charge.
ikick tank_n tank_p pulse(0 {kick_peak} {kick_first} 5p 5p 1p {kick_spacing})
ikick2 tank_n tank_p pulse(0 {kick_peak} {kick_double} 5p 5p 1p {kick_spacing})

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
cw_tank_p tank_p 0 5f   $ wire
cw_tank_n tank_n 0 5f   $ wire
cw_tail tail 0 3f   $ wire
cw_pulse pulse 0 3f   $ wire
cw_sclk sclk 0 3f   $ wire
cw_sclk_late sclk_late 0 3f   $ wire
cw_vbn vbn 0 10f   $ wire
cw_ib ib 0 10f   $ wire
cw_vpre vpre 0 2f   $ wire
cw_ref ref 0 10f   $ wire
cw_clk_div clk_div 0 4f   $ wire
cl_phase phase 0 5f   $ stepper
cl_slope slope 0 5f   $ stepper
cl_ref ref 0 5f   $ PFD and logic
cl_clk_div clk_div 0 5f   $ divider
cser clk_ser 0 150f   $ serializer

* START
* the presets of the characterisation's free run at this code and vtune
.ic v(vtune)=0.9 v(tank_p)={tank_p0} v(tank_n)={tank_n0} v(vbn)={vbn0}
+ v(xvco.var_p)={var_p0} v(xvco.var_n)={var_p0} v(xvco.var_q)={var_q0} v(xvco.var_m)={var_q0}
+ v(xvco.gate_n)={gate0} v(xvco.gate_p)={gate0}
+ v(xvco.a0)={plate0} v(xvco.b0)={plate0} v(xvco.a1)={plate1} v(xvco.b1)={plate1}
+ v(xvco.a2)={plate2} v(xvco.b2)={plate2} v(xvco.a3)={plate3} v(xvco.b3)={plate3}

* CONTROL
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(tank_p) v(tank_n)
tran 1p $&stop 0 1.99p
let tank = v(tank_p)-v(tank_n)
wrdata noise_isf.dat tank
.endc
.end

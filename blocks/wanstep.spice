* WANSTEP TOP LEVEL
.subckt wanstep ref rst_n iref clk_ser div phase slope inj_en pfd_en trk_en trk preset
+ bank4 bank3 bank2 bank1 bank0 code3 code2 code1 code0 wide late vdd vss

* TANK
xcoil tank_p tank_n coil
xvco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd vss vco
cw_tank_p tank_p vss 5f   $ wire to coil, samplers and buffer
cw_tank_n tank_n vss 5f   $ wire to coil, samplers and buffer
cw_tail tail vss 3f       $ wire

* INJECTION
xpulsegen ref inj_en ib pulse sclk sclk_late vdd vss pulsegen
xinjector tail pulse vbn vdd vss injector
cw_pulse pulse vss 3f     $ wire
cw_sclk sclk vss 3f       $ wire
cw_sclk_late sclk_late vss 3f   $ wire

* TRACKING
xphase tank_p tank_n sclk phase phase_b vdd vss sampler
xslope tank_p tank_n sclk_late slope slope_b vdd vss sampler
xstepper phase slope ref trk_en ib up_trk dn_trk vdd vss stepper
cw_phase phase vss 3f     $ wire, also to the logic
cw_slope slope vss 3f     $ wire, also to the logic
cw_phase_b phase_b vss 1f $ wire
cw_slope_b slope_b vss 1f $ wire
cw_up_trk up_trk vss 2f   $ wire
cw_dn_trk dn_trk vss 2f   $ wire

* ACQUISITION
xpfd ref div pfd_en up_pfd dn_pfd vdd vss pfd
cw_up_pfd up_pfd vss 2f   $ wire
cw_dn_pfd dn_pfd vss 2f   $ wire
xpfdwidth up_pfd dn_pfd ref wide late vdd vss pfdwidth
cw_wide wide vss 3f       $ wire to the logic
cw_late late vss 3f       $ wire to the logic

* PUMP AND FILTER
xchargepump up_pfd dn_pfd up_trk dn_trk vtune ib vdd vss chargepump
xloopfilter vtune trk preset vpre vdd vss loopfilter
cw_vtune vtune vss 5f     $ wire to the varactors

* BIAS
xbias iref vbn ib vpre vdd vss bias
cw_vbn vbn vss 10f        $ long wire to injector and buffer
cw_ib ib vss 10f          $ long wire to pulse path, stepper and pump
cw_vpre vpre vss 2f       $ wire

* OUTPUT AND DIVIDER
xbuffer tank_p tank_n clk_ser clk_div vbn vdd vss buffer
xdivider clk_div code3 code2 code1 code0 rst_n div vdd vss divider
cw_clk_div clk_div vss 4f $ wire
cw_ref ref vss 10f        $ long wire to pulse path, stepper, pfd and logic
cw_div div vss 5f         $ wire to pfd and logic
.ends

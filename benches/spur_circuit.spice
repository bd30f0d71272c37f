* FORCE
vdd vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
vbank4 bank4 0 {vdd}
vbank3 bank3 0 0
vbank2 bank2 0 0
vbank1 bank1 0 0
vbank0 bank0 0 0
vtrk trk 0 {vdd}
vpreset preset 0 0
vpfd_up up_pfd 0 0
vpfd_dn dn_pfd 0 0
* ref, inj_en and trk_en through kit buffers, ref through the top level's two
vref ref_source 0 pulse(0 {vdd} {fire_s - 25e-12} 50p 50p {high_s} {period_s})
xref1 ref_source 0 0 vdd vdd ref_mid sky130_fd_sc_hd__buf_2
xref ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
* inj_en starts high when the run starts from a locked snapshot (enable_high 1)
venable enable_source 0 pwl(0 {enable_high * vdd} {enable_s} {enable_high * vdd} {enable_s + 50e-12} {vdd})
xenable enable_source 0 0 vdd vdd inj_en sky130_fd_sc_hd__buf_2
vtrack track_source 0 pwl(0 0 {track_s} 0 {track_s + 50e-12} {vdd} {track_stop_s} {vdd} {track_stop_s + 50e-12} 0)
xtrack track_source 0 0 vdd vdd trk_en sky130_fd_sc_hd__buf_2
* The stepper's decisions come from sources, so that each step goes the way the run asks. With slope low,
* phase high steps up and phase low steps down.
vstep_phase step_phase_source 0 pwl(0 {vdd} {phase_s} {vdd} {phase_s + 40e-12} 0)
rstep_phase step_phase_source step_phase 200
vstep_slope step_slope 0 0

* DUT
xbias iref vbn ib vpre vdd 0 bias
xcoil tank_p tank_n coil
xvco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd 0 vco
xpulsegen ref inj_en ib pulse sclk sclk_late vdd 0 pulsegen
xinjector tail pulse vbn vdd 0 injector
xphase tank_p tank_n sclk phase phase_b vdd 0 sampler
xslope tank_p tank_n sclk_late slope slope_b vdd 0 sampler
xstepper step_phase step_slope ref trk_en ib up_trk dn_trk vdd 0 stepper
xpump up_pfd dn_pfd up_trk dn_trk vtune ib vdd 0 chargepump
xfilter vtune trk preset vpre vdd 0 loopfilter

* LOADS
cw_tank_p tank_p 0 5f   $ wire
cw_tank_n tank_n 0 5f   $ wire
cw_tail tail 0 3f       $ wire
cw_pulse pulse 0 3f     $ wire
cw_sclk sclk 0 3f       $ wire
cw_late sclk_late 0 3f  $ wire
cw_vbn vbn 0 10f        $ wire
cw_ib ib 0 10f          $ wire
cw_vtune vtune 0 5f     $ wire
cw_up_trk up_trk 0 2f   $ wire
cw_dn_trk dn_trk 0 2f   $ wire
* stepper and logic inputs
cl_phase phase 0 5f
cl_slope slope 0 5f

Tracking step on the loop filter: one up and one down step from the stepper through the pump

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)
.include "run.param"            $ vtune_v

* OPTIONS
.option method=trap
.ic v(vtune)={vtune_v} v(xfilter.zero)={vtune_v}

* FORCE
vdd vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 10meg
vtrk trk 0 {vdd}
vpreset preset 0 0
vpfd_up up_pfd 0 0
vpfd_dn dn_pfd 0 0
* ref falls at 6 ns + k x 10 ns, through the top level's two kit buffers
vref ref_source 0 pulse(0 {vdd} 0.975n 50p 50p 4.95n 10n)
xref1 ref_source 0 0 vdd vdd ref_mid sky130_fd_sc_hd__buf_2
xref ref_mid 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
* trk_en over the falling edges at 26 ns (phase high, up) and 66 ns (phase low, down)
vtrack track_source 0 pwl(0 0 22.1n 0 22.15n {vdd} 29.1n {vdd} 29.15n 0 62.1n 0 62.15n {vdd} 69.1n {vdd} 69.15n 0)
xtrack track_source 0 0 vdd vdd trk_en sky130_fd_sc_hd__buf_2
vstep_phase step_phase_source 0 pwl(0 {vdd} 44.1n {vdd} 44.14n 0)
rstep_phase step_phase_source step_phase 200
vstep_slope step_slope 0 0

* DUT
xbias iref vbn ib vpre vdd 0 bias
xstepper step_phase step_slope ref trk_en ib up_trk dn_trk vdd 0 stepper
xpump up_pfd dn_pfd up_trk dn_trk vtune ib vdd 0 chargepump
xfilter vtune trk preset vpre vdd 0 loopfilter

* LOADS
cw_vbn vbn 0 10f        $ wire
cw_ib ib 0 10f          $ wire
cw_vtune vtune 0 5f     $ wire
cw_up_trk up_trk 0 2f   $ wire
cw_dn_trk dn_trk 0 2f   $ wire

* CONTROL
.tran 5p 104n 0 20p
.control
set num_threads=1
set wr_singlescale
set numdgt=12
run
wrdata step.txt v(vtune) v(xfilter.zero) v(up_trk) v(dn_trk)
.endc
.end

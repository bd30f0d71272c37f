Wanstep top level with the stand-in oscillator and dividers from a preset start

* INCLUDE
.include "corner.spice"
.include "run.param"
.option method=trap klu
.param fref=100meg
.csparam stop_s={stop_s}
.csparam tmax_s={tmax_s}

* FORCE
vip vdd_ip 0 {vdd}
vdrv vdrv 0 {vdd}
iiref vdrv iref 20u
riref vdrv iref 10meg            $ the source's output resistance

* REFERENCE
* The reference moves step_s earlier from its first edge after switch_s, which falls while both sources are low.
vearly ref_early 0 pulse(0 {vdd} {ref_start} 50p 50p {0.5/fref-50p} {1/fref})
vlate ref_late 0 pulse(0 {vdd} {ref_start-step_s} 50p 50p {0.5/fref-50p} {1/fref})
bref ref_ideal 0 v = time < switch_s ? v(ref_early) : v(ref_late)
xref1 ref_ideal 0 0 vdrv vdrv ref_mid sky130_fd_sc_hd__buf_2
xref2 ref_mid 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_4

* LOGIC OUTPUTS
vhigh high_set 0 {vdd}
xdhigh high_set 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
vlow low_set 0 0
xdlow low_set 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
* the divider is held through the operating point, which does not converge with its stages running
vrelease rst_set 0 pwl(0 0 1n 0 1.05n {vdd})
xdrst rst_set 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2
vinj inj_set 0 pwl(0 0 {inj_s} 0 {inj_s+50p} {vdd})
xdinj inj_set 0 0 vdrv vdrv inj_en sky130_fd_sc_hd__buf_2
vtrk trk_set 0 pwl(0 0 {trk_s} 0 {trk_s+50p} {vdd})
xdtrk trk_set 0 0 vdrv vdrv trk_en sky130_fd_sc_hd__buf_2
vbank4 bank4_set 0 {bank4*vdd}
xdbank4 bank4_set 0 0 vdrv vdrv bank4 sky130_fd_sc_hd__buf_2
vbank3 bank3_set 0 {bank3*vdd}
xdbank3 bank3_set 0 0 vdrv vdrv bank3 sky130_fd_sc_hd__buf_2
vbank2 bank2_set 0 {bank2*vdd}
xdbank2 bank2_set 0 0 vdrv vdrv bank2 sky130_fd_sc_hd__buf_2
vbank1 bank1_set 0 {bank1*vdd}
xdbank1 bank1_set 0 0 vdrv vdrv bank1 sky130_fd_sc_hd__buf_2
vbank0 bank0_set 0 {bank0*vdd}
xdbank0 bank0_set 0 0 vdrv vdrv bank0 sky130_fd_sc_hd__buf_2

* DUT
* counter code 12, filter bypassed, PFD off
xip ref rst_n iref clk_ser div phase slope inj_en low trk_en high low
+ bank4 bank3 bank2 bank1 bank0 high high low low wide late vdd_ip 0 wanstep

* LOADS
cser clk_ser 0 150f
xlref ref 0 0 vdrv vdrv nc_ref sky130_fd_sc_hd__buf_1
xldiv div 0 0 vdrv vdrv nc_div sky130_fd_sc_hd__buf_1
xlphase phase 0 0 vdrv vdrv nc_phase sky130_fd_sc_hd__buf_1
xlslope slope 0 0 vdrv vdrv nc_slope sky130_fd_sc_hd__buf_1
xlwide wide 0 0 vdrv vdrv nc_wide sky130_fd_sc_hd__buf_1
xllate late 0 0 vdrv vdrv nc_late sky130_fd_sc_hd__buf_1

* START
.ic v(xip.vtune)={vtune0} v(xip.tank_p)={tank_p0} v(xip.tank_n)={tank_n0} v(xip.vbn)={vbn0}
+ v(xip.xvco.flux)={flux0}

* CONTROL
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(xip.tank_p) v(xip.tank_n) v(ref) v(xip.vtune) vip#branch v(xip.sclk) v(xip.xinjector.gate) v(xip.vbn)
tran 1p $&stop_s 0 $&tmax_s
let tank = v(xip.tank_p)-v(xip.tank_n)
let centre = (v(xip.tank_p)+v(xip.tank_n))/2
let ref = v(ref)
let vtune = v(xip.vtune)
let idd = -vip#branch
let sclk = v(xip.sclk)
let switch = v(xip.xinjector.gate)
let vbn = v(xip.vbn)
wrdata loop_settle.dat tank ref vtune idd sclk switch vbn centre
.endc
.end

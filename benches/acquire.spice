Wanstep acquisition, first PFD correction and width decision from one end of the tuning range

* INCLUDE
.include "corner.spice"          $ the corner's header, its cells and the top level, written by acquire.py
.include "run.param"             $ this run's bank, start, presets and timing, written by acquire.py
.option method=trap klu

* FORCE
vip vdd_ip 0 {vdd}
vdrv vdrv 0 {vdd}
* the source's own 10 Mohm stands for its output resistance
iiref vdrv iref 20u
riref vdrv iref 10meg
* ref stays low until ref_delay, so the PFD sees no edge before the one that the run aims
vref ref_ideal 0 pulse(0 {vdd} {ref_delay} 50p 50p {0.5/fref - 50p} {1/fref})
xref1 ref_ideal 0 0 vdrv vdrv ref_mid sky130_fd_sc_hd__buf_2
xref2 ref_mid 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_4

* STATIC INPUTS
* every logic output is a kit buffer
vhigh high_set 0 {vdd}
xhigh high_set 0 0 vdrv vdrv high sky130_fd_sc_hd__buf_2
vlow low_set 0 0
xlow low_set 0 0 vdrv vdrv low sky130_fd_sc_hd__buf_2
* pfd_en holds the PFD's flops in reset until shortly before the first edge, as entering ACQUIRE does
vpfd pfd_set 0 pwl(0 0 {pfd_at} 0 {pfd_at + 50p} {pfd_on * vdd})
xpfd pfd_set 0 0 vdrv vdrv pfd_en sky130_fd_sc_hd__buf_2
vbank4 bank4_set 0 {bank4 * vdd}
xbank4 bank4_set 0 0 vdrv vdrv bank4 sky130_fd_sc_hd__buf_2
vbank3 bank3_set 0 {bank3 * vdd}
xbank3 bank3_set 0 0 vdrv vdrv bank3 sky130_fd_sc_hd__buf_2
vbank2 bank2_set 0 {bank2 * vdd}
xbank2 bank2_set 0 0 vdrv vdrv bank2 sky130_fd_sc_hd__buf_2
vbank1 bank1_set 0 {bank1 * vdd}
xbank1 bank1_set 0 0 vdrv vdrv bank1 sky130_fd_sc_hd__buf_2
vbank0 bank0_set 0 {bank0 * vdd}
xbank0 bank0_set 0 0 vdrv vdrv bank0 sky130_fd_sc_hd__buf_2
* the divider is held in reset through the operating point, which does not converge with it running
vrelease rst_set 0 pwl(0 0 {release} 0 {release + 50p} {vdd})
xrst rst_set 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2

* DUT
* injection, tracking, bypass and preset off, counter code 12
xip ref rst_n iref clk_ser div phase slope low pfd_en low low low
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
* The tank starts from a kick about its common mode. vtune, the coupled varactor nodes, the nmos gates, the
* bank plates and the bias are preset so that they sit where the bench's own long run settled from 2 ns on,
* because they otherwise drain over tens of ns and move vtune through the varactors.
.ic v(xip.vtune)={p_vtune} v(xip.xloopfilter.zero)={vtune0}
+ v(xip.tank_p)={p_centre + kick / 2} v(xip.tank_n)={p_centre - kick / 2} v(xip.vbn)={p_vbn}
+ v(xip.xvco.var_p)={p_var_p} v(xip.xvco.var_n)={p_var_p} v(xip.xvco.var_q)={p_var_q} v(xip.xvco.var_m)={p_var_q}
+ v(xip.xvco.gate_n)={p_gate} v(xip.xvco.gate_p)={p_gate} v(xip.xvco.bias_gate)={p_bias_gate}
+ v(xip.xvco.bias_high)={p_bias_high} v(xip.xvco.bias_low)={p_bias_low}
+ v(xip.xvco.a0)={p_plate0} v(xip.xvco.b0)={p_plate0} v(xip.xvco.a1)={p_plate1} v(xip.xvco.b1)={p_plate1}
+ v(xip.xvco.a2)={p_plate2} v(xip.xvco.b2)={p_plate2} v(xip.xvco.a3)={p_plate3} v(xip.xvco.b3)={p_plate3}
+ v(xip.xvco.a4)={p_plate4} v(xip.xvco.b4)={p_plate4}
* The width detector's flops have no reset, so their slave latches (the kit cells' own nodes) start wide clear
* and late opposite to the decision that the run expects. The flags read after the PFD cycle are then fresh.
.ic v(xip.xpfdwidth.xsample.a_1059_315#)={vdd * (1 - wide0)} v(xip.xpfdwidth.xsample.a_891_413#)={vdd * wide0}
+ v(xip.xpfdwidth.xsidelate.a_1059_315#)={vdd * late0} v(xip.xpfdwidth.xsidelate.a_891_413#)={vdd * (1 - late0)}

* CONTROL
.tran 1p {stop} 0 {tmax}
.control
set num_threads=1
set wr_singlescale
set numdgt=12
save v(xip.tank_p) v(xip.tank_n) v(ref) v(div) v(xip.vtune) v(xip.xloopfilter.zero) v(xip.up_pfd) v(xip.dn_pfd)
+ v(wide) v(late) v(xip.vbn) v(xip.xvco.var_p) v(xip.xvco.var_n) v(xip.xvco.var_q) v(xip.xvco.var_m)
+ v(xip.xvco.gate_n) v(xip.xvco.gate_p) v(xip.xvco.bias_gate) v(xip.xvco.bias_high) v(xip.xvco.bias_low)
+ v(xip.xvco.a0) v(xip.xvco.b0) v(xip.xvco.a1) v(xip.xvco.b1) v(xip.xvco.a2) v(xip.xvco.b2)
+ v(xip.xvco.a3) v(xip.xvco.b3) v(xip.xvco.a4) v(xip.xvco.b4)
run

* PROBE
let tank = v(xip.tank_p) - v(xip.tank_n)
let centre = (v(xip.tank_p) + v(xip.tank_n)) / 2
let ref = v(ref)
let div = v(div)
let vtune = v(xip.vtune)
let filter = v(xip.xloopfilter.zero)
let up = v(xip.up_pfd)
let dn = v(xip.dn_pfd)
let wide = v(wide)
let late = v(late)
let vbn = v(xip.vbn)
let var_p = (v(xip.xvco.var_p) + v(xip.xvco.var_n)) / 2
let var_q = (v(xip.xvco.var_q) + v(xip.xvco.var_m)) / 2
let gate = (v(xip.xvco.gate_n) + v(xip.xvco.gate_p)) / 2
let bias_gate = v(xip.xvco.bias_gate)
let bias_high = v(xip.xvco.bias_high)
let bias_low = v(xip.xvco.bias_low)
let plate0 = (v(xip.xvco.a0) + v(xip.xvco.b0)) / 2
let plate1 = (v(xip.xvco.a1) + v(xip.xvco.b1)) / 2
let plate2 = (v(xip.xvco.a2) + v(xip.xvco.b2)) / 2
let plate3 = (v(xip.xvco.a3) + v(xip.xvco.b3)) / 2
let plate4 = (v(xip.xvco.a4) + v(xip.xvco.b4)) / 2
wrdata acquire.dat tank centre ref div vtune filter up dn wide late vbn var_p var_q gate bias_gate bias_high bias_low
+ plate0 plate1 plate2 plate3 plate4
.endc
.end

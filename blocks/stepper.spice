* STEPPER
.subckt stepper phase slope ref trk_en ib up dn vdd vss

* BIAS FILTER
* The starved mirror kicks its gate at every switch edge, and ib also sets the pump current,
* so the gate is fed through an RC of about 11 ns.
xrf ib ibf vss sky130_fd_pr__res_xhigh_po_0p35 l=7
xcf ibf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* FALLING EDGE ONE-SHOT
xinv ref vss vss vdd vdd refn sky130_fd_sc_hd__inv_1
cw1 refn vss 2f $ wire

* starved ramp, 4 units of ib (80 uA) into the MIM load
xmp ramp refn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn ramp refn sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ wide to keep the mirror saturated at ss_hot
xms sink ibf vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xcr ramp vss sky130_fd_pr__cap_mim_m3_1 w=5.4 l=5.52 $ t_step 0.62 ns at tt, set with the slicer's load
cw2 ramp vss 2f $ wire

* RAMP SLICER
* A kit inverter sliced the ramp through its hvt pmos, which at ss, 1.71 V, -40 C only flipped with the ramp
* at 0.37 V (0.60 V at tt) and stretched the step to 842 ps. With an lvt pmos the trip stays at 0.89 to 0.92 V
* at tt, ss_cold and ff_hot.
xq1n rampb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88   $ as the kit inverter's
xq1p rampb ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ lengthened to hold the trip near mid-rail
xsq2 rampb vss vss vdd vdd late sky130_fd_sc_hd__inv_1
cw3 late vss 2f $ wire

* DIRECTION
xdir phase slope vss vss vdd vdd dir sky130_fd_sc_hd__xor2_1
xdirn phase slope vss vss vdd vdd dirn sky130_fd_sc_hd__xnor2_1
cw4 dir vss 2f $ wire
cw5 dirn vss 2f $ wire

* OUTPUT GATES
* On the rising ref edge refn falls a full line delay before late rises, so the gates never see both high.
xup refn late dir trk_en vss vss vdd vdd up sky130_fd_sc_hd__and4_1
xdn refn late dirn trk_en vss vss vdd vdd dn sky130_fd_sc_hd__and4_1
.ends

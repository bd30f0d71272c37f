.subckt loopfilter vtune trk preset vpre vdd vss

* SWITCH DRIVE
* The bypass also conducts during preset so that C1 is preset with vtune.
xg1 trk preset vss vss vdd vdd bypassb sky130_fd_sc_hd__nor2_1
xg2 bypassb vss vss vdd vdd bypass sky130_fd_sc_hd__inv_1
xg3 preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1

* ZERO RESISTOR
xr1 vtune zero vss sky130_fd_pr__res_high_po_0p35 l=25.2   $ 26 kohm

* BYPASS
* sized for well under 1 kohm at mid-rail, where both devices are weakest
* Both are lvt. With standard Vt at ss, 1.71 V, -40 C neither conducted between about 0.8 and 1.0 V and the
* bypass read 10.4 kohm at 0.9 V. Their leakage only shunts R.
xm1 vtune bypass zero vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xp1 vtune bypassb zero vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74   $ shortest lvt pmos

* PRESET
xm2 vtune preset vpre vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xp2 vtune presetb vpre vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* C1, 63 PF
xa1 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa2 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa3 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa4 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa5 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa6 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa7 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa8 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa9 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa10 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa11 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa12 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa13 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa14 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa15 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa16 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa17 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa18 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa19 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39
xa20 zero vss sky130_fd_pr__cap_mim_m3_1 w=40 l=39

* C2, 7 PF
xb1 vtune vss sky130_fd_pr__cap_mim_m3_1 w=40 l=43
xb2 vtune vss sky130_fd_pr__cap_mim_m3_1 w=40 l=43

* WIRES
cw1 zero vss 20f   $ wire across the C1 array
cw2 bypass vss 2f   $ wire
cw3 bypassb vss 2f   $ wire
cw4 presetb vss 2f   $ wire
.ends

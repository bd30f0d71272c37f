.subckt chargepump up_pfd dn_pfd up_trk dn_trk vtune ib vdd vss

* INPUT BUFFERS
* The tracking inputs steer a 4 uA source and sink of their own, so the PFD inputs alone steer the 20 uA pair.
xnu up_pfd vss vss vdd vdd uc0 sky130_fd_sc_hd__inv_1
xnd dn_pfd vss vss vdd vdd dc0 sky130_fd_sc_hd__inv_1
xtu up_trk vss vss vdd vdd tuc0 sky130_fd_sc_hd__inv_1
xtd dn_trk vss vss vdd vdd tdc0 sky130_fd_sc_hd__inv_1

* PHASE SPLITTERS
* An always-on transmission gate matches the delay of the inverter beside it, so each switch pair crosses
* near mid-rail and both switches conduct briefly at every edge.
xiu1 uc0 vss vss vdd vdd uc1 sky130_fd_sc_hd__inv_1
xiu2 uc1 vss vss vdd vdd upb sky130_fd_sc_hd__inv_1
xmu1 uc1 vdd updump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu6 uc1 vss updump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xid1 dc0 vss vss vdd vdd dc1 sky130_fd_sc_hd__inv_1
xid2 dc1 vss vss vdd vdd dndump sky130_fd_sc_hd__inv_1
xmd6 dc1 vdd dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6 dc1 vss dn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xitu1 tuc0 vss vss vdd vdd tuc1 sky130_fd_sc_hd__inv_1
xitu2 tuc1 vss vss vdd vdd tupb sky130_fd_sc_hd__inv_1
xmtu1 tuc1 vdd tupdump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xmu1
xptu1 tuc1 vss tupdump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpu6
xitd1 tdc0 vss vss vdd vdd tdc1 sky130_fd_sc_hd__inv_1
xitd2 tdc1 vss vss vdd vdd tdndump sky130_fd_sc_hd__inv_1
xmtd1 tdc1 vdd tdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xmd6
xptd1 tdc1 vss tdn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xpd6

* CASCODE BIAS
xmb1 vcp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 10 uA
xpb1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb2 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ 10 uA
xmb2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PMOS REFERENCE
* replica of the down path with its switches held on, so the up source copies the sink at the same drain voltages
* The mirror devices on vbp are standard Vt. With lvt ones vbp sat only 0.31 V below vdd at ff, 1.71 V, 125 C,
* which put xpr3 in triode and left the up source 6 % over the replica.
xmr1 ynr ib vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmr2 ynr vdd xnr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 vbp vcn xnr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpr3 vbp vcp xpr vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpr2 xpr vss ypr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr1 ypr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* UP SOURCE
* Each source is steered at the foot of its cascode, so switch charge lands on an inner node and vtune sees
* only the cascode drain. Wide devices in weak inversion and lvt cascodes leave room for vtune up to 1.4 V at ss_hot.
xpu1 ypu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xpu2 xpu upb ypu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu3 vtune vcp xpu vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xpu4 xpd updump ypu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu5 vss vcp xpd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* TRACKING UP SOURCE
* An eighth of the unit, steered into the main cascodes' sources, which the bleeds keep on, so the tracking step
* needs no cascode or bleed of its own. The step is sized from the lowest beta (0.069 at ss_hot on the loop's own
* deck), so step over beta stays under 65 kHz there with about 15 % to spare.
xtu1 ytu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.3 l=1 ad=2.117 as=2.117 pd=15.18 ps=15.18   $ 2.3 uA; one finger near xpr1's 8 um, so the ratio holds over corners
xtu2 xpu tupb ytu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ a quarter of xpu2
xtu3 xpd tupdump ytu vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ a quarter of xpu4

* DOWN SINK
* 5 % over the unit because the sink runs with 0.26 V on its drain against the diode's 0.75 V
xmd1 ynd ib vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.5 ad=1.218 as=1.218 pd=8.98 ps=8.98
xmd2 xnd dn ynd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 vtune vcn xnd vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmd4 xnx dndump ynd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd5 vdd vcn xnx vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* TRACKING DOWN SINK
xtd1 ytd ib vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.8 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ 2.7 uA; long, so the step charge follows the up step's over corners
xtd2 xnd tdn ytd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ narrowest, near a quarter of xmd2
xtd3 xnx tdndump ytd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as xtd2

* BLEEDS
* About 1 uA each way keeps an idle cascode just on, so its source node settles within a few ns of a step
* instead of creeping for tens of ns. Both bleeds come from the same NMOS copy of ib, so they cancel on vtune
* at every corner.
xmb3 xnd ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb4 vbl ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ copy of xmb3
xpb4 vbl vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.2 l=2 ad=0.638 as=0.638 pd=4.98 ps=4.98   $ 10 % wide, as xmb4 runs 11 % over xmb3 with its drain 0.75 V higher
xpb3 xpu vbl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long, so the copy holds over xpu

* WIRES
cw1 vcp vss 3f   $ wire
cw2 vcn vss 3f   $ wire
cw3 vbp vss 3f   $ wire
cw4 ypu vss 2f   $ wire
cw5 xpu vss 1f   $ wire
cw6 xpd vss 1f   $ wire
cw7 ynd vss 2f   $ wire
cw8 xnd vss 1f   $ wire
cw9 xnx vss 1f   $ wire
cw10 upb vss 2f   $ wire
cw11 updump vss 2f   $ wire
cw12 dn vss 2f   $ wire
cw13 dndump vss 2f   $ wire
cw14 vbl vss 2f   $ wire
cw15 ytu vss 1f   $ wire
cw16 ytd vss 1f   $ wire
cw17 tupb vss 2f   $ wire
cw18 tupdump vss 2f   $ wire
cw19 tdn vss 2f   $ wire
cw20 tdndump vss 2f   $ wire
.ends

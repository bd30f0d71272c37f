* INJECTOR
.subckt injector tail pulse vbn vdd vss

* COMMON MODE REPLICA
* a pmos diode at the tank pair's current density sits near the tank's 1.1 V common mode
xvp vcm vcm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xvn vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one unit of the vbn diode, about 19 uA
xvc vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8   $ holds vcm against the replicas' gate kicks

* OPEN PATH
* The sampler's clock stage and the front of its StrongARM (tail switch, low-Vt input at the common mode)
* are copied here, so the switch's edges move with the sampler's aperture over corners. The copy is twice
* the sampler's width, to drive the inverter below in the same time as the sampler drives its latch.
xck1n ckb pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xck1p ckb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xck2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xck2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xckd0 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckd1 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xckd2 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xot ot ck vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xoi xo vcm ot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xop xo ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ strong precharge, so the open path has let go before the close path fires
xgn go xo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp go xo vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* CLOSE PATH
* the same copy on the inverted pulse closes the switch, so both edges and the window centre move together
xin pn pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xip pn pulse vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcl1n clb pn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl1p clb pn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcl2n cl clb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xcl2p cl clb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xcld0 vdd cl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcld1 vdd cl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcld2 vdd cl vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xct ct cl vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xci xc vcm ct vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 3 um input keeps the cut as wide as the pulse
xcp xc cl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* SWITCH DRIVE
xdn gate go vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xup gate xc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* the dump device carries the tail current while the switch is open, so the source node stays above 0.08 V
xdump vdd go source vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* SWITCH AND TAIL SOURCE
* 45 ohm on, 0.1 V at 2.3 mA, leaves the tail source in saturation with the tail near 0.4 V
xsw tail gate source vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* 125 units of the vbn diode (w=4 l=0.5, about 19 uA each) for about 2.3 mA
xtail source vbn vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.5 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08

* WIRES
cw_ckb ckb vss 1f $ wire
cw_ck ck vss 3f $ wire
cw_clb clb vss 1f $ wire
cw_cl cl vss 3f $ wire
cw_ot ot vss 1f $ wire
cw_xo xo vss 1f $ wire
cw_go go vss 3f $ wire
cw_pn pn vss 1f $ wire
cw_ct ct vss 1f $ wire
cw_xc xc vss 2f $ wire
cw_gate gate vss 3f $ wire
cw_source source vss 10f $ wire
cw_tail tail vss 5f $ wire
cw_vcm vcm vss 2f $ wire
.ends

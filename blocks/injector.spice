* INJECTOR
.subckt injector tail pulse vbn vdd vss

* CLOCK STAGE REPLICA
* Copied from the sampler's clock input stage, so the switch moves with the sampling instant over corners.
xc1n ckb pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1p ckb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
cw1 ckb vss 1f $ wire
cw2 ck vss 3f $ wire

* SWITCH DRIVER
* The pull-down copies the StrongARM's tail switch and the small pull-ups its four precharge devices, so ck
* carries the sampler's own load and the switch opens as the sampler starts to decide.
xdn gate ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdp1 gate ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp2 gate ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp3 gate ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp4 gate ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw3 gate vss 3f $ wire

* RESTORE PATH
* A second copy of the clock stage drives the strong pull-up that closes the switch, and the dump device that
* carries the tail current while the switch is open. Without them the gate took over 100 ps to rise and the
* source node fell to ground, so the tail surged when the switch closed.
xh1n helpb pulse vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1p helpb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xh2n help helpb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xh2p help helpb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xup gate help vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* sized to carry 2.5 mA with its source near the normal 0.25 V of the source node
xdump vdd help source vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cw6 helpb vss 1f $ wire
cw7 help vss 3f $ wire

* SWITCH AND TAIL SOURCE
* 45 ohm on, 0.11 V at 2.5 mA, leaves the tail source in saturation with the tail near 0.4 V
xsw tail gate source vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
* 125 units of the vbn diode (w=4 l=0.5, 20 uA) for 2.5 mA
xtail source vbn vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.5 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.08
cw4 source vss 10f $ wire
cw5 tail vss 5f $ wire
.ends

.subckt bias iref vbn ib vpre vdd vss

* REFERENCE
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* lvt keeps the pmos gates high enough for the mirrors to stay saturated at ss_hot
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* TAIL BIAS
* Four diode units at 75 uA hold vbn at about 700 ohm, so the charge that the swinging tail drain pumps
* through the tail device's overlap settles within about 2 ns. One unit at 20 uA behind 5 pF took over 40 ns.
xp2 vbn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=8 ad=8.7 as=9.79 pd=62.32 ps=70.11   $ 75 uA, 2.35 mA in the tail
xm2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 4 units, 1/31 of the tail
xm3 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ about 0.8 pF against the injector's kick

* PUMP AND DELAY LINE BIAS
xp3 ib pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm4 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ unit diode
xm5 vss ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ about 0.8 pF

* MID-RAIL DIVIDER
xr1 vdd vmid vss sky130_fd_pr__res_xhigh_po_0p35 l=12   $ 90 kohm
xr2 vmid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12
xc1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CLASS-AB FOLLOWER
* each output device copies its own replica at eight times the current, so the quiescent current is set and
* the slew current into the 70 pF of the filter is limited only by the output devices
xp4 na pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2.5 uA
xm6 na na vmid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5 pa pa vmid vmid sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 pa iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2.5 uA
xm8 vdd na vpre vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xp6 vss pa vpre vpre sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* WIRES
cw1 pg vss 3f   $ wire
cw2 na vss 2f   $ wire
cw3 pa vss 2f   $ wire
cw4 vmid vss 3f   $ wire
.ends

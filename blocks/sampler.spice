* SAMPLER
.subckt sampler inp inn clk q qb vdd vss

* CLOCK INPUT STAGE
* The injector opens and closes its tail switch through copies of these two inverters and of
* the tail and input devices below, so any change here must be made in the injector too.
xc1n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 2 um fingers: this PDK's pfet_01v8 loses most of its current at 1 um fingers with nf of 3 to 6
xc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
cw1 ckb vss 1f $ wire
cw2 ck vss 3f $ wire

* TAIL AND INPUT PAIR
* small lvt pair keeps kickback low and still conducts at a 0.9 V common mode
xm0 tail ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw3 tail vss 1f $ wire
cw4 xp vss 1f $ wire
cw5 xn vss 1f $ wire

* LATCH
xm3 on op xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 op on xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw6 on vss 2f $ wire
cw7 op vss 2f $ wire

* PRECHARGE
xm7 on ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm8 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm9 xp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm10 xn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR LATCH
* Inverters isolate on and op from the latch state, which otherwise loads them
* unequally and leaves about 8 mV of hysteresis.
xi1 on vss vss vdd vdd set sky130_fd_sc_hd__inv_1
xi2 op vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
xn1 reset qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
xn2 set q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
cw8 set vss 1f $ wire
cw9 reset vss 1f $ wire

.ends

* BUFFER
.subckt buffer inp inn clk_ser clk_div vbn vdd vss

* CML STAGE
* low-Vt pair leaves the tail source headroom at a 0.9 V tank common mode and loads each tank node with 10 fF
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ 25 units, 500 uA
xinp on inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinn op inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrlp vdd op vss sky130_fd_pr__res_high_po_0p69 l=1.4 $ 1.2 kohm, 0.9 V swing
xrln vdd on vss sky130_fd_pr__res_high_po_0p69 l=1.4
cw1 op vss 3f $ wire
cw2 on vss 3f $ wire
cw3 tail vss 2f $ wire

* AC COUPLING
* The converter inputs sit at vctl through 6.4 kohm, so the high-pass corner stays near 0.4 GHz.
* The linear high_po resistor is used on every node that has no other DC path, because the xhigh_po
* voltage coefficient lets the operating point run away on such a node.
xccp op a1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xccn on b1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrbp vctl a1 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xrbn vctl b1 vss sky130_fd_pr__res_high_po_0p35 l=5.5
cw4 a1 vss 1f $ wire
cw5 b1 vss 1f $ wire

* SERIALIZER CHAIN
* fanout near 2.5 a stage after the first, driver sized for 50 ps edges into 150 fF at tt
* The first stage is about as wide as its load, so a2 reaches both rails at ss_cold. At half this width a2 was
* a slow triangle there whose level followed vctl, and the duty gain was 0.93 %/mV against 0.23 now.
xa1n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa1p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ trip point that settles vctl where clk_div's duty is near 50 %
xa2n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xa2p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
xa3n a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xa3p a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=5 ad=3.132 as=3.132 pd=23.34 ps=23.34
xa4n clk_ser a4 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xa4p clk_ser a4 vdd vdd sky130_fd_pr__pfet_01v8 w=44 l=0.15 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
cw6 a2 vss 1f $ wire
cw7 a3 vss 2f $ wire
cw8 a4 vss 3f $ wire

* DIVIDER CHAIN
* the divider's own sizes. a1 is wider than b1, so op carries more load than on.
xb1n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb1p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xb2n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xb2p b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb3n clk_div b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3p clk_div b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw9 b2 vss 1f $ wire
cw10 b3 vss 2f $ wire

* DUTY DETECTOR
* two 11.7 kohm, 22 fF sections leave about 80 mV of ripple at f2 with 1.5 ns of delay
xrf1 clk_ser f1 vss sky130_fd_pr__res_high_po_0p35 l=10.8
xcf1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xrf2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=10.8
xcf2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xrd1 vdd vref vss sky130_fd_pr__res_xhigh_po_1p41 l=70 $ 100 kohm, wide for matching
xrd2 vref vss vss sky130_fd_pr__res_xhigh_po_1p41 l=70
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
cw11 f1 vss 1f $ wire
cw12 f2 vss 1f $ wire

* DUTY INTEGRATOR
* 10 uA from vbn. The PMOS load stays at l=1 to keep the mirror pole well above the loop crossover.
xotail otail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoref omir vref otail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xofb vctl f2 otail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=1.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xomir omir omir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoout vctl omir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcint vctl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ crossover 23 MHz with 65 deg of margin at ss_cold, the slowest loop
cw13 vctl vss 2f $ wire
cw14 otail vss 1f $ wire
cw15 omir vss 1f $ wire
.ends

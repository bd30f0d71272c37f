.subckt div2 clk rst_n q vdd vss

* INPUT LATCH
* reset pulls x high and opens its pull-down, so release takes effect only at a rising clk edge
xmp1 a qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2 x clk a vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn1 x qb f vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 f rst_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 x rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ reset pull-up

* PRECHARGE STAGE
* Stages are sized for 2.7 GHz at ss_hot with the counter's clock load. Extracted into 60 fF, the cell
* divides exactly only up to 3.4 GHz there.
xmp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn3 y x g vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmn4 g clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* OUTPUT STAGE
xmp5 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5 qb clk h vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6 h y vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CLOCK DRIVER
* taper of 3 into the seven counter flops, about 60 fF
xmp6 o1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn7 o1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp8 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmn9 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp10 q o2 vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 nf=6 ad=1.305 as=1.74 pd=10.74 ps=14.32
xmn11 q o2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=3 ad=0.87 as=0.87 pd=7.16 ps=7.16
.ends

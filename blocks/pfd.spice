* PFD
.subckt pfd ref div pfd_en up dn vdd vss

* FLIP-FLOPS
xflopup ref vdd resetb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1
xflopdn div vdd resetb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1
cw1 up vss 3f $ wire
cw2 dn vss 3f $ wire

* RESET PATH
xboth up dn vss vss vdd vdd both sky130_fd_sc_hd__and2_1
xdelay both vss vss vdd vdd bothlate sky130_fd_sc_hd__clkdlybuf4s15_1 $ 130 ps against a dead zone
xreset bothlate pfd_en vss vss vdd vdd resetb sky130_fd_sc_hd__nor2b_1
cw3 both vss 2f $ wire
cw4 bothlate vss 2f $ wire
cw5 resetb vss 3f $ wire
.ends

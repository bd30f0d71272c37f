* PFDWIDTH
.subckt pfdwidth up dn ref wide late vdd vss

* LEAD CAPTURE
* Each flop samples the other output, inverted, on its own rising edge. One inv_2 into the D input
* plus the flop's setup time makes the threshold (80 ps at tt), so keep the D nets short.
xinvup up vss vss vdd vdd upbar sky130_fd_sc_hd__inv_2
xinvdn dn vss vss vdd vdd dnbar sky130_fd_sc_hd__inv_2
cw1 upbar vss 2f $ wire
cw2 dnbar vss 2f $ wire
xflopup dn upbar vss vss vdd vdd upshort sky130_fd_sc_hd__dfxtp_1
xflopdn up dnbar vss vss vdd vdd dnshort sky130_fd_sc_hd__dfxtp_1
xeither upshort dnshort vss vss vdd vdd lead sky130_fd_sc_hd__nand2_1
cw3 lead vss 2f $ wire

* FALLING REF SAMPLE
xrefn ref vss vss vdd vdd refn sky130_fd_sc_hd__inv_1
xsample refn lead vss vss vdd vdd wide sky130_fd_sc_hd__dfxtp_1
cw4 refn vss 2f $ wire

* DIRECTION
* upshort is low once the up pulse has led by more than the threshold, so its inverse on the falling ref
* edge tells the logic that the divider was late (the oscillator slow)
xsidelate refn upshort vss vss vdd vdd sideq late sky130_fd_sc_hd__dfxbp_1
cw5 upshort vss 1f $ wire
.ends

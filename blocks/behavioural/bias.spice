* BIAS STAND-IN
.subckt bias iref vbn ib vpre vdd vss

* REFERENCE DIODE
* the kit unit device sets the bias voltages exactly as the shared contract defines them
xm0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUTS
evbn vbnx vss iref vss 1
rvbn vbnx vbn 1k
eib ibx vss iref vss 1
rib ibx ib 1k
bvpre vprex vss v='v(vdd,vss)/2'
rvpre vprex vpre 10k
.ends

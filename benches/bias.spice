Bias voltages, tail and unit mirror currents

* INCLUDE
.include ../blocks/bias.spice

* FORCE
vdd vdd 0 {vdd}
* outside reference with 10 Mohm output resistance and the pad's capacitance
iref vdd iref 20u
rref vdd iref 10meg
cpad iref 0 1p

* DUT
xbias iref vbn ib vpre vdd 0 bias

* LOADS
vtail tail 0 0.4
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=500 l=0.5 nf=125 ad=73.08 as=73.08 pd=540.54 ps=540.54
vcml cml 0 0.6
xcml cml vbn 0 0 sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08   $ buffer tail estimate
cw1 vbn 0 50f   $ wire
vunit unit 0 0.9
xunit unit ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlines lines ib 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ delay line mirrors
vlines lines 0 0.9
cw2 ib 0 50f   $ wire
cw3 vpre 0 20f   $ wire

* CONTROL
.control
set num_threads=1
op
let vbn_v = v(vbn)
let ib_v = v(ib)
let vpre_v = v(vpre)
let tail_ma = -i(vtail) * 1e3
let unit_ua = -i(vunit) * 1e6
echo "vbn_v = $&vbn_v"
echo "ib_v = $&ib_v"
echo "vpre_v = $&vpre_v"
echo "tail_ma = $&tail_ma"
echo "unit_ua = $&unit_ua"
.endc
.end

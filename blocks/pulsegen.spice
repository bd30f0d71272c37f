* PULSE GENERATOR
.subckt pulsegen ref inj_en ib pulse sclk sclk_late vdd vss

* BIAS
* ib mirrored five times into the pmos diode, so the starving pmos devices track the nmos ones
xmirn vbp ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmirp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.5 nf=6 ad=7.25 as=9.6667 pd=51.74 ps=68.9867

* INPUT BUFFER
xan refb ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbn x0 refb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbp x0 refb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* WIDTH STAGE
* 4 units (80 uA) discharging the nand input set about 70 ps, and with the gate delays a 90 ps pulse
xs1n sn1 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xi1n endb x0 sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p endb x0 sp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* MIDPOINT STAGE
* Same starved inverter at four times the current, then one plain inverter, so the sclk edge sits near the
* pulse centre and follows the width stage's bias over corners.
xs2n sn2 ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xi2n half x0 sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p half x0 sp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
xmn mid half vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp mid half vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* LATE STAGES
* two stages of 6 units place sclk_late about a quarter period after sclk
xs3n sn3 ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xi3n late1 mid sn3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p late1 mid sp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3p sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9
xs4n sn4 ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xi4n lmid late1 sn4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p lmid late1 sp4 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4p sp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9

* PULSE GATE
xg1a pulseb x0 ga1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg1b ga1 endb gb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg1c gb1 inj_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg1p pulseb x0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg1q pulseb endb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg1r pulseb inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xo1n pulse pulseb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xo1p pulse pulseb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* SCLK GATES
* copies of the pulse gate with the spare inputs tied high, so the three outputs share one delay
xg2a sclkb mid ga2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg2b ga2 vdd gb2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg2c gb2 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg2p sclkb mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg2q sclkb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg2r sclkb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xo2n sclk sclkb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xo2p sclk sclkb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xg3a lateb lmid ga3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3b ga3 vdd gb3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3c gb3 vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3p lateb lmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3q lateb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg3r lateb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xo3n sclk_late lateb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xo3p sclk_late lateb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* LOAD MATCH
* the injector loads pulse with two clock stages and a sampler loads sclk with one, so each sclk gets one more
xd1n vss sclk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1p vdd sclk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xd2n vss sclk_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2p vdd sclk_late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* WIRES
cw_refb refb vss 2f $ wire
cw_x0 x0 vss 2f $ wire
cw_half half vss 2f $ wire
cw_late1 late1 vss 2f $ wire
cw_endb endb vss 2f $ wire
cw_mid mid vss 2f $ wire
cw_lmid lmid vss 2f $ wire
cw_pulseb pulseb vss 2f $ wire
cw_sclkb sclkb vss 2f $ wire
cw_lateb lateb vss 2f $ wire
cw_vbp vbp vss 2f $ wire
.ends

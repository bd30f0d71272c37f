.subckt vco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd vss

* CROSS-COUPLED PAIRS
* wide lvt nmos keeps tail above 0.4 V, the headroom of the 2.5 mA tail source
xmn1 tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
xmn2 tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
* wide pmos lifts the tank common mode to about 1.13 V, which keeps vtune 0.9 V mid-way on the varactor at ss_hot
xmp1 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8
xmp2 tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 nf=80 ad=46.4 as=47.56 pd=343.2 ps=351.8

* VARACTORS
* Gate on the tank and well on vtune, so the capacitance falls and the frequency rises with vtune.
* Minimum-length units keep Q near 12 at mid-swing. 160 units give Kvco near 100 MHz/V, the least that still
* reaches 2.5 bank steps either side of vtune 0.9 V at ss_hot.
xv1 tank_p vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=160
xv2 tank_n vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=160

* FIXED CAPACITOR
xcf tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4   $ code 0 near 2.59 GHz at vtune 0.9 V

* BANK
* Each bit is a MIM pair in series through an nmos switch whose width scales with the MIM,
* for an on-state Q near 40. MIM widths are trimmed so that every bit adds 2^k unit steps
* with its own switch capacitance counted.
* Weak pull-downs hold the switch plates at 0 V while on. Weak pull-ups hold them at vdd
* while off, which reverse-biases the switch junctions, and are long enough (above 100 kohm)
* that the floating plates add little loss.
xc4p tank_p a4 sky130_fd_pr__cap_mim_m3_1 w=58.86 l=4
xc4n tank_n b4 sky130_fd_pr__cap_mim_m3_1 w=58.86 l=4
xms4 a4 bank4 b4 vss sky130_fd_pr__nfet_01v8 w=69.6 l=0.15 nf=32 ad=10.09 as=10.72 pd=78.88 ps=83.81
xmd4a a4 bank4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4a a4 bank4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd4b b4 bank4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4b b4 bank4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc3p tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=29.79 l=4
xc3n tank_n b3 sky130_fd_pr__cap_mim_m3_1 w=29.79 l=4
xms3 a3 bank3 b3 vss sky130_fd_pr__nfet_01v8 w=34.8 l=0.15 nf=16 ad=5.046 as=5.677 pd=39.44 ps=44.37
xmd3a a3 bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3a a3 bank3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3b b3 bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3b b3 bank3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc2p tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=15.16 l=4
xc2n tank_n b2 sky130_fd_pr__cap_mim_m3_1 w=15.16 l=4
xms2 a2 bank2 b2 vss sky130_fd_pr__nfet_01v8 w=17.4 l=0.15 nf=8 ad=2.523 as=3.154 pd=19.72 ps=24.65
xmd2a a2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2a a2 bank2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2b b2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2b b2 bank2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc1p tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=7.83 l=4
xc1n tank_n b1 sky130_fd_pr__cap_mim_m3_1 w=7.83 l=4
xms1 a1 bank1 b1 vss sky130_fd_pr__nfet_01v8 w=8.7 l=0.15 nf=4 ad=1.261 as=1.892 pd=9.86 ps=14.79
xmd1a a1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1a a1 bank1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1b b1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1b b1 bank1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc0p tank_p a0 sky130_fd_pr__cap_mim_m3_1 w=4.14 l=4
xc0n tank_n b0 sky130_fd_pr__cap_mim_m3_1 w=4.14 l=4
xms0 a0 bank0 b0 vss sky130_fd_pr__nfet_01v8 w=4.35 l=0.15 nf=2 ad=0.6307 as=1.261 pd=4.93 ps=9.86
xmd0a a0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu0a a0 bank0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd0b b0 bank0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu0b b0 bank0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WIRE LOADS
cwp tank_p vss 15f   $ wire, coil and bank
cwn tank_n vss 15f   $ wire, coil and bank
cwt tail vss 5f   $ wire
cwv vtune vss 5f   $ wire
cwa4 a4 vss 2f   $ wire
cwb4 b4 vss 2f   $ wire
cwa3 a3 vss 2f   $ wire
cwb3 b3 vss 2f   $ wire
cwa2 a2 vss 2f   $ wire
cwb2 b2 vss 2f   $ wire
cwa1 a1 vss 2f   $ wire
cwb1 b1 vss 2f   $ wire
cwa0 a0 vss 2f   $ wire
cwb0 b0 vss 2f   $ wire
.ends

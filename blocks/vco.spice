.subckt vco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd vss

* CROSS-COUPLED PAIRS
* Both pairs are sized for start-up at code 31 and ss_hot, no wider, because their channel charge sets the
* amplitude-to-phase slope (pairs of 80 and 320 um gave -14 MHz per 100 mV). The nmos gates are coupled
* through MIMs and biased from bias_gate, so the tail is set by the gate bias and not by the tank's
* common mode.
xmn1 tank_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xmn2 tank_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xmp1 tank_p tank_n vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xmp2 tank_n tank_p vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64
xcg1 tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14   $ about 7 times the nmos gate
xcg2 tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrg1 gate_n bias_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=1   $ 8 kohm, 2 % of the tank loss
xrg2 gate_p bias_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=1

* VARACTOR BIAS
* Diode-connected lvt pmos hold the bias nodes near 1 to 3 kohm, so the charge that the varactors rectify
* after start-up or a code change settles with about 10 ns. A resistor divider of 150 kohm took over
* 150 ns behind the 2.7 pF of the varactor coupling.
xpbv bias_high bias_high vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ vdd - 0.43 V
xrbv1 bias_high bias_low vss sky130_fd_pr__res_high_po_0p35 l=3.9   $ 0.5 V between the two varactor halves
xrbv2 bias_low vss vss sky130_fd_pr__res_xhigh_po_0p35 l=1.2   $ 100 uA

* GATE BIAS
* bias_gate sits one lvt nmos threshold, at low current density, above a replica of the pmos pair at rest,
* so the nmos pair keeps the same drain-source voltage as its thresholds and the tank's common mode move
* with process, supply and temperature, and the pair stays out of triode at fast transistors and 125 C.
xprep rep rep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ one finger of xmp1
xrrep rep vss vss sky130_fd_pr__res_xhigh_po_1p41 l=4.05   $ 6 kohm, near the pair's current density at rest
xpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ diode of xpgate's mirror, its twin, so xngate gets xrref's current
xrref pref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6.1   $ about 10 uA
xpgate bias_gate pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ long, saturated with 0.3 V
xngate bias_gate bias_gate rep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ about a fifth of the pair's density

* VARACTORS
* Gates on coupled nodes and wells on vtune, so the capacitance falls and the frequency rises with vtune, and
* the tank common mode no longer tunes the oscillator. Each coupling MIM is about the size of its varactor,
* which leaves the varactor about 0.6 of the swing and cuts its own amplitude-to-phase slope about threefold.
* The two halves sit 0.5 V apart on bias_high and bias_low, which spreads the tuning over the compliance
* range. One bias gave Kvco of 190 MHz/V at 2.4 GHz for the same reach.
xcv1 tank_p var_p sky130_fd_pr__cap_mim_m3_1 w=18.38 l=18.38
xcv2 tank_n var_n sky130_fd_pr__cap_mim_m3_1 w=18.38 l=18.38
xv1 var_p vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=160
xv2 var_n vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=160
xrv1 var_p bias_high vss sky130_fd_pr__res_high_po_0p35 l=4   $ 5 kohm, 1.5 % of the tank loss
xrv2 var_n bias_high vss sky130_fd_pr__res_high_po_0p35 l=4
xcv3 tank_p var_q sky130_fd_pr__cap_mim_m3_1 w=18.38 l=18.38
xcv4 tank_n var_m sky130_fd_pr__cap_mim_m3_1 w=18.38 l=18.38
xv3 var_q vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=160
xv4 var_m vtune vss sky130_fd_pr__cap_var_lvt w=2 l=0.18 vm=160
xrv3 var_q bias_low vss sky130_fd_pr__res_high_po_0p35 l=4
xrv4 var_m bias_low vss sky130_fd_pr__res_high_po_0p35 l=4

* FIXED CAPACITOR
xcf tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85   $ code 0 near 2.52 GHz at vtune 0.4 V

* BANK
* Each bit is a MIM pair in series through an nmos switch whose width scales with the MIM,
* for an on-state Q near 40. MIM widths are trimmed so that every bit adds 2^k unit steps
* with its own switch capacitance counted, then scaled by 0.97 for 2.5 steps of reach at ss_hot.
* Weak pull-downs hold the switch plates at 0 V while on. Weak pull-ups hold them at vdd
* while off, which reverse-biases the switch junctions, and are long enough (above 100 kohm)
* that the floating plates add little loss.
xc4p tank_p a4 sky130_fd_pr__cap_mim_m3_1 w=57.09 l=4
xc4n tank_n b4 sky130_fd_pr__cap_mim_m3_1 w=57.09 l=4
xms4 a4 bank4 b4 vss sky130_fd_pr__nfet_01v8 w=69.6 l=0.15 nf=32 ad=10.09 as=10.72 pd=78.88 ps=83.81
xmd4a a4 bank4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4a a4 bank4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd4b b4 bank4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu4b b4 bank4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc3p tank_p a3 sky130_fd_pr__cap_mim_m3_1 w=28.90 l=4
xc3n tank_n b3 sky130_fd_pr__cap_mim_m3_1 w=28.90 l=4
xms3 a3 bank3 b3 vss sky130_fd_pr__nfet_01v8 w=34.8 l=0.15 nf=16 ad=5.046 as=5.677 pd=39.44 ps=44.37
xmd3a a3 bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3a a3 bank3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3b b3 bank3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu3b b3 bank3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc2p tank_p a2 sky130_fd_pr__cap_mim_m3_1 w=14.71 l=4
xc2n tank_n b2 sky130_fd_pr__cap_mim_m3_1 w=14.71 l=4
xms2 a2 bank2 b2 vss sky130_fd_pr__nfet_01v8 w=17.4 l=0.15 nf=8 ad=2.523 as=3.154 pd=19.72 ps=24.65
xmd2a a2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2a a2 bank2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2b b2 bank2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu2b b2 bank2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc1p tank_p a1 sky130_fd_pr__cap_mim_m3_1 w=7.60 l=4
xc1n tank_n b1 sky130_fd_pr__cap_mim_m3_1 w=7.60 l=4
xms1 a1 bank1 b1 vss sky130_fd_pr__nfet_01v8 w=8.7 l=0.15 nf=4 ad=1.261 as=1.892 pd=9.86 ps=14.79
xmd1a a1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1a a1 bank1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd1b b1 bank1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmu1b b1 bank1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xc0p tank_p a0 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4
xc0n tank_n b0 sky130_fd_pr__cap_mim_m3_1 w=4.02 l=4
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
cwgn gate_n vss 2f   $ wire
cwgp gate_p vss 2f   $ wire
cwvp var_p vss 3f   $ wire
cwvn var_n vss 3f   $ wire
cwvq var_q vss 3f   $ wire
cwvm var_m vss 3f   $ wire
cwbg bias_gate vss 2f   $ wire
cwrep rep vss 2f   $ wire
cwpref pref vss 1f   $ wire
cwbh bias_high vss 2f   $ wire
cwbl bias_low vss 2f   $ wire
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

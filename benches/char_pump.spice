Pump currents, idle current and the step charge of the stepper's own pulses

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "pump.param"           $ fref_slowest
.csparam fref_slowest={fref_slowest}

* FORCE
vdd vdd 0 {vdd}
* ib from a unit diode, as the bias block makes it
iib vdd ib 20u
xib ib ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cib ib 0 20f
vupp upp 0 dc 0
rupp upp up_pfd 100
vdnp dnp 0 dc 0
rdnp dnp dn_pfd 100
vref refs 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rref refs ref 100
* cycles 1 to 4 step up, down, up, down
vphase phases 0 pwl(0 0 2.4n 0 2.44n {vdd} 32.4n {vdd} 32.44n 0)
rphase phases phase 200
vslope slopes 0 pwl(0 0 22.4n 0 22.44n {vdd} 42.4n {vdd} 42.44n 0)
rslope slopes slope 200
vtrk trks 0 pwl(0 0 12.4n 0 12.44n {vdd} 52.4n {vdd} 52.44n 0)
rtrk trks trk_en 200
vtune vtune 0 0.9

* DUT
xstepper phase slope ref trk_en ib up_trk dn_trk vdd 0 stepper
xpump up_pfd dn_pfd up_trk dn_trk vtune ib vdd 0 chargepump
cw_up up_trk 0 5f   $ wire
cw_dn dn_trk 0 5f   $ wire

* CONTROL
.control
set num_threads=1

* CURRENTS
op
let vd = v(vdd)
set vhigh = $&vd
alter vupp dc=$vhigh
op
let up_ua = i(vtune) * 1e6
echo "up_ua = $&up_ua"
alter vupp dc=0
alter vdnp dc=$vhigh
op
let dn_ua = -i(vtune) * 1e6
echo "dn_ua = $&dn_ua"
alter vdnp dc=0

* IDLE CHARGE OVER THE SLOWEST REFERENCE CYCLE
dc vtune 0.4 1.4 0.05
let idle_high_fc = vecmax(i(vtune)) * 1e15 / fref_slowest
let idle_low_fc = vecmin(i(vtune)) * 1e15 / fref_slowest
echo "idle_high_fc = $&idle_high_fc"
echo "idle_low_fc = $&idle_low_fc"

* STEP CHARGE
tran 2p 53n 0 5p
meas tran ibase avg i(vtune) from=6n to=11n
meas tran q1 integ i(vtune) from=12n to=22n
meas tran q2 integ i(vtune) from=22n to=32n
meas tran q3 integ i(vtune) from=32n to=42n
meas tran q4 integ i(vtune) from=42n to=52n
let charge1_fc = (q1 - ibase * 10n) * 1e15
let charge2_fc = (q2 - ibase * 10n) * 1e15
let charge3_fc = (q3 - ibase * 10n) * 1e15
let charge4_fc = (q4 - ibase * 10n) * 1e15
echo "charge1_fc = $&charge1_fc"
echo "charge2_fc = $&charge2_fc"
echo "charge3_fc = $&charge3_fc"
echo "charge4_fc = $&charge4_fc"
wrdata pump.dat i(vtune)
.endc
.end

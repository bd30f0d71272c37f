Charge pump currents, matching over vtune and tracking step charge

* INCLUDE
.include ../blocks/chargepump.spice

* FORCE
vdd vdd 0 {vdd}
* ib from a unit diode, as the bias block makes it
iib vdd ib 20u
xib ib ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs through 100 ohm with 40 ps edges; tracking pulses are 0.6 ns wide at the 50 % points
vupp upp 0 dc 0
rupp upp up_pfd 100
vdnp dnp 0 dc 0
rdnp dnp dn_pfd 100
vupt upt 0 dc 0 pulse(0 {vdd} 5n 40p 40p 0.56n 100n)
rupt upt up_trk 100
vdnt dnt 0 dc 0 pulse(0 {vdd} 25n 40p 40p 0.56n 100n)
rdnt dnt dn_trk 100
* filter held by a source so that its current is the pump's
vtune vtune 0 0.9

* DUT
xpump up_pfd dn_pfd up_trk dn_trk vtune ib vdd 0 chargepump

* CONTROL
.control
set num_threads=1
op
let vd = v(vdd)
set vhigh = $&vd

* MATCHING
alter vupp dc=$vhigh
dc vtune 0.4 1.4 0.05
let iup = i(vtune)
alter vupp dc=0
alter vdnp dc=$vhigh
dc vtune 0.4 1.4 0.05
let idn = -i(vtune)
alter vdnp dc=0
let mis = 100 * abs(dc1.iup - idn) / ((dc1.iup + idn) / 2)
let mismatch_pct = vecmax(mis)
let iup_ua = dc1.iup[10] * 1e6
let idn_ua = idn[10] * 1e6
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"

* INPUTS
* each input alone must give at least three quarters of its own current in its own direction (20 uA through the
* PFD inputs, 2.5 uA through the tracking inputs), and none a leak
set or_ok = 1
op
if abs(i(vtune)) > 1e-6
  set or_ok = 0
end
alter vupp dc=$vhigh
op
if i(vtune) < 15e-6
  set or_ok = 0
end
alter vupp dc=0
alter vupt dc=$vhigh
op
let itrk_up_ua = i(vtune) * 1e6
set itrk_up_ua = $&itrk_up_ua
if i(vtune) < 1.875e-6
  set or_ok = 0
end
alter vupt dc=0
alter vdnp dc=$vhigh
op
if i(vtune) > -15e-6
  set or_ok = 0
end
alter vdnp dc=0
alter vdnt dc=$vhigh
op
let itrk_dn_ua = -i(vtune) * 1e6
set itrk_dn_ua = $&itrk_dn_ua
if i(vtune) > -1.875e-6
  set or_ok = 0
end
alter vdnt dc=0

* IDLE CURRENT
* the largest over the tuning range, as charge over a cycle of the slowest reference (98 MHz)
dc vtune 0.4 1.4 0.05
let idle = i(vtune)
let idle_fc = vecmax(abs(idle)) * 1e15 / 98e6
set idle_fc = $&idle_fc

* STEP CHARGE
tran 2p 45n 0 5p
meas tran ibase avg i(vtune) from=2n to=4n
meas tran qup integ i(vtune) from=4n to=19n
meas tran qdn integ i(vtune) from=24n to=39n
let qstep_up_fc = (qup - ibase * 15n) * 1e15
let qstep_dn_fc = -(qdn - ibase * 15n) * 1e15
let qstep_ratio = qstep_up_fc / qstep_dn_fc
let idle_na = ibase * 1e9
let idle_fc = $idle_fc
let idle_share = 2 * idle_fc / (qstep_up_fc + qstep_dn_fc - abs(qstep_up_fc - qstep_dn_fc))

echo "qstep_up_fc = $&qstep_up_fc"
echo "qstep_dn_fc = $&qstep_dn_fc"
echo "qstep_ratio = $&qstep_ratio"
echo "idle_na = $&idle_na"
echo "idle_fc = $&idle_fc"
echo "idle_share = $&idle_share"
echo "itrk_up_ua = $itrk_up_ua"
echo "itrk_dn_ua = $itrk_dn_ua"
echo "or_ok = $or_ok"
.endc
.end

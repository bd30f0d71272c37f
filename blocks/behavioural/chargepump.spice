* CHARGE PUMP STAND-IN
.subckt chargepump up_pfd dn_pfd up_trk dn_trk vtune ib vdd vss icp=20u itrk=3.1u
.func on(x) {1/(1+exp(-(x-0.5)/0.03))}

* PUMP
* Both currents fade over the last 0.1 V before a rail, like the transistor pump's compliance. itrk gives the
* transistor pump's tracking step charge at tt from a 0.6 ns pulse, switch charge included.
bup vss vtune i='(icp*on(v(up_pfd,vss)/v(vdd,vss)) + itrk*on(v(up_trk,vss)/v(vdd,vss)))*(1 - exp(-max(v(vdd,vtune),0)/0.1))'
bdn vtune vss i='(icp*on(v(dn_pfd,vss)/v(vdd,vss)) + itrk*on(v(dn_trk,vss)/v(vdd,vss)))*(1 - exp(-max(v(vtune,vss),0)/0.1))'

* INPUT LOADS
cup1 up_pfd vss 2f
cdn1 dn_pfd vss 2f
cup2 up_trk vss 2f
cdn2 dn_trk vss 2f
cib ib vss 5f
.ends

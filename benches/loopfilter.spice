Loop filter resistor, bypass resistance, capacitance and preset

* INCLUDE
.include ../blocks/loopfilter.spice
.include ../blocks/bias.spice

* FORCE
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 10meg
xbias iref vbn ib vpre vdd 0 bias
* first copy: vtune held by a source for the small-signal runs
vhold hold 0 dc 0.9 ac 1
vtrk trkin 0 dc 0
rtrk trkin trk 100
vpreoff preoff 0 dc 0
rpreoff preoff presetoff 100
* second copy: vtune free, preset from 10 to 1000 ns, then a 2 uA step into vtune at 1.5 us
vtrkoff trkoff 0 dc 0
vpreset presetin 0 pulse(0 {vdd} 10n 40p 40p 990n 10u)
rpreset presetin preset 100
istep 0 free pulse(0 2u 1.5u 1n 1n 10u 20u)
.ic v(free)=0 v(xfree.zero)=0

* DUT
xheld hold trk presetoff vpre vdd 0 loopfilter
xfree free trkoff preset vpre vdd 0 loopfilter

* CONTROL
.control
set num_threads=1
op
let vd = v(vdd)
set vhigh = $&vd

* RESISTORS
* At 100 MHz C1 is a short against R and the bypass, so the real part of the admittance gives the resistance.
ac lin 1 100meg 100meg
let r_kohm = 1e-3 / real(-i(vhold))
echo "r_kohm = $&r_kohm"
alter vtrk dc=$vhigh
set r_bypass_ohm = 0
foreach vt 0.4 0.9 1.4
  alter vhold dc=$vt
  ac lin 1 100meg 100meg
  let r_now = 1 / real(-i(vhold))
  if r_now > $r_bypass_ohm
    set r_bypass_ohm = $&r_now
  end
end
echo "r_bypass_ohm = $r_bypass_ohm"

* PRESET AND CAPACITANCE
tran 1n 3.6u
meas tran preset_v find v(free) at=310n
meas tran v1 find v(free) at=2.5u
meas tran v2 find v(free) at=3.5u
let c_total_pf = 2u * 1u / (v2 - v1) * 1e12
echo "preset_v = $&preset_v"
echo "c_total_pf = $&c_total_pf"
.endc
.end

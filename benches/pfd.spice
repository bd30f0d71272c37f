PFD pulse widths against phase error and enable

* INCLUDE
.include ../blocks/pfd.spice

* FORCE
vdd vdd 0 {vdd}

* every source drives through 100 ohm, rising ref edges at 2 ns + k x 10 ns
vref refs 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rref refs ref 100
vlate lates 0 pulse(0 {vdd} 3n 30p 30p 4.97n 10n)
rlate lates divlate 100
vearly earlys 0 pulse(0 {vdd} 1n 30p 30p 4.97n 10n)
rearly earlys divearly 100

* enable after a short reset, and a second enable held low
ven ens 0 pwl(0 0 0.5n 0 0.53n {vdd})
ren ens en 100
voff off 0 0

* DUT
xlate ref divlate en uplate dnlate vdd 0 pfd
xearly ref divearly en upearly dnearly vdd 0 pfd
xzero ref ref en upzero dnzero vdd 0 pfd
xoff ref divlate off upoff dnoff vdd 0 pfd

* pump switch inputs and wire
cul uplate 0 10f
cdl dnlate 0 10f
cue upearly 0 10f
cde dnearly 0 10f
cuz upzero 0 10f
cdz dnzero 0 10f
cuo upoff 0 10f
cdo dnoff 0 10f

* CONTROL
.control
set num_threads=1
tran 2p 52n 0 10p

* PROBE
let vh = v(vdd)[0] / 2
meas tran up_late trig v(uplate) val=vh rise=3 targ v(uplate) val=vh fall=3
meas tran dn_late trig v(dnlate) val=vh rise=3 targ v(dnlate) val=vh fall=3
meas tran up_early trig v(upearly) val=vh rise=3 targ v(upearly) val=vh fall=3
meas tran dn_early trig v(dnearly) val=vh rise=3 targ v(dnearly) val=vh fall=3
meas tran up_zero trig v(upzero) val=vh rise=3 targ v(upzero) val=vh fall=3
meas tran dn_zero trig v(dnzero) val=vh rise=3 targ v(dnzero) val=vh fall=3
let up_minus_dn_late_ps = (up_late - dn_late) * 1e12
let dn_minus_up_early_ps = (dn_early - up_early) * 1e12
let reset_ps = (up_zero + dn_zero) / 2 * 1e12

* count every excursion above 0.3 V while disabled
let level = 0.3
let last = length(time) - 1
let uprise = (v(upoff)[1,last] gt level) - (v(upoff)[0,last-1] gt level)
let dnrise = (v(dnoff)[1,last] gt level) - (v(dnoff)[0,last-1] gt level)
let gated_pulses = mean(uprise gt 0.5) * last + mean(dnrise gt 0.5) * last
let gated_pulses = gated_pulses + (v(upoff)[0] gt level) + (v(dnoff)[0] gt level)

echo "up_minus_dn_late_ps = $&up_minus_dn_late_ps"
echo "dn_minus_up_early_ps = $&dn_minus_up_early_ps"
echo "gated_pulses = $&gated_pulses"
echo "reset_ps = $&reset_ps"
.endc
.end

Width detector threshold, the divider 10 ps a cycle further late in one pair and early in the other

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "pfdwidth.param"       $ first_s, stop_s

* FORCE
vdd vdd 0 {vdd}
vref refs 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rref refs ref 100
vlate lates 0 pulse(0 {vdd} {2e-9 + first_s} 30p 30p 4.975n 10.01n)
rlate lates divlate 100
vearly earlys 0 pulse(0 {vdd} {2e-9 - first_s} 30p 30p 4.965n 9.99n)
rearly earlys divearly 100
ven ens 0 pwl(0 0 0.5n 0 0.53n {vdd})
ren ens en 100

* DUT
xpfdlate ref divlate en uplate dnlate vdd 0 pfd
xlate uplate dnlate ref widelate latelate vdd 0 pfdwidth
xpfdearly ref divearly en upearly dnearly vdd 0 pfd
xearly upearly dnearly ref wideearly lateearly vdd 0 pfdwidth
cul uplate 0 10f
cdl dnlate 0 10f
cue upearly 0 10f
cde dnearly 0 10f
cwl widelate 0 5f   $ wire
cwe wideearly 0 5f   $ wire

* CONTROL
.tran 5p {stop_s} 0 20p
.control
set num_threads=1
set wr_singlescale
run
wrdata pfdwidth.dat v(widelate) v(wideearly)
.endc
.end

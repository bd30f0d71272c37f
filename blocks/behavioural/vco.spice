* VCO STAND-IN
.subckt vco tank_p tank_n vtune bank4 bank3 bank2 bank1 bank0 tail vdd vss
+ cfix=1.3p clsb=17.5f ytune=33.3m swing=0.53 vmid=0.9 vspan=0.7 kn=24m kp=25m
+ vthn=0.45 vthp=0.45
+ gloss=0 ymean=0
+ ampslope=0 aref=1.4 ampspan=0.2 wnorm=15.08
* the overdrive is clipped at 3 V, far past any bias, so a runaway node cannot overflow exp
.func sp(x) {0.05*ln(1+exp(min(x,3)/0.05))}

* CROSS-COUPLED PAIRS
* Square law from both ends of the channel, so the pairs leave saturation smoothly. Sized for a common
* mode near 1.15 V and a tail near 0.5 V at equal thresholds. Raising vthp and lowering vthn by the same
* amount moves the common mode down by about that much and leaves the tail and the overdrives alone.
bnp tank_p pair i='kn*(sp(v(tank_n,pair)-vthn)**2 - sp(v(tank_n,tank_p)-vthn)**2)'
bnn tank_n pair i='kn*(sp(v(tank_p,pair)-vthn)**2 - sp(v(tank_p,tank_n)-vthn)**2)'
vpair pair tail 0
bpp vdd tank_p i='kp*(sp(v(vdd,tank_n)-vthp)**2 - sp(v(tank_p,tank_n)-vthp)**2)'
bpn vdd tank_n i='kp*(sp(v(vdd,tank_p)-vthp)**2 - sp(v(tank_n,tank_p)-vthp)**2)'

* FIXED CAPACITANCE
cfp tank_p vss {2*cfix}
cfn tank_n vss {2*cfix}

* BANK
sb4p tank_p b4p bank4 vss bankswitch
cb4p b4p vss {32*clsb}
sb4n tank_n b4n bank4 vss bankswitch
cb4n b4n vss {32*clsb}
sb3p tank_p b3p bank3 vss bankswitch
cb3p b3p vss {16*clsb}
sb3n tank_n b3n bank3 vss bankswitch
cb3n b3n vss {16*clsb}
sb2p tank_p b2p bank2 vss bankswitch
cb2p b2p vss {8*clsb}
sb2n tank_n b2n bank2 vss bankswitch
cb2n b2n vss {8*clsb}
sb1p tank_p b1p bank1 vss bankswitch
cb1p b1p vss {4*clsb}
sb1n tank_n b1n bank1 vss bankswitch
cb1n b1n vss {4*clsb}
sb0p tank_p b0p bank0 vss bankswitch
cb0p b0p vss {2*clsb}
sb0n tank_n b0n bank0 vss bankswitch
cb0n b0n vss {2*clsb}
.model bankswitch sw vt=0.9 vh=0.05 ron=2 roff=1e9

* TUNING
* vtune sets a parallel inductive current, ytune x 1e9 x the integral of the tank voltage. Capacitive
* tuning built from a differentiated tank voltage lost its time step in long runs.
gflux vss flux tank_p tank_n 1m
cflux flux vss 1p
rflux flux vss 10k
bturn tank_p tank_n i='ytune*(1 + swing*tanh((v(vtune,vss)-vmid)/vspan))*v(flux,vss)'

* AMPLITUDE
* The tail current limits the swing, so a conductance across the tank sets it, and with it the pull of each
* injection pulse. It may be negative, to lift the swing above that of the coil's own loss.
gamplitude tank_p tank_n tank_p tank_n {gloss}

* AMPLITUDE TO PHASE
* The tuning current gains ampslope per volt of envelope above aref, so the frequency follows the amplitude as
* the transistor pairs make it. The envelope comes from the tank voltage and its integral in quadrature, at
* wnorm = 2 pi f x 1 ns, through 50 ps of lag. The gain is bounded ampspan either side of aref, because at
* start-up, far below aref, the unbounded term stopped the run on its time step.
benvelope envelope_raw vss v='sqrt(v(tank_p,tank_n)**2 + (wnorm*v(flux,vss))**2 + 1e-6)'
renvelope envelope_raw envelope 50k
cenvelope envelope vss 1f
bamplitude tank_p tank_n i='ampslope*ampspan*tanh((v(envelope,vss) - aref)/ampspan)*v(flux,vss)'

* PULSE SHIFT
* While the injector's switch is open the pairs carry almost no current, and the tuning current then gains
* ymean per volt of flux. That moves every pulse's pull by the same phase, so it sets the pull curve's mean and
* leaves the free-running oscillator alone.
bpulse tank_p tank_n i='ymean*(1 - tanh(abs(i(vpair))/0.3m))*v(flux,vss)'

* PARASITICS
ctail tail vss 100f
cvt vtune vss 200f
.ends

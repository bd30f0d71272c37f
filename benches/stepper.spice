Stepper pulse width and steering

* INCLUDE
.include ../blocks/stepper.spice

* FORCE
vdd vdd 0 {vdd}
iib vdd ib 20u
xmb ib ib 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cib ib 0 20f $ wire to the bias block

* reference through a 100 ohm source, rising edges at 2 ns + k x 10 ns
vref refs 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rref refs ref 100

* sampler decisions change 0.4 ns after the rising edge
* cycles 0..6: off, up, dn, up, dn, off, off
vphase phases 0 pwl(0 0 2.4n 0 2.44n {vdd} 22.4n {vdd} 22.44n {vdd} 32.4n {vdd} 32.44n 0 52.4n 0 52.44n {vdd} 62.4n {vdd} 62.44n 0)
rphase phases phase 200
vslope slopes 0 pwl(0 0 22.4n 0 22.44n {vdd} 42.4n {vdd} 42.44n 0)
rslope slopes slope 200

* trk_en from a ref_clk flop, high for cycles 1 to 4
vtrk trks 0 pwl(0 0 12.4n 0 12.44n {vdd} 52.4n {vdd} 52.44n 0)
rtrk trks trk_en 200

* DUT
xdut phase slope ref trk_en ib up dn vdd 0 stepper

* pump switch inputs and wire
cup up 0 10f
cdn dn 0 10f

* CONTROL
.control
set num_threads=1
tran 2p 72n 0 5p

* PROBE
let vh = v(vdd)[0] / 2
meas tran up_rise when v(up)=vh rise=1
meas tran up_fall when v(up)=vh fall=1
meas tran dn_rise when v(dn)=vh rise=1
meas tran dn_fall when v(dn)=vh fall=1
let t_step_ps = (up_fall - up_rise) * 1e12
let t_step_dn_ps = (dn_fall - dn_rise) * 1e12

* count every excursion above 0.3 V in each reference cycle
let level = 0.3
let last = length(time) - 1
let uprise = (v(up)[1,last] gt level) - (v(up)[0,last-1] gt level)
let dnrise = (v(dn)[1,last] gt level) - (v(dn)[0,last-1] gt level)
let t = time[1,last]
let errors = 0
let expect_up = vector(7) * 0
let expect_dn = vector(7) * 0
let expect_up[1] = 1
let expect_up[3] = 1
let expect_dn[2] = 1
let expect_dn[4] = 1
let cycle = 0
while cycle < 7
  let window = (t ge (2n + cycle * 10n)) * (t lt (12n + cycle * 10n))
  let count_up = mean((uprise * window) gt 0.5) * length(t)
  let count_dn = mean((dnrise * window) gt 0.5) * length(t)
  if count_up ne expect_up[cycle]
    let errors = errors + 1
  end
  if count_dn ne expect_dn[cycle]
    let errors = errors + 1
  end
  let cycle = cycle + 1
end
let steps_ok = errors eq 0

echo "t_step_ps = $&t_step_ps"
echo "t_step_dn_ps = $&t_step_dn_ps"
echo "steps_ok = $&steps_ok"
.endc
.end

PFD pulse-width detector threshold

* INCLUDE
.include ../blocks/pfd.spice
.include ../blocks/pfdwidth.spice

* FORCE
vdd vdd 0 {vdd}

* div runs 10 ps a cycle late in one pair and 10 ps a cycle early in the other
vref refs 0 pulse(0 {vdd} 2n 30p 30p 4.97n 10n)
rref refs ref 100
vlate lates 0 pulse(0 {vdd} 2n 30p 30p 4.975n 10.01n)
rlate lates divlate 100
vearly earlys 0 pulse(0 {vdd} 2n 30p 30p 4.965n 9.99n)
rearly earlys divearly 100
ven ens 0 pwl(0 0 0.5n 0 0.53n {vdd})
ren ens en 100

* DUT
xpfdlate ref divlate en uplate dnlate vdd 0 pfd
xlate uplate dnlate ref widelate latelate vdd 0 pfdwidth
xpfdearly ref divearly en upearly dnearly vdd 0 pfd
xearly upearly dnearly ref wideearly lateearly vdd 0 pfdwidth

* pump switch inputs, logic input and wire
cul uplate 0 10f
cdl dnlate 0 10f
cue upearly 0 10f
cde dnearly 0 10f
cwl widelate 0 5f
cwe wideearly 0 5f
cll latelate 0 5f
cle lateearly 0 5f

* CONTROL
.control
set num_threads=1
* Keep the largest step at 40 ps. The flops' race sets the threshold, and at 100 ps it read 95 ps at tt
* against 80 ps at 20 and 40 ps.
tran 5p 322n 0 40p

* PROBE
* wide for cycle k is read just before the next rising ref edge, at an error of k x 10 ps
let vh = v(vdd)[0] / 2
let cycles = 31
let late = vector(cycles) * 0
let early = vector(cycles) * 0
let slow = vector(cycles) * 0
let fast = vector(cycles) * 0
let k = 0
while k < cycles
  let when = 2n + (k + 1) * 10n - 0.1n
  meas tran sample_late find v(widelate) at=$&when
  meas tran sample_early find v(wideearly) at=$&when
  meas tran side_late find v(latelate) at=$&when
  meas tran side_early find v(lateearly) at=$&when
  let slow[k] = side_late gt vh
  let fast[k] = side_early gt vh
  let late[k] = sample_late gt vh
  let early[k] = sample_early gt vh
  let k = k + 1
end

* threshold is the first error from which every later cycle is wide
let first_late = cycles
let first_early = cycles
let k = cycles - 1
while k ge 0
  if late[k] eq 1
    if first_late eq (k + 1)
      let first_late = k
    end
  end
  if early[k] eq 1
    if first_early eq (k + 1)
      let first_early = k
    end
  end
  let k = k - 1
end
let threshold_late_ps = first_late * 10
let threshold_early_ps = first_early * 10
let threshold_ps = (threshold_late_ps + threshold_early_ps) / 2
let wide_at_300ps = late[30] * early[30]
let wide_at_50ps = (late[5] + early[5]) gt 0

* late must be set with the divider late and clear with it early, in every wide cycle
let side_ok = 1
let k = 0
while k < cycles
  if late[k] eq 1
    if slow[k] eq 0
      let side_ok = 0
    end
  end
  if early[k] eq 1
    if fast[k] eq 1
      let side_ok = 0
    end
  end
  let k = k + 1
end
let late_ok = side_ok * late[30] * early[30]

echo "threshold_late_ps = $&threshold_late_ps"
echo "threshold_early_ps = $&threshold_early_ps"
echo "threshold_ps = $&threshold_ps"
echo "wide_at_300ps = $&wide_at_300ps"
echo "wide_at_50ps = $&wide_at_50ps"
echo "late_ok = $&late_ok"
.endc
.end

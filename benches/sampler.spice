Sampler aperture centre, offset, kickback and decision order

* INCLUDE
.include ../blocks/sampler.spice

* PARAMETERS
.param cm=0.9 fosc=2.4g
.param amp=0 vos=0 t0=0 pre=0 seq=0
.param tfirst=300p tper=1.875n

* FORCE
* The clock period is 4.5 oscillator periods, so the first clock of a run always
* samples the sine with the opposite sign and the latch must flip on the second.
vdd vdd 0 {vdd}
vss vss 0 0
vck ckin 0 pulse(0 {vdd} {tfirst} 20p 20p 0.9n {tper})
xdrive ckin vss vss vdd vdd clk sky130_fd_sc_hd__buf_4

vip sp 0 dc {cm+vos/2} sin({cm+vos/2} {amp/2} {fosc} 0 0 {-360*fosc*t0})
vin sn 0 dc {cm-vos/2} sin({cm-vos/2} {-amp/2} {fosc} 0 0 {-360*fosc*t0})
vpp sp1 sp pwl(0 {pre/2} 1.5n {pre/2} 1.6n 0)
vpn sn1 sn pwl(0 {-pre/2} 1.5n {-pre/2} 1.6n 0)
vsp sp2 sp1 pwl(0 {seq*5m} 1.6n {seq*5m} 1.7n {-seq*5m} 3.475n {-seq*5m} 3.575n {seq*5m}
+ 5.35n {seq*5m} 5.45n {seq*600m} 7.225n {seq*600m} 7.325n {-seq*5m}
+ 9.1n {-seq*5m} 9.2n {-seq*600m} 10.975n {-seq*600m} 11.075n {seq*5m})
vsn sn2 sn1 pwl(0 {-seq*5m} 1.6n {-seq*5m} 1.7n {seq*5m} 3.475n {seq*5m} 3.575n {-seq*5m}
+ 5.35n {-seq*5m} 5.45n {-seq*600m} 7.225n {-seq*600m} 7.325n {seq*5m}
+ 9.1n {seq*5m} 9.2n {seq*600m} 10.975n {seq*600m} 11.075n {-seq*5m})
rsp sp2 inp 50
rsn sn2 inn 50

* DUT
xdut inp inn clk q qb vdd vss sampler

* LOAD
xstep q vss vss vss vdd vdd ph sky130_fd_sc_hd__xor2_1
cwq q vss 2f $ wire
cwqb qb vss 1f $ wire
cwclk clk vss 3f $ wire

* CONTROL
.control
set num_threads=1
let half = @vdd[dc] / 2
let tsecond = 300p + 1.875n
let tread = tsecond + 850p
let tstop = tsecond + 900p
set tread = "$&tread"
set tstop = "$&tstop"

* CLOCK EDGE AT THE PIN
tran 1p 2.4n 0 1p
meas tran tclk when v(clk)=$&half rise=2
meas tran tck when v(xdut.ck)=$&half rise=2
set tclk = "$&tclk"
let stage_ps = (tck - tclk) * 1e12
echo "stage_ps = $&stage_ps"
destroy all

* APERTURE CENTRE
* t0 is the rising zero crossing of a sine of the tank's amplitude and frequency. The decision
* is 1 while the crossing lies before the sampling instant, and flips where it sits on it.
* The tank sits near 1.1 V common mode with the oscillator running, and the aperture moves with it.
alterparam amp = 1.2
alterparam cm = 1.1
let lo = $tclk + 10p
let hi = $tclk + 200p
set lo = "$&lo"
set hi = "$&hi"
set code = 0
foreach edge $lo $hi
  alterparam t0 = $edge
  reset
  tran 1p $tstop 0 1p
  meas tran qa find v(q) at=$tread
  meas tran qba find v(qb) at=$tread
  let code = $code * 2
  if qa > qba
    let code = code + 1
  end
  set code = "$&code"
  destroy all
end
if $code = 2
  repeat 10
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam t0 = $mid
    reset
    tran 1p $tstop 0 1p
    meas tran qa find v(q) at=$tread
    meas tran qba find v(qb) at=$tread
    if qa > qba
      set lo = $mid
    else
      set hi = $mid
    end
    destroy all
  end
  let aperture_ps = (($lo + $hi) / 2 - $tclk) * 1e12
  echo "aperture_ps = $&aperture_ps"
else
  echo "aperture_ps failed: decision code $code at the bracket ends, expected 2"
end

* OFFSET
* One search after a decision of each sign. The mean is the offset, half the
* difference the hysteresis (positive when the latch favours its last decision).
alterparam amp = 0
alterparam cm = 0.9
alterparam t0 = 0
set flips = ( )
foreach prior 0.1 -0.1
  alterparam pre = $prior
  set lo = -50m
  set hi = 50m
  set code = 0
  foreach level $lo $hi
    alterparam vos = $level
    reset
    tran 1p $tstop 0 1p
    meas tran qa find v(q) at=$tread
    meas tran qba find v(qb) at=$tread
    let code = $code * 2
    if qa > qba
      let code = code + 1
    end
    set code = "$&code"
    destroy all
  end
  if $code = 1
    repeat 10
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      alterparam vos = $mid
      reset
      tran 1p $tstop 0 1p
      meas tran qa find v(q) at=$tread
      meas tran qba find v(qb) at=$tread
      if qa > qba
        set hi = $mid
      else
        set lo = $mid
      end
      destroy all
    end
    let flip = ($lo + $hi) / 2
    set flips = ( $flips "$&flip" )
  else
    echo "offset search failed after $prior V: decision code $code at -50 mV and +50 mV, expected 1"
  end
end
alterparam pre = 0
if $#flips = 2
  let offset_mv = ($flips[1] + $flips[2]) / 2 * 1e3
  let hysteresis_mv = ($flips[2] - $flips[1]) / 2 * 1e3
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "offset_mv failed: $#flips of 2 searches ended"
end

* KICKBACK
* Charge through the 50 ohm sources over the second evaluation, differential.
* Small inputs are the phase sampler at the zero crossing, large ones the slope sampler at the crest.
let tfrom = $tclk - 50p
let tto = $tclk + 500p
set tfrom = "$&tfrom"
set tto = "$&tto"
let kick_small = 0
let kick_crest = 0
foreach level 10m -10m 1.2 -1.2
  let v = $level
  alterparam vos = $level
  if v > 0
    alterparam pre = -0.1
  else
    alterparam pre = 0.1
  end
  reset
  tran 1p $tstop 0 1p
  meas tran chp integ i(vip) from=$tfrom to=$tto
  meas tran chn integ i(vin) from=$tfrom to=$tto
  let kick = abs(chp - chn) * 1e15
  set kick = "$&kick"
  destroy all
  if abs(v) < 0.1
    if $kick > kick_small
      let kick_small = $kick
    end
  else
    if $kick > kick_crest
      let kick_crest = $kick
    end
  end
end
echo "kickback_fc = $&kick_small"
echo "kickback_crest_fc = $&kick_crest"

* DECISION ORDER
* +10m -10m +10m +1.2 -10m -1.2 +10m, each read just before the next rising edge
alterparam vos = 0
alterparam pre = 0
alterparam seq = 1
reset
tran 1p 14n 0 2p
compose expect values 1 0 1 1 0 0 1
let good = 0
let k = 0
repeat 7
  let tk = $tclk + k * 1.875n - 30p
  meas tran qa find v(q) at=$&tk
  meas tran qba find v(qb) at=$&tk
  let bit = 0
  if qa > qba
    let bit = 1
  end
  if bit = expect[k]
    let good = good + 1
  else
    echo "decision $&k wrong: q $&qa qb $&qba at $&tk"
  end
  let k = k + 1
end
if good = 7
  echo "q_ok = 1"
else
  echo "q_ok = 0"
end
.endc
.end

Sampler aperture centre and offset, each search bisected inside the bracket given

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist
.include "sampler.param"        $ brackets and halvings of the three searches
.csparam aperture_lo={aperture_lo}
.csparam aperture_hi={aperture_hi}
.csparam aperture_halvings={aperture_halvings}
.csparam flip0_lo={flip0_lo}
.csparam flip0_hi={flip0_hi}
.csparam flip1_lo={flip1_lo}
.csparam flip1_hi={flip1_hi}
.csparam offset_halvings={offset_halvings}
.param cm=0.9 fosc=2.4g
.param amp=0 vos=0 t0=0 pre=0
.param tfirst=300p tper=1.875n

* FORCE
* The clock period is 4.5 oscillator periods, so the first clock of a run always samples the sine with the
* opposite sign and the latch must flip on the second.
vdd vdd 0 {vdd}
vss vss 0 0
vck ckin 0 pulse(0 {vdd} {tfirst} 20p 20p 0.9n {tper})
xdrive ckin vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
vip sp 0 dc {cm+vos/2} sin({cm+vos/2} {amp/2} {fosc} 0 0 {-360*fosc*t0})
vin sn 0 dc {cm-vos/2} sin({cm-vos/2} {-amp/2} {fosc} 0 0 {-360*fosc*t0})
vpp sp1 sp pwl(0 {pre/2} 1.5n {pre/2} 1.6n 0)
vpn sn1 sn pwl(0 {-pre/2} 1.5n {-pre/2} 1.6n 0)
rsp sp1 inp 50
rsn sn1 inn 50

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
set numdgt=12
let half = @vdd[dc] / 2
let tsecond = 300p + 1.875n
let tread = tsecond + 850p
let tstop = tsecond + 900p
set tread = "$&tread"
set tstop = "$&tstop"

* CLOCK EDGE AT THE PIN
tran 1p 2.4n 0 1p
meas tran tclk when v(clk)=$&half rise=2
set tclk = "$&tclk"
destroy all

* APERTURE CENTRE
* t0 is the rising zero crossing of a sine of the tank's amplitude and frequency at its common mode. The
* decision is 1 while the crossing lies before the sampling instant.
alterparam amp = 1.2
alterparam cm = 1.1
let lo = $tclk + aperture_lo
let hi = $tclk + aperture_hi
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
  let k = 0
  while k < aperture_halvings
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
    let k = k + 1
  end
  let aperture_ps = (($lo + $hi) / 2 - $tclk) * 1e12
  let aperture_lo_ps = ($lo - $tclk) * 1e12
  let aperture_hi_ps = ($hi - $tclk) * 1e12
  echo "aperture_ps = $&aperture_ps"
  print aperture_lo_ps aperture_hi_ps
else
  echo "aperture_ps failed: decision code $code at the bracket ends, expected 2"
end

* OFFSET
* One search after a decision of each sign. The mean is the offset, half the difference the hysteresis.
alterparam amp = 0
alterparam cm = 0.9
alterparam t0 = 0
set flips = ( )
set index = 0
foreach prior 0.1 -0.1
  alterparam pre = $prior
  if $index = 0
    let lo = flip0_lo
    let hi = flip0_hi
  else
    let lo = flip1_lo
    let hi = flip1_hi
  end
  set lo = "$&lo"
  set hi = "$&hi"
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
    let k = 0
    while k < offset_halvings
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
      let k = k + 1
    end
    let flip = ($lo + $hi) / 2
    set flips = ( $flips "$&flip" )
    if $index = 0
      let flip0_lo_mv = $lo * 1e3
      let flip0_hi_mv = $hi * 1e3
      print flip0_lo_mv flip0_hi_mv
    else
      let flip1_lo_mv = $lo * 1e3
      let flip1_hi_mv = $hi * 1e3
      print flip1_lo_mv flip1_hi_mv
    end
  else
    echo "offset search failed after $prior V: decision code $code at the bracket ends, expected 1"
  end
  if $index = 0
    set index = 1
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
let finished = 1
wrdata sampler.dat finished
.endc
.end

Output buffer duty cycle, edges and power at the serializer load

* INCLUDE
.include ../blocks/buffer.spice

* PARAMETERS
.param tank_cm=0.9 tank_amp=0.6 f_tank=2.4g

* FORCE
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vtankp src_p 0 sin({tank_cm} {tank_amp} {f_tank} 0 0 0)
vtankn src_n 0 sin({tank_cm} {-tank_amp} {f_tank} 0 0 0)
rtankp src_p tank_p 50
rtankn src_n tank_n 50
iref vdd vbn 20u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DUT
xbuf tank_p tank_n clk_ser clk_div vbn vdd_buf 0 buffer

* LOADS
cser clk_ser 0 150f
xdiv clk_div 0 0 vdd vdd div_in sky130_fd_sc_hd__inv_2
cdiv clk_div 0 10f $ wire

* CONTROL
.control
set num_threads=1
option method=trap
tran 1p 50n 0 2p

* We measure 16 cycles after 42 ns. The duty loop is within 0.02 % of its final duty by then at every corner
* and crossing, but at ss_hot, where its crossover is lowest, it is still 0.12 % away at 28 ns.
let cycles = 16
let ok = 1
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup / 2
let low = 0.1 * vsup
let high = 0.9 * vsup

* DUTY AT CLK_SER
let first = -1
meas tran first when v(clk_ser)=$&half rise=1 td=42n
let last = -1
let n = cycles + 1
meas tran last when v(clk_ser)=$&half rise=$&n td=42n
let on_time = 0
let k = 1
while k <= cycles
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(clk_ser)=$&half rise=$&k td=42n
  meas tran t_fall when v(clk_ser)=$&half fall=$&k td=$&first
  if t_rise < 0 or t_fall < t_rise
    let ok = 0
  end
  let on_time = on_time + t_fall - t_rise
  let k = k + 1
end
if first < 0 or last <= first
  let ok = 0
end
let duty_ser = 100 * on_time / (last - first)

* POWER OVER WHOLE CYCLES
let ibuf = 0
meas tran ibuf avg i(vbuf) from=$&first to=$&last
let power = -ibuf * vsup * 1e3

* EDGES AT CLK_SER
let rise_sum = 0
let fall_sum = 0
let k = 1
while k <= 4
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran r10 when v(clk_ser)=$&low rise=$&k td=42n
  meas tran r90 when v(clk_ser)=$&high rise=1 td=$&r10
  meas tran f90 when v(clk_ser)=$&high fall=$&k td=42n
  meas tran f10 when v(clk_ser)=$&low fall=1 td=$&f90
  if r10 < 0 or r90 < r10 or f90 < 0 or f10 < f90
    let ok = 0
  end
  let rise_sum = rise_sum + r90 - r10
  let fall_sum = fall_sum + f10 - f90
  let k = k + 1
end
let rise_ps = rise_sum / 4 * 1e12
let fall_ps = fall_sum / 4 * 1e12

* DUTY AT CLK_DIV
let first_div = -1
meas tran first_div when v(clk_div)=$&half rise=1 td=42n
let last_div = -1
meas tran last_div when v(clk_div)=$&half rise=$&n td=42n
let on_div = 0
let k = 1
while k <= cycles
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(clk_div)=$&half rise=$&k td=42n
  meas tran t_fall when v(clk_div)=$&half fall=$&k td=$&first_div
  if t_rise < 0 or t_fall < t_rise
    let ok = 0
  end
  let on_div = on_div + t_fall - t_rise
  let k = k + 1
end
if first_div < 0 or last_div <= first_div
  let ok = 0
end
let duty_div = 100 * on_div / (last_div - first_div)

* EDGES AT CLK_DIV
let rise_sum = 0
let fall_sum = 0
let k = 1
while k <= 4
  let r10 = -1
  let r90 = -1
  let f90 = -1
  let f10 = -1
  meas tran r10 when v(clk_div)=$&low rise=$&k td=42n
  meas tran r90 when v(clk_div)=$&high rise=1 td=$&r10
  meas tran f90 when v(clk_div)=$&high fall=$&k td=42n
  meas tran f10 when v(clk_div)=$&low fall=1 td=$&f90
  if r10 < 0 or r90 < r10 or f90 < 0 or f10 < f90
    let ok = 0
  end
  let rise_sum = rise_sum + r90 - r10
  let fall_sum = fall_sum + f10 - f90
  let k = k + 1
end
let div_rise_ps = rise_sum / 4 * 1e12
let div_fall_ps = fall_sum / 4 * 1e12

* FIGURES
* A failed measure keeps its old value, so nothing is printed unless every edge was found.
if ok = 1
  echo "duty_pct = $&duty_ser"
  echo "duty_div_pct = $&duty_div"
  echo "power_mw = $&power"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "div_rise_ps = $&div_rise_ps"
  echo "div_fall_ps = $&div_fall_ps"
else
  echo "buffer bench: an edge was not found"
end
.endc
.end

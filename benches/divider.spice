Divider count at every code from 3 to 15 at 2.7 GHz, and its highest working input

* INCLUDE
.include ../blocks/div2.spice
.include ../blocks/counter.spice
.include ../blocks/divider.spice
.option klu

* PARAMETERS
.param fin=2.7g

* FORCE
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* reset and codes follow a schedule that the control block writes for each rung
vrelease release 0 pwl(0 0 1n 0)
xreset release 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2
vc3 c3 0 pwl(0 0 1n 0)
vc2 c2 0 pwl(0 0 1n 0)
vc1 c1 0 pwl(0 0 1n 0)
vc0 c0 0 pwl(0 0 1n 0)
xb3 c3 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_1
xb0 c0 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_1

* CLOCK
* The divider is driven by copies of the buffer's last two clk_div stages from a 30 ps pulse, which give
* clk the buffer's edges (20 to 80 % in 38 ps rising and 31 ps falling at 3.9 GHz, ss_hot). The buffer
* itself restarts its 15 ns duty loop in every rung, and its sine-fed chain needs TMAX 5p at four times
* the time points: at 20p and 10p code 15 miscounted at 3.6 GHz at ss_hot, where 5p and 2p counted exactly.
vsource source 0 pulse(0 {vdd} 0 30p 30p {0.5/fin-30p} {1/fin})
xstage2n edge source 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xstage2p edge source vbench vbench sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xstage3n clk edge 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstage3p clk edge vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_edge edge 0 2f   $ wire
cw_clk clk 0 4f   $ wire

* DUT
xdut clk code3 code2 code1 code0 rst_n div vdut 0 divider

* LOAD
* the PFD's flop and the logic's input buffer
xpfd div vbench vbench 0 0 vbench vbench pfd_up sky130_fd_sc_hd__dfrtp_1
xlogic div 0 0 vbench vbench div_logic sky130_fd_sc_hd__buf_1
cw_div div 0 5f   $ wire

* PROBE
.save v(clk) v(div)

* CONTROL
.control
set num_threads=1
set numdgt=12
let supply = @vdut[dc]
let half = supply/2

* SCHEDULE
* Each code is released from reset, counted over three output periods, and held in reset again for 1 ns
* while the next code is set, all in one transient a rung. Above 2.7 GHz the ladder runs codes 3, 4 and
* 15, because at ss_hot every even code failed first (all 13 codes counted exactly at 3.6 GHz, and at
* 3.9 GHz codes 4 to 14 counted 2 x code + 2 while every odd code was exact).
let periods = 3
let lead = 2n
let hold = 1n
let shift = 0.3n
let slope = 50p
compose every values 3 4 5 6 7 8 9 10 11 12 13 14 15
compose limits values 3 4 15
compose ladder values 2.7e9 3.0e9 3.3e9 3.6e9 3.9e9 4.2e9

let fmax = 0
let rung = 0
while rung < length(ladder)
  let f = ladder[rung]
  if rung = 0
    let codes = every
  else
    let codes = limits
  end
  let m = length(codes)

  * RUN TIMES
  let releases = unitvec(m)
  let ends = unitvec(m)
  let t = 0
  let i = 0
  while i < m
    if i = 0
      let releases[i] = lead
    else
      let releases[i] = t + hold
    end
    let t = releases[i] + (periods + 1.25)*2*codes[i]/f
    let ends[i] = t
    let i = i + 1
  end
  let stop = ends[m-1]

  * RESET AND CODE WAVEFORMS
  let wave_rst = unitvec(2 + 8*m)
  let wave_rst[0] = 0
  let wave_rst[1] = 0
  let wave_c3 = unitvec(4*m)
  let wave_c2 = unitvec(4*m)
  let wave_c1 = unitvec(4*m)
  let wave_c0 = unitvec(4*m)
  let i = 0
  while i < m
    let j = 2 + 8*i
    let wave_rst[j] = releases[i]
    let wave_rst[j+1] = 0
    let wave_rst[j+2] = releases[i] + slope
    let wave_rst[j+3] = supply
    let wave_rst[j+4] = ends[i]
    let wave_rst[j+5] = supply
    let wave_rst[j+6] = ends[i] + slope
    let wave_rst[j+7] = 0
    let n = codes[i]
    let b3 = floor(n/8)
    let b2 = floor(n/4) - 2*b3
    let b1 = floor(n/2) - 4*b3 - 2*b2
    let b0 = n - 8*b3 - 4*b2 - 2*b1
    let k = 4*i
    if i = 0
      let wave_c3[k] = 0
      let wave_c3[k+2] = shift
    else
      let wave_c3[k] = ends[i-1] + shift
      let wave_c3[k+2] = ends[i-1] + shift + slope
    end
    let wave_c2[k] = wave_c3[k]
    let wave_c1[k] = wave_c3[k]
    let wave_c0[k] = wave_c3[k]
    let wave_c2[k+2] = wave_c3[k+2]
    let wave_c1[k+2] = wave_c3[k+2]
    let wave_c0[k+2] = wave_c3[k+2]
    if i = 0
      let wave_c3[k+1] = b3*supply
      let wave_c2[k+1] = b2*supply
      let wave_c1[k+1] = b1*supply
      let wave_c0[k+1] = b0*supply
    else
      let wave_c3[k+1] = wave_c3[k-1]
      let wave_c2[k+1] = wave_c2[k-1]
      let wave_c1[k+1] = wave_c1[k-1]
      let wave_c0[k+1] = wave_c0[k-1]
    end
    let wave_c3[k+3] = b3*supply
    let wave_c2[k+3] = b2*supply
    let wave_c1[k+3] = b1*supply
    let wave_c0[k+3] = b0*supply
    let i = i + 1
  end
  alter @vrelease[pwl] = wave_rst
  alter @vc3[pwl] = wave_c3
  alter @vc2[pwl] = wave_c2
  alter @vc1[pwl] = wave_c1
  alter @vc0[pwl] = wave_c0
  let wave_clk = @vsource[pulse]
  let wave_clk[5] = 0.5/f - wave_clk[3]
  let wave_clk[6] = 1/f
  alter @vsource[pulse] = wave_clk

  * TRANSIENT
  * TMAX is 20p. At ss_hot codes 3 and 15 counted the same at 5p at 3.9 and 4.2 GHz.
  tran 1p $&stop 0 20p

  * COUNT
  * A failed measure keeps its old value, so every edge starts at -1 and a missing one is a miss.
  let misses = 0
  let i = 0
  while i < m
    let n = codes[i]
    let good = 0
    let previous = -1
    let k = 1
    while k <= periods + 1
      let edge = -1
      let from = releases[i]
      meas tran edge when v(div)=$&half rise=$&k td=$&from
      if edge > releases[i] and edge < ends[i] and previous > 0
        let cycles = (edge - previous)*f
        if abs(cycles - 2*n) < 0.5
          let good = good + 1
        end
      end
      if edge > releases[i] and edge < ends[i]
        let previous = edge
      else
        let previous = -1
      end
      let k = k + 1
    end
    let missed = periods - good
    let misses = misses + missed
    let ghz = f/1e9
    echo "count at $&ghz GHz, code $&n: $&missed of $&periods output periods miscounted"
    let i = i + 1
  end

  * FIGURES
  if rung = 0
    let cycles_run = floor((stop - lead)*f) - 2
    let first = -1
    let last = -1
    meas tran first when v(clk)=$&half rise=1 td=$&lead
    meas tran last when v(clk)=$&half rise=$&cycles_run td=$&lead
    let fin_ghz = floor((cycles_run - 1)/(last - first)/1e5 + 0.5)/1e4
    echo "miscounts = $&misses"
    echo "codes = $&m"
    echo "fin_ghz = $&fin_ghz"
  end
  if misses > 0
    break
  end
  let fmax = f
  let rung = rung + 1
end

let fmax_ghz = fmax/1e9
echo "fmax_ghz = $&fmax_ghz"
if rung = length(ladder)
  echo "the top rung of the ladder counted exactly, so the highest input is at least that"
end

* CPU TIME
* ngspice's rusage gives wall time only, so ps reads its own user and system seconds.
set cpu_seconds = `ps h -o times -p $$`
let cpu_minutes = $cpu_seconds/60
echo "cpu_minutes = $&cpu_minutes"
.endc
.end

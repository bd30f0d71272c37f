Divider count at codes 12, 3 and 15 with a 2.4 GHz input

* PARAMETERS
.param fin=2.4g
.param period={1/fin}
.csparam tin={1/fin}

* FORCE
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}
vsource source 0 pulse(0 {vdd} 0.1n 30p 30p {period/2-30p} {period})
xclock source 0 0 vbench vbench clk sky130_fd_sc_hd__clkinv_4
vrelease release 0 pwl(0 0 3n 0 3.05n {vdd})
xreset release 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2

* codes are set between runs
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
xb3 c3 0 0 vbench vbench code3 sky130_fd_sc_hd__buf_1
xb2 c2 0 0 vbench vbench code2 sky130_fd_sc_hd__buf_1
xb1 c1 0 0 vbench vbench code1 sky130_fd_sc_hd__buf_1
xb0 c0 0 0 vbench vbench code0 sky130_fd_sc_hd__buf_1

* DUT
xdut clk code3 code2 code1 code0 rst_n div vdut 0 divider

* LOAD
* the PFD's flop and the logic's edge counter
xpfd div vbench vbench 0 0 vbench vbench pfd_up sky130_fd_sc_hd__dfrtp_1
xedge div 0 0 vbench vbench edge sky130_fd_sc_hd__inv_1
cw_div div 0 5f   $ wire

* PROBE
* Keep only what the count and the power read. Saving every node took 0.9 GB a run.
.save v(clk) v(div) i(vdut)

* CONTROL
* Each code runs for 13.5 output periods after reset. The post script checks ten of them.
* TMAX is 10p, about 40 steps an input cycle. At 5p four steps in five sat at TMAX, and 10p halves
* the run while the edges of clk and div stay within 1.1 ps of a run at 1p.
.control
set num_threads=1
let supply = @vdut[dc]
foreach code 12 3 15
  let n = $code
  let b3 = floor(n/8)
  let b2 = floor(n/4) - 2*b3
  let b1 = floor(n/2) - 4*b3 - 2*b2
  let b0 = n - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*supply
  let v2 = b2*supply
  let v1 = b1*supply
  let v0 = b0*supply
  alter vc3 dc = $&v3
  alter vc2 dc = $&v2
  alter vc1 dc = $&v1
  alter vc0 dc = $&v0
  let stop = 3n + 13.5*2*n*tin
  let from = 3n + 2*2*n*tin
  tran 1p $&stop 0 10p
  meas tran idut avg i(vdut) from=$&from to=$&stop
  if $code = 12
    let power_mw = -idut*supply*1000
    echo "power_mw = $&power_mw"
  end
  wrdata divcheck_$code v(clk) v(div)
end
.endc
.end

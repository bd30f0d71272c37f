# Logic in the stock flow

The logic (rtl/*.sv, top wanstep_logic) goes through the kit's stock OpenROAD-flow-scripts on sky130hd, from
slang and Yosys to a routed, filled layout. `flow/run.sh RUN_FOLDER` runs the flow's `finish` target from
$FLOW_HOME with flow/config.mk, writing only into the run folder, and then times the routed design once at
each corner with flow/timing.tcl. `make flow` runs it in build/flow through benches/flow.py, and the flow
bench runs the same script in signoff's run folder.

The flow repairs at both corners at once (CORNERS = slow fast) with setup and hold margins of 0.1 ns. It
runs on one thread, and the detailed router's seed is fixed by OR_SEED, the flow's only seed. The flow's own
`make lvs` is not used.

## Clocks and corners

| Clock | Port | Period | Note |
|---|---|---|---|
| ref_clk | clk | 9.804 ns | 102 MHz, the highest reference |
| div_clk | div_clk | 8.333 ns | 120 MHz, the divider at its fastest during SEARCH |

The two clocks are asynchronous groups. The divider count crosses only as a Gray code through the two-flop
synchroniser on the falling ref edge, so no path between them is timed.

| Corner | Liberty (sky130_fd_sc_hd) |
|---|---|
| slow | ss_n40C_1v60 |
| fast | ff_n40C_1v95 |

The kit has no sky130_fd_sc_hd Liberty at the supply's limits (1.71 and 1.89 V), so both corners lie beyond
them in voltage. The cells are slower cold than hot, at 1.60 V and at 1.80 V alike, and the fast corner's hold
slack is also smallest cold, so both corners are taken at -40 C.

## Ports

| Ports | Constraint |
|---|---|
| rst_n, addr, wdata, write, slope | input delay 2.0 ns after the rising ref edge, driven by buf_2 |
| wide, late | input delay 1.0 ns after the falling ref edge, driven by buf_2 |
| every output | output delay 2.0 ns before the rising ref edge, 20 fF load |

The width detector samples wide and late on the falling ref edge, so those two inputs have half a period less
than the others.

## Read-back

- Route violations are the detailed router's count after its last iteration (5_2_route.log).
- Setup and hold slack come from timing.tcl, which loads one corner's Liberty with 6_final.odb, the flow's
  final SDC and the extracted 6_final.spef, propagates the clocks and sets a derate of 0.95 early and 1.05
  late. The bench prints the worst of both corners.
- The derate is read back from the SDC that the timer writes after setting it, as the smaller of the early
  and late sides.

The timing script stops with an error where check_setup finds an unclocked register, an input without a
delay or a combinational loop. That, a missing report, an unparsed line, a corner that is missing or timed
twice, or a slack of no timed path fails the bench with no figure.

## Results

From `signoff sim signoff/wanstep.toml flow --corner tt` on commit ef8834d (routed layout, extracted
parasitics):

| Figure | Slow | Fast |
|---|---|---|
| worst setup slack | +0.612 ns | +3.011 ns |
| worst hold slack | +0.569 ns | +0.172 ns |

The router left no violation. The layout holds 1400 standard cells with taps, 11545 um2 of cells, and the
bench took 5.43 CPU minutes. On commit 032e3b8, before the synchronised
count was registered again on the rising ref edge, the slow corner missed setup by 4.023 ns on the half-cycle
path from the synchroniser's falling-edge output through the Gray-to-binary chain and the window subtraction
(doc/failures.md).

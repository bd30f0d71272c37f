Settling run of the spur bench's locked oscillator, ending in a snapshot of every node

* INCLUDE
.include "corner.spice"         $ the corner's header and netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST)
.include "run.param"            $ as the spur run's, with save_s
.include "start.ic"             $ the free run's presets
.include "spur_circuit.spice"   $ oscillator, pulse path, samplers, pump and filter

* OPTIONS
.option method=trap

* CONTROL
* Only the last few carrier periods are kept, from save_s, and every node is written for the snapshot.
.tran 1p {stop_s} {save_s} 2p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
wrdata snapshot.txt all
.endc
.end

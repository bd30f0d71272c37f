FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# DESIGN
export DESIGN_NAME = wanstep_logic
export DESIGN_NICKNAME = wanstep
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Without -noabc the generic pass maps adders to slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# CORNERS
# The kit has no sky130_fd_sc_hd Liberty at 1.71 or 1.89 V, so both corners lie beyond the supply range. The
# cells are slower cold than hot at 1.60 V and at 1.80 V, so the slow corner is the cold one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export OR_SEED = 7

# One thread, so that the result does not hang on the host's core count. A second thread saved wall time but
# no CPU time.
export NUM_CORES = 1

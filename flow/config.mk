FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

# SYNTHESIS
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# The flow would take the SDC's period in ns as picoseconds for ABC.
export ABC_CLOCK_PERIOD_IN_PS = 724600

# CORNERS
# The kit has no Liberty at 1.71 V and 70 C. These two lie just outside the range on each side.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Timing is repaired in post_cts.tcl instead, once the port budgets have been set against the
# built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
# The CTS step unsets SDC_FILE, so the path is passed under a name of our own.
export SEQUENCER_SDC = $(SDC_FILE)

# ROUTING
export OR_SEED = 1

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = sigil_ctrl
export DESIGN_NICKNAME = sigil_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sigil_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/sigil_ctrl.sdc

# TIMING CORNERS
# DVDD runs from 1.62 to 1.98 V. The kit has no ss view at 1.62 V nor ff at 1.98 V, so the
# nearest ones outside the range bound it: ss at 1.60 V and ff at 1.95 V. Repair runs at the
# slowest (ss, -40 C, since at 1.60 V the cold view is the slower one) and the fastest (ff, -40 C)
# of them; the final STA adds the 100 C views.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# TIMING REPAIR
# The margins cover the step from the flow's estimated parasitics to the extracted ones.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SIGIL_SDC              = $(SDC_FILE)

export DESIGN_NAME = reveille_bist
export DESIGN_NICKNAME = reveille_bist
export PLATFORM = sky130hd

# paths from this file, since the flow runs in its own folder
export FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DESIGN_DIR)/../rtl/reveille_bist.sv)
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Yosys's own Verilog reader refuses a function's return statement, so the
# SystemVerilog is read by the slang plugin instead.
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30

# With the stock margin of 1 um, a die whose width puts a met4 strap at the core's
# edge leaves the strap's met3 via pads beside the met3 pins, and detailed routing
# then takes minutes over the spacing markers. A margin of 5 um keeps them apart.
export CORE_MARGIN = 5

# The slow corner is taken cold, where this library's slow Liberty is slower
# than at 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port budgets count from the mean clock arrival at the registers, so the
# constraints are read again once the tree is built, and timing is repaired then.
# The flow unsets SDC_FILE before that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DESIGN_DIR)/post_cts.tcl
export FLOW_CONSTRAINTS = $(SDC_FILE)

# The stock report gives the worst slack over both corners, so each corner's
# worst is written beside it.
export POST_FINAL_REPORT_TCL = $(FLOW_DESIGN_DIR)/corner_slack.tcl

export DESIGN_NAME = controller
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/controller.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Keeps yosys' generic abc pass from turning adders into ripple chains
export SYNTH_ARGS = -noabc

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CORNERS
# The stock flow repairs only the corners that it loads, so both ends are given. The
# slow view (1.60 V, 100 C) lies beyond the supply and temperature range, and the fast
# one (1.95 V, -40 C) is the kit's fastest near the top of the supply.
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
# Hold is repaired with room for the 5% derate that the figures are timed with.
export HOLD_SLACK_MARGIN = 0.1

# Tie cell spacing at every legalisation
TIE_PADDING = $(FLOW_DIR)/tie_padding.tcl
export PRE_DETAIL_PLACE_TCL = $(TIE_PADDING)
export PRE_CTS_TCL = $(TIE_PADDING)
export PRE_GLOBAL_ROUTE_TCL = $(TIE_PADDING)
export PRE_DETAIL_ROUTE_TCL = $(TIE_PADDING)

# ROUTING
export OR_SEED = 1

# ----------------------------------------------------------------------------
# config.mk : ORFS settings for sunchill_ctrl on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME     = sunchill_ctrl
export DESIGN_NICKNAME = sunchill_ctrl
export PLATFORM        = sky130hd

FLOW_DIR      := $(abspath $(dir $(DESIGN_CONFIG)))
SUNCHILL_ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

export VERILOG_FILES      = $(SUNCHILL_ROOT)/rtl/sunchill_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/sunchill_ctrl.sdc
export SUNCHILL_SDC       = $(FLOW_DIR)/sunchill_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# ----------------------------------------------------------------------------
# Ports, clock tree and repair
# ----------------------------------------------------------------------------

# The ports face neighbouring blocks of the macro, and each buffer on a slow
# clock costs supply current, so ports are left unbuffered and no clock tree
# is built. Clocks are removed before CTS and defined again after it.
export DONT_BUFFER_PORTS = 1
export PRE_CTS_TCL       = $(FLOW_DIR)/pre_cts.tcl

# The divided clocks are created only after CTS, because a generated clock on
# a divider's own output stops the tree builder. Timing repair runs from the
# post-CTS script, once the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SETUP_SLACK_MARGIN     = 0.05

# Repair sees placement parasitics. The routed extraction at the slow corner
# takes about 0.1 ns more from the removal paths of ref_rst_n, so hold is
# repaired with margin to spare.
export HOLD_SLACK_MARGIN      = 0.3

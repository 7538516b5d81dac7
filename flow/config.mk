# ------------------------------------------------------------------------------
# config.mk          controller in the stock OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME         = controller
export DESIGN_NICKNAME     = controller
export PLATFORM            = sky130hd
export VERILOG_FILES       = $(CONTROLLER_NETLIST)
export SYNTH_NETLIST_FILES = $(CONTROLLER_NETLIST)
export SDC_FILE            = $(FLOW_DIR)/controller.sdc
export CONTROLLER_SDC      = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Fast mode sets the corners, since its 10 ns period is the tighter one.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 70 70
export CORE_AREA     = 5.52 5.44 64.4 65.28
export PLACE_DENSITY = 0.45

# The strobe drivers face the array directly and the inputs come from the
# neighbouring macro logic, so no port buffers are inserted.
export DONT_BUFFER_PORTS = 1

export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# gate_drive drives the latch gates as drawn, so no tree is built. TritonCTS
# crashes while it traces CLK through the strobe gates and may not rewire the
# kept latches, so it is pointed at FAST, a net of one sink, which it skips.
export CTS_ARGS = -clk_nets FAST

# The global-route estimate of RST_N to reset_latch/RESET_B reads 0.069 ns of
# hold slack, and repair_timing cannot buffer in front of a kept latch
# (RSZ-3009), so the repair margin is 0.05 ns. The routed slack is 0.116 ns.
export HOLD_SLACK_MARGIN      = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# FAST selects the clock through the stop mux, where report_checks -from
# never ends.
export SKIP_REPORT_METRICS = 1

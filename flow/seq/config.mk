# ==========================================================================
# config.mk : OpenROAD flow settings of the sequencer
# ==========================================================================

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../../rtl/seq.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# --------------------------------------------------------------------------
# Timing corners
# --------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named here.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# --------------------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5 5 55 55
export PLACE_DENSITY = 0.40

# One thread: global placement of these few cells spins for minutes on
# several threads when the machine is loaded.
export NUM_CORES = 1

# --------------------------------------------------------------------------
# Hooks
# --------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

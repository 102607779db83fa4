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

# Global placement of these few cells spun for a minute on several threads
# of a loaded machine, so the flow runs on one.
export NUM_CORES = 1

# --------------------------------------------------------------------------
# Timing corners
# --------------------------------------------------------------------------

# The stock flow repairs one corner unless both are named here. These are the
# kit's views nearest the ends of the specification's range, and the 1.60 V
# one leaves room for the drop across the vddl header.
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

# --------------------------------------------------------------------------
# Hooks
# --------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# ==========================================================================
# constraint.sdc : sequencer clock, ports and derate
# ==========================================================================

current_design seq

set period 625.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# --------------------------------------------------------------------------
# Ports
# --------------------------------------------------------------------------

set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst]
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports rst]
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_load 0.02 $outputs

# PD reaches rst with no timing relation to clk. Its release is taken up by
# the two-flop synchroniser, so removal at the reset pins is not timed.
set_false_path -hold -from [get_ports rst]

# --------------------------------------------------------------------------
# Derate
# --------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==========================================================================
# synth_seq.tcl : synthesise seq to sky130_fd_sc_hd cells
# ==========================================================================

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir  build/seq

# Allowed cells
set allowed {
    sky130_fd_sc_hd__dfrtp_1  sky130_fd_sc_hd__dfstp_1
    sky130_fd_sc_hd__inv_1    sky130_fd_sc_hd__buf_1
    sky130_fd_sc_hd__nand2_1  sky130_fd_sc_hd__nand3_1
    sky130_fd_sc_hd__nor2_1   sky130_fd_sc_hd__nor3_1
    sky130_fd_sc_hd__xor2_1   sky130_fd_sc_hd__xnor2_1
    sky130_fd_sc_hd__conb_1
}

# Every other Liberty cell is passed to the mappers as dont_use.
set handle [open $liberty r]
set dont_use {}
while {[gets $handle line] >= 0} {
    if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> cell]} {
        if {$cell ni $allowed} { lappend dont_use -dont_use $cell }
    }
}
close $handle

# Read and synthesise
read_liberty -lib -ignore_miss_dir -setattr blackbox $liberty
read_slang rtl/seq.sv --top seq
hierarchy -check -top seq
synth -top seq -flatten
opt_clean -purge

# Map to kit cells
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge

# Tie cells and output buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge

# rst_rrl is merged with rst_bias, and a buffer keeps the netlist free of assign.
insbuf -buf sky130_fd_sc_hd__buf_1 A X

# Check and write
check -assert
stat -liberty $liberty

file mkdir $out_dir
write_verilog -noattr -noexpr -nohex -nodec $out_dir/seq_gl.v

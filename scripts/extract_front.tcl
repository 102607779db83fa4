# ==========================================================================
# extract_front.tcl : crux_front netlist with the kit's vpp cells kept
# ==========================================================================

set out [lindex $argv end]
cd $out
crashbackups stop
drc off

load crux_front
select top cell
expand

# The kit's vpp capacitors are primitive cells, which a flat extraction
# loses. Every other instance is flattened in place, in memory only, so the
# vpp cells stay as subcircuit calls and wires couple to devices directly.
set instances {}
set file [open crux_front.mag]
foreach line [split [read $file] \n] {
    if {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance] && ![string match *_cap_vpp_* $cell]} {
        lappend instances $instance
    }
}
close $file
foreach instance $instances {
    flatten -doinplace $instance
}

extract do local
extract no resistance

# Skip the hierarchical corrections at the vpp cells. Their own .ext holds no
# capacitance, so the corrections would leave the clock nets with negative
# capacitance to VSS; the kit's vpp model carries the plates' substrate share.
extract no adjust
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy on
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o crux_front.ext.spice crux_front

quit -noprompt

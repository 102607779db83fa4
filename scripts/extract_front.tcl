# ==========================================================================
# extract_front.tcl : flat crux_front netlist with coupling capacitance
# ==========================================================================

set out [lindex $argv end]
cd $out
crashbackups stop
drc off

load crux_front
select top cell
expand

# device cells flattened in place, in memory only
set instances {}
set file [open crux_front.mag]
foreach line [split [read $file] \n] {
    if {[regexp {^use (\S+)\s+(\S+)} $line -> cell instance]} {
        lappend instances $instance
    }
}
close $file
foreach instance $instances {
    flatten -doinplace $instance
}

# capacitance only
extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o crux_front.ext.spice crux_front

quit -noprompt

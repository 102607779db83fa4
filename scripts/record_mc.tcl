# ==========================================================================
# record_mc.tcl : table of a mismatch sweep for the docs
# ==========================================================================

# Reads the values.csv of a `signoff sim` sweep and writes an RST table of
# the offset and gain-error rows, one line per sample, failures marked.

lassign $argv values output
if {$values eq "" || $output eq ""} {
    error "usage: record_mc.tcl VALUES_CSV OUTPUT_RST"
}
if {![file readable $values]} {
    error "record_mc: no values file $values"
}
set channel [open $values r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "record_mc: $values does not start with the signoff header"
}

set limits {offset 50.0 gain_error 0.5}
set rows {}
set failures 0
foreach line [lrange $lines 1 end] {
    lassign [split $line ,] row where value unit netlist
    if {![dict exists $limits $row]} continue
    if {![string is double -strict $value]} {
        error "record_mc: $row at $where has no number: $value"
    }
    set fail [expr {$value > [dict get $limits $row]}]
    incr failures $fail
    lappend rows [list $row $where $value $unit [expr {$fail ? "missed" : "met"}]]
}
if {[llength $rows] == 0} {
    error "record_mc: $values holds no offset or gain_error rows"
}

set channel [open $output w]
puts $channel ".. Written by scripts/record_mc.tcl from a signoff sim sweep; do not edit."
puts $channel ""
puts $channel "[llength $rows] values, $failures above their limit."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Row\n     - Where\n     - Value\n     - Unit\n     - Status"
foreach entry $rows {
    lassign $entry row where value unit status
    puts $channel "   * - $row\n     - $where\n     - $value\n     - $unit\n     - $status"
}
close $channel
puts "$failures of [llength $rows] values above their limit"

# ==========================================================================
# record.test : the sweep record for the docs
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set script [file normalize [file join [file dirname [info script]] .. scripts record_mc.tcl]]

proc record {text} {
    set lines {}
    foreach line [split [string trim $text] \n] {
        lappend lines [string trim $line]
    }
    set values [makeFile [join $lines \n] values.csv]
    set output [file join [temporaryDirectory] record.rst]
    set summary [exec [info nameofexecutable] $::script $values $output 2>@1]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    file delete $output
    return [list $summary $text]
}

test record-count {values above their limit are counted and marked, in either order} -body {
    lassign [record {
        row,where,value,unit,netlist
        offset,tt vcm=2.5 sample 6,12.5,uV,schematic
        offset,tt vcm=2.5 sample 7,55.0,uV,schematic
        gain_error,tt vcm=2.5 sample 7,0.2,%,schematic
        gain_error,tt vcm=2.5 sample 6,0.6,%,schematic
        ripple,tt vcm=2.5 sample 6,9.0,mV,schematic
    }] summary text
    list $summary [regexp -all {missed} $text] [regexp -all {     - met} $text]
} -result {{2 of 4 values above their limit} 2 2}

test record-garbled {a value that is no number fails} -body {
    record {
        row,where,value,unit,netlist
        offset,tt vcm=2.5 sample 6,n/a,uV,schematic
    }
} -returnCodes error -match glob -result {*no number*}

test record-empty {a file without offset or gain rows fails} -body {
    record {
        row,where,value,unit,netlist
        ripple,tt vcm=2.5 sample 6,1.0,mV,schematic
    }
} -returnCodes error -match glob -result {*holds no offset*}

test record-missing {a missing file fails} -body {
    exec [info nameofexecutable] $::script [file join [temporaryDirectory] none.csv] out.rst
} -returnCodes error -match glob -result {*no values file*}

removeFile values.csv
cleanupTests

# ==========================================================================
# seq.test : sequencer testbench output and flow reports
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Sourced for their procedures only; neither runs a tool when sourced.
source [file join $root scripts seq_tb.tcl]
source [file join $root scripts seq_flow.tcl]

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc slacks {name} {
    set slacks [seq_flow::corner_slacks [file join $::cases $name]]
    set values {}
    foreach section {{slow setup} {slow hold} {fast setup} {fast hold}} {
        lappend values [dict get $slacks $section]
    }
    return $values
}

proc violations {log report} {
    seq_flow::route_violations [file join $::cases $log] [file join $::cases $report]
}

# --------------------------------------------------------------------------
# Testbench output
# --------------------------------------------------------------------------

test seq_tb-1.1 {a clean run reads zero failures and its check count} -body {
    set text [case seq_tb_clean.txt]
    list [seq_tb::figure $text failures] [seq_tb::figure $text checks]
} -result {0 11003}

test seq_tb-1.2 {failed checks are counted, not the FAIL lines} -body {
    seq_tb::figure [case seq_tb_failed.txt] failures
} -result 3

test seq_tb-1.3 {a run that stopped before its count fails} -body {
    seq_tb::figure [case seq_tb_crashed.txt] failures
} -returnCodes error -match glob -result {no failures line*}

test seq_tb-1.4 {a garbled count fails} -body {
    seq_tb::figure [case seq_tb_garbled.txt] failures
} -returnCodes error -match glob -result {unreadable failures*}

test seq_tb-1.5 {a count printed twice fails} -body {
    seq_tb::figure [case seq_tb_twice.txt] failures
} -returnCodes error -match glob -result {failures printed 2 times}

test seq_tb-1.6 {the reset test reads its unknown bits} -body {
    list [seq_tb::figure [case seq_reset_clean.txt] reset_x] \
         [seq_tb::figure [case seq_reset_unknown.txt] reset_x]
} -result {0 39}

test seq_tb-1.7 {a reset test that saw no reset gives no figure} -body {
    seq_tb::figure [case seq_reset_incomplete.txt] reset_x
} -returnCodes error -match glob -result {no reset_x line*}

test seq_tb-2.1 {the instance of seq is found past comments and parameters} -body {
    seq_tb::instance_name [case seq_top_known.sv]
} -result wake_sequencer

test seq_tb-2.2 {a model top without seq fails} -body {
    seq_tb::instance_name [case seq_top_none.sv]
} -returnCodes error -match glob -result {expected one instance of seq*found 0}

test seq_tb-3.1 {a project without the model top fails before simulating} -setup {
    set folder [makeDirectory seq_tb_empty]
} -body {
    seq_tb::run $folder [file join $folder work]
} -returnCodes error -match glob -result {missing file*crux_shunt.sv} -cleanup {
    removeDirectory seq_tb_empty
}

# --------------------------------------------------------------------------
# Corner slack report
# --------------------------------------------------------------------------

test seq_flow-1.1 {a known report is read in each corner and check} -body {
    slacks seq_slack_known.rpt
} -result {497.443 0.757 499.066 0.099}

test seq_flow-1.2 {negative slacks stay negative, with the corners listed fast first} -body {
    slacks seq_slack_negative.rpt
} -result {-3.210 0.757 499.066 -0.045}

test seq_flow-1.3 {the worst path group wins whether it comes first or last} -body {
    set known    [slacks seq_slack_known.rpt]
    set negative [slacks seq_slack_negative.rpt]
    list [lindex $known 1] [lindex $known 3] [lindex $negative 0] [lindex $negative 3]
} -result {0.757 0.099 -3.210 -0.045}

test seq_flow-1.4 {a missing report fails} -body {
    seq_flow::corner_slacks [file join $cases seq_slack_absent.rpt]
} -returnCodes error -match glob -result {missing report*}

test seq_flow-1.5 {a garbled slack line fails} -body {
    slacks seq_slack_garbled.rpt
} -returnCodes error -match glob -result {unreadable slack line*}

test seq_flow-1.6 {a section with no timed path fails} -body {
    slacks seq_slack_empty.rpt
} -returnCodes error -match glob -result {no timed path under slow hold*}

test seq_flow-1.7 {a slack whose sign contradicts its state fails} -body {
    slacks seq_slack_sign.rpt
} -returnCodes error -match glob -result {slack 0.757 marked VIOLATED*}

test seq_flow-1.8 {a report without the fast hold section gives no figures} -setup {
    set folder [makeDirectory seq_flow_reports]
    file copy -force [file join $cases seq_slack_no_fast_hold.rpt] [file join $folder 6_corner_slack.rpt]
} -body {
    seq_flow::figures $folder $folder
} -returnCodes error -result {no hold section for corner fast} -cleanup {
    removeDirectory seq_flow_reports
}

test seq_flow-1.9 {a missing flow fails before anything runs} -setup {
    set saved [array get env FLOW_HOME]
    set env(FLOW_HOME) [file join $cases nokit]
} -body {
    seq_flow::run [makeDirectory seq_flow_root]
} -returnCodes error -match glob -result {no OpenROAD flow at*nokit} -cleanup {
    unset env(FLOW_HOME)
    array set env $saved
    removeDirectory seq_flow_root
}

# --------------------------------------------------------------------------
# Route violations
# --------------------------------------------------------------------------

test seq_flow-2.1 {a clean route reads the last count, not the first} -body {
    violations seq_route_clean.txt seq_route_clean.rpt
} -result 0

test seq_flow-2.2 {violations left after routing are counted} -body {
    violations seq_route_dirty.txt seq_route_dirty.rpt
} -result 2

test seq_flow-2.3 {a log and a DRC report that disagree fail} -body {
    violations seq_route_clean.txt seq_route_dirty.rpt
} -returnCodes error -match glob -result {route log counts 0 violations*lists 2}

test seq_flow-2.4 {an unfinished route fails} -body {
    violations seq_route_unfinished.txt seq_route_clean.rpt
} -returnCodes error -match glob -result {detailed routing did not complete*}

test seq_flow-2.5 {a log with no count fails} -body {
    violations seq_route_uncounted.txt seq_route_clean.rpt
} -returnCodes error -match glob -result {no violation count*}

test seq_flow-2.6 {a missing DRC report fails} -body {
    violations seq_route_clean.txt seq_route_absent.rpt
} -returnCodes error -match glob -result {missing report*}

cleanupTests

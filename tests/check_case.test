# ==========================================================================
# check_case.test : tests of the net-name case check
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root scripts check_case.tcl]
set cases   [file join $root tests cases]

# Runs the check as a command; returns {exit_code messages}.
proc run_check {args} {
    set code [catch {exec [info nameofexecutable] $::checker {*}$args 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    return [list $code $message]
}

# ------------------------------------------------------------------------
# Netlists that pass
# ------------------------------------------------------------------------

test check_case-1.1 {clean netlist passes} -body {
    run_check [file join $cases case_clean.spice]
} -result {0 {}}

test check_case-1.2 {continuation lines and parameters are read as one card} -body {
    source $checker
    lindex [check_case::subcircuits [file join $cases case_clean.spice]] 0
} -result {gate 5 {IN OUT en VDD VSS out_n IN VDD VDD out_n IN VSS VSS OUT VSS out_n OUT}}

# ------------------------------------------------------------------------
# Netlists that fail
# ------------------------------------------------------------------------

test check_case-2.1 {ports that differ only in case fail, naming both} -body {
    run_check [file join $cases case_pair.spice]
} -match glob -result {1 {check_case: *case_pair.spice:5: subcircuit top: nets READY and ready differ only in case
check_case: *case_pair.spice:9: subcircuit gate: nets out_n and OUT_N differ only in case}}

test check_case-2.2 {a clean file does not hide a failing one} -body {
    lindex [run_check [file join $cases case_clean.spice] [file join $cases case_pair.spice]] 0
} -result 1

test check_case-2.3 {missing file fails} -body {
    run_check [file join $cases case_clean.spice] [file join $cases no_such_netlist.spice]
} -match glob -result {1 {check_case: no such file:*no_such_netlist.spice}}

test check_case-2.4 {no argument fails} -body {
    run_check
} -match glob -result {1 {check_case: usage:*}}

cleanupTests

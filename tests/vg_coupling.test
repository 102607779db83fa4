# ==========================================================================
# vg_coupling.test : known answers for the vg coupling list
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts vg_coupling.tcl]
set cases  [file join [file dirname [file normalize [info script]]] cases]
source $script

proc row_of {rows net} {
    foreach row $rows {
        if {[lindex $row 0] eq $net} {
            lassign $row name kind c_vgp c_vgn difference
            return [format "%s %.4f %.4f %.4f" $kind $c_vgp $c_vgn $difference]
        }
    }
    return "no row"
}

set known [coupling::read_netlist [file join $cases vg_known.spice]]

# --------------------------------------------------------------------------
# Known answers
# --------------------------------------------------------------------------

test units {values in f and p with exponents convert to farads} -body {
    lmap value {9.77087f 0.15249p 2e-15 1.5pF} {format %.6g [coupling::farads $value]}
} -result {9.77087e-15 1.5249e-13 2e-15 1.5e-12}

test clock-sides {vgp and vgn stay on their own sides, counted once} -body {
    row_of [coupling::rows $known] h1
} -result {clock 1.2000 0.2000 1.0000}

test clock-summed {parallel and continued cards add up} -body {
    row_of [coupling::rows $known] h2
} -result {clock 0.5000 0.5000 0.0000}

test clock-absent {a clock with no coupling reads zero} -body {
    row_of [coupling::rows $known] hrb
} -result {clock 0.0000 0.0000 0.0000}

test gate-nets {only the gates of the HV devices are gate nets, once each} -body {
    dict get $known gates
} -result {g1}

test gate-case {net names match in any case} -body {
    row_of [coupling::rows $known] g1
} -result {gate 0.0000 0.1000 -0.1000}

test plates {Cfb plates are listed} -body {
    row_of [coupling::rows $known] fn
} -result {plate 0.0000 9.0000 -9.0000}

test over-count {clock and gate rows above 0.05 fF are counted, plates not} -body {
    coupling::report [file join $cases vg_known.spice]
} -output {*} -match glob -result 2

# --------------------------------------------------------------------------
# Failures
# --------------------------------------------------------------------------

test missing-file {a missing netlist fails with exit code 1} -body {
    set code [catch {exec [info nameofexecutable] $script [file join $cases vg_absent.spice]} message]
    list $code [lindex $::errorCode 0] [lindex $::errorCode 2]
} -result {1 CHILDSTATUS 1}

test no-vg {a netlist without vgp or vgn fails} -body {
    coupling::rows [coupling::read_netlist [file join $cases vg_no_vg.spice]]
} -returnCodes error -match glob -result {*no capacitance on vgp or vgn*}

test garbled {a value that is no number fails} -body {
    coupling::read_netlist [file join $cases vg_garbled.spice]
} -returnCodes error -match glob -result {*is no number*}

test command-line {the script prints the table and passes on a good netlist} -body {
    exec [info nameofexecutable] $script [file join $cases vg_known.spice]
} -match regexp -result {h1\s+clock\s+1\.2000\s+0\.2000\s+1\.0000}

cleanupTests

# ==========================================================================
# gl2spice.test : tests of the gate-level to SPICE converter
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set converter [file join $root scripts gl2spice.tcl]
set cases     [file join $root tests cases]
set cell_lib  [file join $cases gl2spice_cells.spice]
set scratch   [makeDirectory gl2spice_out]

# Lines of the top subcircuit only, without the kit cells behind it.
proc top_instances {text} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^\.subckt }]
    set last  [lsearch -regexp $lines {^\.ends }]
    return [lrange $lines $first+1 $last-1]
}

# Runs the converter as a command; returns {exit_code output_text_or_message}.
proc run_converter {arguments} {
    set output [file join $::scratch out.spice]
    file delete -force $output
    set code [catch {exec [info nameofexecutable] $::converter {*}$arguments $output 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    if {$code == 0 && [file exists $output]} {
        set handle [open $output r]
        set message [read $handle]
        close $handle
    }
    return [list $code $message]
}

proc read_case {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------

test gl2spice-1.1 {hand-written netlist converts to the known SPICE text} -body {
    lassign [run_converter [list -lib $cell_lib [file join $cases gl2spice_good.v]]] code text
    list $code [expr {$text eq [read_case gl2spice_good.spice]}]
} -result {0 1}

test gl2spice-1.2 {kit cells take the pin order of the PDK subcircuits} -body {
    lassign [run_converter [list [file join $cases gl2spice_kit.v]]] code text
    list $code [top_instances $text]
} -result {0 {{Xu_nand a b vss vss vddl vddl d sky130_fd_sc_hd__nand2_1} {Xu_flop clk d rst_n vss vss vddl vddl q sky130_fd_sc_hd__dfrtp_1}}}

test gl2spice-1.3 {each used kit cell is copied exactly once} -body {
    lassign [run_converter [list [file join $cases gl2spice_kit.v]]] code text
    list $code [regexp -all -inline -line {^\.subckt \S+} $text]
} -result {0 {{.subckt kit} {.subckt sky130_fd_sc_hd__dfrtp_1} {.subckt sky130_fd_sc_hd__nand2_1}}}

# ------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------

test gl2spice-2.1 {missing netlist fails} -body {
    run_converter [list -lib $cell_lib [file join $cases no_such_netlist.v]]
} -match glob -result {1 {gl2spice: no such file:*no_such_netlist.v}}

test gl2spice-2.2 {missing cell library fails} -body {
    run_converter [list -lib [file join $cases no_such_cells.spice] [file join $cases gl2spice_good.v]]
} -match glob -result {1 {gl2spice: no such file:*no_such_cells.spice}}

test gl2spice-2.3 {garbled pin list fails} -body {
    run_converter [list -lib $cell_lib [file join $cases gl2spice_garbled.v]]
} -match glob -result {1 {gl2spice: *expected ',' after pin A}}

test gl2spice-2.4 {unknown cell fails} -body {
    run_converter [list -lib $cell_lib [file join $cases gl2spice_unknown.v]]
} -result {1 {gl2spice: instance u_xor: unknown cell cell_xor3}}

test gl2spice-2.5 {pin that the cell lacks fails} -body {
    run_converter [list -lib $cell_lib [file join $cases gl2spice_badpin.v]]
} -result {1 {gl2spice: instance u_inv: cell_inv has no pin Z}}

test gl2spice-2.6 {constant on a pin fails} -body {
    run_converter [list -lib $cell_lib [file join $cases gl2spice_constant.v]]
} -match glob -result {1 {gl2spice: *constant 1'b1 can't be mapped*}}

test gl2spice-2.7 {assign fails} -body {
    run_converter [list -lib $cell_lib [file join $cases gl2spice_assign.v]]
} -match glob -result {1 {gl2spice: *assign has no SPICE element*}}

test gl2spice-2.8 {no output is left behind after a failure} -body {
    run_converter [list -lib $cell_lib [file join $cases gl2spice_unknown.v]]
    file exists [file join $scratch out.spice]
} -result 0

test gl2spice-2.9 {wrong argument count fails} -body {
    set code [catch {exec [info nameofexecutable] $converter only_one.v 2>@1} message]
    list $code [lindex [split $message \n] 0]
} -match glob -result {1 {gl2spice: usage:*}}

test gl2spice-2.10 {flop with an open reset pin fails} -body {
    run_converter [list [file join $cases gl2spice_open.v]]
} -result {1 {gl2spice: instance u_flop: pin RESET_B of sky130_fd_sc_hd__dfrtp_1 is not connected}}

test gl2spice-2.11 {tie cell with both outputs open fails} -body {
    run_converter [list -lib $cell_lib [file join $cases gl2spice_tie_open.v]]
} -match glob -result {1 {gl2spice: instance u_tie: pin * of cell_tie is not connected}}

removeDirectory gl2spice_out
cleanupTests

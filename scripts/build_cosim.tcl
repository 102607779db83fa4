#!/usr/bin/env tclsh
# ==========================================================================
# build_cosim.tcl : gate netlist compiled for d_cosim in Icarus
# ==========================================================================
#
# usage: tclsh scripts/build_cosim.tcl ?IN.v OUT.vvp?

# The cells get a token delay only. The clock-to-output delay is the
# delay parameter of the d_cosim model, where ngspice can schedule it.
namespace eval build_cosim {
    variable top        sequencer_cosim
    variable enable     awake
    variable reset      rst
    variable unit_delay 0.01
}

proc build_cosim::fail {message} {
    return -code error -errorcode BUILD_COSIM $message
}

# ------------------------------------------------------------------------
# Ports of the gate netlist
# ------------------------------------------------------------------------

# Returns {module inputs outputs}, each port list in header order.
proc build_cosim::read_ports {path} {
    if {![file isfile $path]} { fail "no such file: $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text

    if {![regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;} $text -> module header]} {
        fail "$path: no module header found"
    }
    if {[regexp -all {\mmodule\M} $text] != 1} {
        fail "$path: more than one module, a flat netlist is expected"
    }
    set direction [dict create]
    foreach {- kind body} [regexp -all -inline {\m(input|output|inout)\M([^;]*);} $text] {
        if {[string first \[ $body] >= 0} { fail "$path: bus port in '$kind$body', split the nets first" }
        foreach name [split $body ,] {
            dict set direction [string trim $name] $kind
        }
    }

    set inputs {}
    set outputs {}
    foreach name [split $header ,] {
        set name [string trim $name]
        if {![dict exists $direction $name]} { fail "$path: port $name has no direction" }
        switch -- [dict get $direction $name] {
            input  { lappend inputs $name }
            output { lappend outputs $name }
            default { fail "$path: inout port $name has no d_cosim bridge here" }
        }
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} { fail "$path: module $module has no inputs or no outputs" }
    return [list $module $inputs $outputs]
}

# ------------------------------------------------------------------------
# Wrapper
# ------------------------------------------------------------------------

# Every output is ANDed with the enable input, so that the model drives
# nothing while the cells it stands for would be unpowered. The reset is
# held as well, because unpowered cells lose their state while Icarus
# would keep it and show it for a moment at the next wake.
proc build_cosim::wrapper {module inputs outputs} {
    variable top
    variable enable
    variable reset

    if {$enable in [concat $inputs $outputs]} { fail "$module already has a port named $enable" }
    if {$reset ni $inputs} { fail "$module has no input named $reset" }
    set ports [concat $inputs [list $enable] $outputs]
    set lines [list "`timescale 1ns / 1ps" "" "module $top ([join $ports {, }]);"]
    foreach name [concat $inputs [list $enable]] { lappend lines "    input  $name;" }
    foreach name $outputs { lappend lines "    output $name;" }
    lappend lines ""
    foreach name $outputs { lappend lines "    wire   core_$name;" }
    lappend lines ""

    set pins {}
    foreach name $inputs {
        if {$name eq $reset} {
            lappend pins ".$name\($name | ~$enable\)"
        } else {
            lappend pins ".$name\($name\)"
        }
    }
    foreach name $outputs { lappend pins ".$name\(core_$name\)" }
    lappend lines "    $module core ([join $pins {, }]);" ""
    foreach name $outputs { lappend lines "    assign $name = core_$name & $enable;" }
    lappend lines "" "endmodule"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------

proc build_cosim::compile {netlist output} {
    variable top
    variable unit_delay

    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set cell_dir $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    foreach file {primitives.v sky130_fd_sc_hd.v} {
        if {![file isfile $cell_dir/$file]} { fail "no cell model $cell_dir/$file" }
    }

    lassign [read_ports $netlist] module inputs outputs
    set wrapper [file rootname $output]_top.v
    file mkdir [file dirname $output]
    set handle [open $wrapper w]
    puts -nonewline $handle [wrapper $module $inputs $outputs]
    close $handle

    # The wrapper comes first so that the gate netlist, which has no
    # timescale of its own, takes the wrapper's.
    file delete -force $output
    set command [list iverilog -g2005 -DFUNCTIONAL -DUNIT_DELAY=#$unit_delay -s $top -o $output \
        $wrapper $netlist $cell_dir/primitives.v $cell_dir/sky130_fd_sc_hd.v]
    if {[catch {exec {*}$command 2>@1} message] || [string match -nocase *warning* $message]} {
        file delete -force $output
        fail "iverilog: $message"
    }
    if {![file isfile $output]} { fail "iverilog wrote no $output" }
}

proc build_cosim::main {arguments} {
    switch -- [llength $arguments] {
        0 { set arguments {build/seq/seq_gl.v build/seq/seq_cosim.vvp} }
        2 {}
        default { fail "usage: build_cosim.tcl ?IN.v OUT.vvp?" }
    }
    compile {*}$arguments
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {build_cosim::main $::argv} message]} {
        puts stderr "build_cosim: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# ==========================================================================
# gl2spice.tcl : gate-level Verilog to a self-contained SPICE subcircuit
# ==========================================================================

# usage: tclsh scripts/gl2spice.tcl ?-lib CELLS.spice? IN.v OUT.spice

namespace eval gl2spice {
    variable power_map {VPWR vddl VPB vddl VGND vss VNB vss}
    variable supply_ports {vddl vss}
}

proc gl2spice::fail {message} {
    return -code error -errorcode GL2SPICE $message
}

proc gl2spice::read_text {path} {
    if {![file isfile $path]} { fail "no such file: $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------
# Cell library
# ------------------------------------------------------------------------

# Returns a dict: cell -> {ports LIST text TEXT}.
proc gl2spice::read_library {path} {
    set lines [split [read_text $path] \n]
    set cells [dict create]
    set count [llength $lines]

    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {![regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest]} { continue }

        # Header with continuation lines
        set header $rest
        set block [list $line]
        while {$i + 1 < $count && [regexp {^\s*\+(.*)$} [lindex $lines $i+1] -> more]} {
            incr i
            append header " $more"
            lappend block [lindex $lines $i]
        }
        set ports {}
        foreach word $header {
            if {[string first = $word] >= 0} { break }
            lappend ports $word
        }

        # Body up to .ends
        set closed 0
        while {[incr i] < $count} {
            set body [lindex $lines $i]
            lappend block $body
            if {[regexp -nocase {^\s*\.ends\M} $body]} { set closed 1; break }
        }
        if {!$closed} { fail "$path: subcircuit $name has no .ends" }
        dict set cells $name [dict create ports $ports text [join $block \n]]
    }
    if {[dict size $cells] == 0} { fail "$path: no subcircuit found" }
    return $cells
}

# ------------------------------------------------------------------------
# Verilog netlist
# ------------------------------------------------------------------------

proc gl2spice::tokenize {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|[().,;:\[\]]|\S}
    return [regexp -all -inline -- $pattern $text]
}

# Splits the token list into statements ending in ";" (endmodule has none).
proc gl2spice::statements {tokens} {
    set result {}
    set current {}
    foreach token $tokens {
        if {$token eq "endmodule" && [llength $current] == 0} {
            lappend result [list endmodule]
            continue
        }
        if {$token eq ";"} {
            lappend result $current
            set current {}
        } else {
            lappend current $token
        }
    }
    if {[llength $current] > 0} { fail "unterminated statement: [join $current { }]" }
    return $result
}

proc gl2spice::is_identifier {token} {
    return [regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $token]
}

# Net expression at position index: identifier or identifier[bit].
# Returns {name next_index}.
proc gl2spice::net_at {statement index context} {
    set token [lindex $statement $index]
    if {[regexp {^[0-9]+'} $token]} {
        fail "$context: constant $token can't be mapped, use a tie cell"
    }
    if {![is_identifier $token]} { fail "$context: expected a net, found '$token'" }
    set name [string trimleft $token \\]
    if {[lindex $statement $index+1] eq "\["} {
        set bit [lindex $statement $index+2]
        if {![string is digit -strict $bit] || [lindex $statement $index+3] ne "\]"} {
            fail "$context: can't parse the bit select of $name"
        }
        append name "\[$bit\]"
        incr index 3
    }
    return [list $name [expr {$index + 1}]]
}

# Returns a dict: name, ports, wires, instances {inst cell pins{pin net}}.
proc gl2spice::read_netlist {path} {
    set modules 0
    set module [dict create name "" ports {} wires {} instances {}]
    set inside 0

    foreach statement [statements [tokenize [read_text $path]]] {
        set head [lindex $statement 0]
        set context "$path: '[join [lrange $statement 0 5] { }]'"
        switch -- $head {
            module {
                if {$inside} { fail "$context: nested module" }
                incr modules
                if {$modules > 1} { fail "$path: more than one module, a flat netlist is expected" }
                set inside 1
                dict set module name [string trimleft [lindex $statement 1] \\]
                if {[lindex $statement 2] ne "(" || [lindex $statement end] ne ")"} {
                    fail "$context: can't parse the module header"
                }
                set ports {}
                foreach token [lrange $statement 3 end-1] {
                    if {$token eq ","} { continue }
                    if {![is_identifier $token]} { fail "$context: bad port '$token'" }
                    lappend ports [string trimleft $token \\]
                }
                dict set module ports $ports
            }
            endmodule {
                if {!$inside} { fail "$path: endmodule without module" }
                set inside 0
            }
            input - output - inout - wire {
                if {!$inside} { fail "$context: declaration outside a module" }
                if {[lsearch -exact $statement "\["] >= 0} {
                    fail "$context: bus declarations are not supported, split the nets first"
                }
                foreach token [lrange $statement 1 end] {
                    if {$token eq ","} { continue }
                    if {![is_identifier $token]} { fail "$context: bad name '$token'" }
                    dict lappend module wires [string trimleft $token \\]
                }
            }
            assign {
                fail "$context: assign has no SPICE element, buffer the net in synthesis"
            }
            default {
                if {!$inside} { fail "$context: statement outside a module" }
                dict lappend module instances [parse_instance $statement $context]
            }
        }
    }
    if {$modules == 0} { fail "$path: no module found" }
    if {$inside} { fail "$path: missing endmodule" }
    return $module
}

# CELL INST ( .PIN(NET), ... )
proc gl2spice::parse_instance {statement context} {
    lassign $statement cell instance open
    if {![is_identifier $cell] || ![is_identifier $instance] || $open ne "("
            || [lindex $statement end] ne ")"} {
        fail "$context: can't parse the statement"
    }
    set pins [dict create]
    set index 3
    set last [expr {[llength $statement] - 1}]
    while {$index < $last} {
        if {[lindex $statement $index] ne "."} {
            fail "$context: only named pin connections are supported"
        }
        set pin [lindex $statement $index+1]
        if {![is_identifier $pin] || [lindex $statement $index+2] ne "("} {
            fail "$context: can't parse pin '$pin'"
        }
        if {[lindex $statement $index+3] eq ")"} {
            fail "$context: pin $pin has an empty connection, leave it out instead"
        }
        lassign [net_at $statement [expr {$index + 3}] "$context pin $pin"] net index
        if {[lindex $statement $index] ne ")"} { fail "$context: can't parse pin $pin" }
        if {[dict exists $pins $pin]} { fail "$context: pin $pin connected twice" }
        dict set pins $pin $net
        incr index
        if {$index < $last} {
            if {[lindex $statement $index] ne ","} { fail "$context: expected ',' after pin $pin" }
            incr index
        }
    }
    return [list [string trimleft $instance \\] [string trimleft $cell \\] $pins]
}

# ------------------------------------------------------------------------
# SPICE output
# ------------------------------------------------------------------------

# Verilog names become SPICE-safe names, and two names may not collide.
proc gl2spice::spice_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ safe
    return $safe
}

# A tie cell (HI and LO) may leave one of its two outputs open, and the
# open one gets a node of its own. Any other open pin would float in SPICE.
proc gl2spice::is_spare_tie_output {cell_ports pins port} {
    if {"HI" ni $cell_ports || "LO" ni $cell_ports || $port ni {HI LO}} { return 0 }
    set other [expr {$port eq "HI" ? "LO" : "HI"}]
    return [dict exists $pins $other]
}

proc gl2spice::convert {netlist_path library_path output_path} {
    variable power_map
    variable supply_ports

    file delete -force $output_path
    set library [read_library $library_path]
    set module [read_netlist $netlist_path]
    set module_name [dict get $module name]

    # Net names
    set names [dict create]
    set used [dict create]
    foreach port $supply_ports { dict set used $port "supply port $port" }
    foreach net [concat [dict get $module ports] [dict get $module wires]] {
        if {[dict exists $names $net]} { continue }
        set safe [spice_name $net]
        if {[dict exists $used [string tolower $safe]]} {
            fail "net $net collides with [dict get $used [string tolower $safe]] as $safe"
        }
        dict set used [string tolower $safe] "net $net"
        dict set names $net $safe
    }

    # Instances
    set lines {}
    set cells_used {}
    set instance_names [dict create]
    foreach instance [dict get $module instances] {
        lassign $instance name cell pins
        if {![dict exists $library $cell]} { fail "instance $name: unknown cell $cell" }
        set safe "X[spice_name $name]"
        if {[dict exists $instance_names [string tolower $safe]]} {
            fail "instance $name collides with another instance as $safe"
        }
        dict set instance_names [string tolower $safe] 1

        set cell_ports [dict get $library $cell ports]
        dict for {pin net} $pins {
            if {$pin ni $cell_ports} { fail "instance $name: $cell has no pin $pin" }
            if {[dict exists $power_map $pin]} { fail "instance $name: power pin $pin is connected in the netlist" }
        }
        set nodes {}
        foreach port $cell_ports {
            if {[dict exists $pins $port]} {
                set net [dict get $pins $port]
                if {![dict exists $names $net]} { fail "instance $name pin $port: undeclared net $net" }
                lappend nodes [dict get $names $net]
            } elseif {[dict exists $power_map $port]} {
                lappend nodes [dict get $power_map $port]
            } elseif {[is_spare_tie_output $cell_ports $pins $port]} {
                lappend nodes "nc_[spice_name $name]_$port"
            } else {
                fail "instance $name: pin $port of $cell is not connected"
            }
        }
        lappend lines "$safe [join $nodes { }] $cell"
        if {$cell ni $cells_used} { lappend cells_used $cell }
    }
    if {[llength $lines] == 0} { fail "$netlist_path: module $module_name has no cell instance" }

    # Subcircuit, then the cells it uses
    set port_nodes {}
    foreach port [dict get $module ports] { lappend port_nodes [dict get $names $port] }
    set text "* $module_name, converted from [file tail $netlist_path] by gl2spice.tcl\n\n"
    append text ".subckt $module_name [join [concat $port_nodes $supply_ports] { }]\n"
    append text [join $lines \n] \n
    append text ".ends $module_name\n"
    foreach cell [lsort $cells_used] {
        append text "\n" [dict get $library $cell text] \n
    }

    set handle [open $output_path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc gl2spice::main {arguments} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set library $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    if {[lindex $arguments 0] eq "-lib"} {
        set library [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 2} {
        fail "usage: gl2spice.tcl ?-lib CELLS.spice? IN.v OUT.spice"
    }
    lassign $arguments netlist output
    convert $netlist $library $output
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {gl2spice::main $::argv} message]} {
        puts stderr "gl2spice: $message"
        exit 1
    }
}

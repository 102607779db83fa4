# ==========================================================================
# vg_coupling.tcl : clock and plate coupling into vgp and vgn
# ==========================================================================

namespace eval coupling {
    variable clocks {h1 h2 hr hrb}
    variable plates {fp fn}
    variable limit_ff 0.05
}

# --------------------------------------------------------------------------
# Netlist reading
# --------------------------------------------------------------------------

proc coupling::farads {value} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpfa])?f?$} $value -> number suffix]} {
        error "coupling: capacitance is no number: $value"
    }
    if {![string is double -strict $number]} {
        error "coupling: capacitance is no number: $value"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# Joins continuation lines and drops comments; returns the card list.
proc coupling::cards {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "coupling: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] == 0} {
                error "coupling: $path begins with a continuation line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Returns a dict with the summed capacitance (F) of every net pair, keyed by
# the two lower-case names in order, and the gates of the HV devices.
proc coupling::read_netlist {path} {
    set pairs {}
    set gates {}
    foreach card [cards $path] {
        set fields [regexp -all -inline {\S+} $card]
        switch -glob -- [string tolower [lindex $fields 0]] {
            c* {
                if {[llength $fields] < 4} {
                    error "coupling: short capacitor card: $card"
                }
                set key [lsort [string tolower [lrange $fields 1 2]]]
                if {![dict exists $pairs $key]} {
                    dict set pairs $key 0.0
                }
                dict set pairs $key [expr {[dict get $pairs $key] + [farads [lindex $fields 3]]}]
            }
            x* {
                set nodes {}
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} {
                        break
                    }
                    lappend nodes $field
                }
                set model [string tolower [lindex $nodes end]]
                if {[string match *fet_g5v0d10v5 $model] && [llength $nodes] == 5} {
                    set gate [string tolower [lindex $nodes 1]]
                    if {$gate ni $gates} {
                        lappend gates $gate
                    }
                }
            }
        }
    }
    return [dict create pairs $pairs gates [lsort $gates]]
}

proc coupling::between {netlist a b} {
    set key [lsort [list [string tolower $a] [string tolower $b]]]
    if {![dict exists $netlist pairs $key]} {
        return 0.0
    }
    return [dict get $netlist pairs $key]
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

# Returns rows {net kind c_vgp c_vgn difference} in fF.
proc coupling::rows {netlist} {
    variable clocks
    variable plates
    set nets {}
    foreach pair [dict keys [dict get $netlist pairs]] {
        lappend nets {*}$pair
    }
    if {"vgp" ni $nets || "vgn" ni $nets} {
        error "coupling: the netlist holds no capacitance on vgp or vgn"
    }
    set rows {}
    foreach kind {clock gate plate} list [list $clocks [dict get $netlist gates] $plates] {
        foreach net $list {
            set c_vgp [expr {1e15 * [between $netlist $net vgp]}]
            set c_vgn [expr {1e15 * [between $netlist $net vgn]}]
            lappend rows [list $net $kind $c_vgp $c_vgn [expr {$c_vgp - $c_vgn}]]
        }
    }
    return $rows
}

proc coupling::report {path} {
    variable limit_ff
    set rows [rows [read_netlist $path]]
    set width 8
    foreach row $rows {
        set width [expr {max($width, [string length [lindex $row 0]])}]
    }
    puts [format "%-${width}s  %-5s  %10s  %10s  %10s" net kind vgp/fF vgn/fF diff/fF]
    set over 0
    foreach row $rows {
        lassign $row net kind c_vgp c_vgn difference
        set flag ""
        if {$kind ne "plate" && abs($difference) > $limit_ff} {
            set flag "  over $limit_ff fF"
            incr over
        }
        puts [format "%-${width}s  %-5s  %10.4f  %10.4f  %10.4f%s" $net $kind $c_vgp $c_vgn $difference $flag]
    }
    return $over
}

# --------------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh vg_coupling.tcl NETLIST"
        exit 1
    }
    if {[catch {coupling::report [lindex $argv 0]} over]} {
        puts stderr $over
        exit 1
    }
    puts "$over clock or gate nets above $coupling::limit_ff fF of imbalance"
}

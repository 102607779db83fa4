#!/usr/bin/env tclsh
# ==========================================================================
# check_case.tcl : reject subcircuit nets that differ only in case
# ==========================================================================

# usage: tclsh scripts/check_case.tcl NETLIST.spice ...

namespace eval check_case {}

proc check_case::fail {message} {
    return -code error -errorcode CHECK_CASE $message
}

# ------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------

# Joins continuation lines and drops comments. Returns {line_number text}
# pairs, numbered by the first physical line of each card.
proc check_case::cards {path} {
    if {![file isfile $path]} { fail "no such file: $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set cards {}
    set number 0
    foreach line $lines {
        incr number
        regsub {\s[;$].*$} $line "" line
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} { continue }
        if {[regexp {^\s*\+(.*)$} $line -> more]} {
            if {[llength $cards] == 0} { fail "$path:$number: continuation with no card before it" }
            lset cards end 1 "[lindex $cards end 1] $more"
        } else {
            lappend cards [list $number [string trim $line]]
        }
    }
    return $cards
}

# Words up to the first parameter, with quoted or braced parameter values
# left out.
proc check_case::words {text} {
    set result {}
    foreach word [regexp -all -inline {\S+} $text] {
        if {[string first = $word] >= 0 || [string index $word 0] in {\{ ' \"}} { break }
        lappend result $word
    }
    return $result
}

# Nodes of one element card, from its kind (first letter).
proc check_case::nodes {text} {
    set words [words $text]
    set kind [string tolower [string index [lindex $words 0] 0]]
    switch -- $kind {
        x { return [lrange $words 1 end-1] }
        m { return [lrange $words 1 4] }
        q { return [lrange $words 1 3] }
        j - z { return [lrange $words 1 3] }
        e - g { return [lrange $words 1 4] }
        r - c - l - v - i - d - b - f - h - s - w - t {
            return [lrange $words 1 2]
        }
        a {
            set result {}
            foreach word [lrange $words 1 end-1] {
                if {[string index $word 0] eq "%"} { continue }
                set word [string trim $word {[]~}]
                if {$word ne ""} { lappend result $word }
            }
            return $result
        }
        default { return {} }
    }
}

# Returns a list of {name first_line nets}, nets in order of appearance.
proc check_case::subcircuits {path} {
    set result {}
    set name ""
    foreach card [cards $path] {
        lassign $card number text
        set words [words $text]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} { fail "$path:$number: .subckt inside subcircuit $name" }
            set name [lindex $words 1]
            set first $number
            set nets [lrange $words 2 end]
        } elseif {$head eq ".ends"} {
            if {$name eq ""} { fail "$path:$number: .ends with no .subckt" }
            lappend result [list $name $first $nets]
            set name ""
        } elseif {$name ne "" && [string index $head 0] ne "."} {
            lappend nets {*}[nodes $text]
        }
    }
    if {$name ne ""} { fail "$path: subcircuit $name has no .ends" }
    return $result
}

# ------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------

# Returns one message per pair of names that differ only in case.
proc check_case::pairs {path} {
    set messages {}
    foreach subcircuit [subcircuits $path] {
        lassign $subcircuit name first nets
        set seen [dict create]
        set reported [dict create]
        foreach net $nets {
            set key [string tolower $net]
            if {![dict exists $seen $key]} {
                dict set seen $key $net
                continue
            }
            set other [dict get $seen $key]
            if {$other ne $net && ![dict exists $reported "$other $net"]} {
                dict set reported "$other $net" 1
                lappend messages "$path:$first: subcircuit $name: nets $other and $net differ only in case"
            }
        }
    }
    return $messages
}

proc check_case::main {paths} {
    if {[llength $paths] == 0} { fail "usage: check_case.tcl NETLIST.spice ..." }
    set messages {}
    foreach path $paths {
        lappend messages {*}[pairs $path]
    }
    if {[llength $messages] > 0} { fail [join $messages \n] }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {check_case::main $::argv} message]} {
        foreach line [split $message \n] { puts stderr "check_case: $line" }
        exit 1
    }
}

# ==========================================================================
# datasheet_table.tcl : datasheet row table from a sign-off run
# ==========================================================================
#
# tclsh scripts/datasheet_table.tcl RUN OUT.rst VALUES.csv CONFIG.toml...
#   RUN names the run in the table's caption (a commit, for example).

namespace eval sheet {}

# Source of each bench's figures in the whole-amplifier configuration.
set sheet::sources {
    typ      "extracted core"
    dc       "extracted core"
    cmrr     "extracted core"
    wake     "extracted core"
    cm_step  "extracted core"
    front    "extracted core"
    loop     "schematic"
    noise    "schematic"
    gm1      "schematic"
    rrl      "schematic"
    model    "model"
    seq_tb   "RTL in Icarus"
    seq_flow "OpenROAD flow"
}

set sheet::corners {tt ss_cold ff_hot}

# --------------------------------------------------------------------------
# Rows of a configuration ([[spec]] blocks, one key a line)
# --------------------------------------------------------------------------

proc sheet::read_rows {path} {
    if {![file readable $path]} {
        error "datasheet_table: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set rows {}
    set row {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict size $row] > 0} {
                lappend rows $row
            }
            set row [expr {$line eq {[[spec]]} ? [dict create line $number] : {}}]
            continue
        }
        if {$row eq "" || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        } elseif {$key in {min max} && ![string is double -strict $value]} {
            error "datasheet_table: $path line $number: $key is not a number: $value"
        }
        dict set row $key $value
    }
    if {[dict size $row] > 0} {
        lappend rows $row
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "datasheet_table: $path line [dict get $row line]: a row without $key"
            }
        }
    }
    return $rows
}

# --------------------------------------------------------------------------
# Figures of a run (row,where,value,unit,netlist)
# --------------------------------------------------------------------------

proc sheet::read_values {path} {
    if {![file readable $path]} {
        error "datasheet_table: cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet_table: $path has no header line"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "datasheet_table: $path: unparsed line: $line"
        }
        lassign $fields name where value
        if {$value eq ""} {
            continue
        }
        if {![string is double -strict $value]} {
            error "datasheet_table: $path: not a number: $line"
        }
        dict lappend values $name [list [lindex [split $where] 0] $value]
    }
    return $values
}

# Worst of a list of values against a row's limits: the largest for a max,
# the smallest for a min, the one nearest a limit for a two-sided row.
proc sheet::worst {row values} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {!$has_min && !$has_max} {
        error "datasheet_table: row [dict get $row name] has no limit"
    }
    set best {}
    set best_margin {}
    foreach value $values {
        set margins {}
        if {$has_min} {
            lappend margins [expr {$value - [dict get $row min]}]
        }
        if {$has_max} {
            lappend margins [expr {[dict get $row max] - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best_margin eq "" || $margin < $best_margin} {
            set best $value
            set best_margin $margin
        }
    }
    return $best
}

proc sheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "min [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "max [dict get $row max]"
    }
    return [join $parts ", "]
}

proc sheet::source {row} {
    variable sources
    set bench [lindex [split [dict get $row figure] .] 0]
    if {![dict exists $sources $bench]} {
        error "datasheet_table: no source known for bench $bench"
    }
    return [dict get $sources $bench]
}

# --------------------------------------------------------------------------
# Table
# --------------------------------------------------------------------------

proc sheet::table {run rows values} {
    variable corners
    set lines {}
    lappend lines ".. Generated by scripts/datasheet_table.tcl from the sign-off run $run; do not edit."
    lappend lines ""
    lappend lines ".. list-table::"
    lappend lines "   :header-rows: 1"
    lappend lines ""
    lappend lines "   * - Row"
    lappend lines "     - Limit"
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    lappend lines "     - Unit"
    lappend lines "     - Source"
    foreach row $rows {
        set name [dict get $row name]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        lappend lines "   * - ``$name``[expr {$stretch ? { (stretch)} : {}}]"
        lappend lines "     - [limit_text $row]"
        set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        foreach corner $corners {
            set at {}
            foreach pair $found {
                if {[lindex $pair 0] eq $corner} {
                    lappend at [lindex $pair 1]
                }
            }
            if {[llength $at] == 0} {
                lappend lines "     - not judged"
            } else {
                lappend lines "     - [format %.4g [worst $row $at]]"
            }
        }
        lappend lines "     - [expr {[dict exists $row unit] ? [dict get $row unit] : {}}]"
        lappend lines "     - [source $row]"
    }
    return [join $lines \n]\n
}

proc sheet::main {arguments} {
    if {[llength $arguments] < 4} {
        error "usage: datasheet_table.tcl RUN OUT.rst VALUES.csv CONFIG.toml..."
    }
    lassign $arguments run out values_path
    set rows {}
    foreach config [lrange $arguments 3 end] {
        lappend rows {*}[read_rows $config]
    }
    set text [table $run $rows [read_values $values_path]]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {sheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}

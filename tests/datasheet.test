# ==========================================================================
# datasheet.test : the datasheet's row table
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts datasheet_table.tcl]

proc lines {text} {
    set result {}
    foreach line [split [string trim $text] \n] {
        lappend result [string trim $line]
    }
    return [join $result \n]
}

set rows_file [makeFile [lines {
    kind = "models"
    [[corner]]
    name = "tt"
    [[spec]]
    name = "offset"
    figure = "dc.offset_uv"
    unit = "uV"
    max = 50
    [[spec]]
    name = "cmrr"
    figure = "cmrr.cmrr_db"
    min = 100
    [[spec]]
    name = "function"
    figure = "typ.step_gain"
    min = 19.9
    max = 20.1
    [[bench]]
    name = "dc"
}] rows.toml]

set rows [sheet::read_rows $rows_file]

test sheet-rows {only [[spec]] blocks become rows} -body {
    lmap row $rows {dict get $row name}
} -result {offset cmrr function}

test sheet-worst-max {the largest value of a max row, in both orders} -body {
    set row [lindex $rows 0]
    list [sheet::worst $row {3.1 12.0 7.5}] [sheet::worst $row {12.0 3.1 7.5}]
} -result {12.0 12.0}

test sheet-worst-min {the smallest value of a min row, in both orders} -body {
    set row [lindex $rows 1]
    list [sheet::worst $row {175.4 120.0 185.5}] [sheet::worst $row {120.0 185.5 175.4}]
} -result {120.0 120.0}

test sheet-worst-two-sided {a two-sided row picks the value nearest a limit, in both orders} -body {
    set row [lindex $rows 2]
    list [sheet::worst $row {19.99 20.08}] [sheet::worst $row {20.08 19.99}] [sheet::worst $row {19.95 20.02}]
} -result {20.08 20.08 19.95}

test sheet-table {worst per corner, and a corner without figures} -body {
    set values [makeFile [lines {
        row,where,value,unit,netlist
        offset,tt vcm=0 sample 1,3.5,uV,schematic
        offset,ss_cold vcm=5 sample 2,-4.0,uV,schematic
        offset,ss_cold vcm=0 sample 1,9.25,uV,schematic
        offset,tt vcm=5 sample 3,1.0,uV,schematic
    }] values.csv]
    set text [sheet::table r1 [lrange $rows 0 0] [sheet::read_values $values]]
    regexp {``offset``\n     - max 50\n     - 3.5\n     - 9.25\n     - not judged\n     - uV\n     - extracted core} $text
} -result 1

test sheet-missing {a missing values file fails} -body {
    sheet::read_values [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {*cannot read*}

test sheet-garbled {a garbled value fails} -body {
    set values [makeFile [lines {
        row,where,value,unit,netlist
        offset,tt,3.5uV,uV,schematic
    }] garbled.csv]
    sheet::read_values $values
} -returnCodes error -match glob -result {*not a number*}

test sheet-no-header {a file without its header fails} -body {
    set values [makeFile "offset,tt,3.5,uV,schematic\n" headless.csv]
    sheet::read_values $values
} -returnCodes error -match glob -result {*no header*}

test sheet-bad-limit {a limit that is not a number fails} -body {
    set bad [makeFile "\[\[spec\]\]\nname = \"x\"\nfigure = \"dc.x\"\nmax = fifty\n" bad.toml]
    sheet::read_rows $bad
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

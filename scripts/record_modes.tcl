# ==========================================================================
# record_modes.tcl : judges the mode-change runs into doc/modes.rst
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval modes {
    variable period     10e-6
    variable full_scale 0.6
    variable tolerance  0.6e-3
    variable settle     100e-6
    variable ready_hold 90e-6
    variable reset_hold 20e-6
}

# --------------------------------------------------------------------------
# Expectations
# --------------------------------------------------------------------------

set expectations {
    pd_short    {PD high for 1 us, 108 us after the release}
                {READY falls, rst_bias is held for at least 20 us and READY stays low for at least 90 us after the pulse, then the output returns within 0.1 % of full scale}
    pd_long     {PD high for 50 us, 108 us after the release}
                {as for the 1 us pulse}
    supply_ramp {VDD from 0 to 1.8 V in 20 us with PD low}
                {the power-on reset holds the sequencer, rst_bias is held for at least 20 us after the ramp, READY rises once and the output is within 0.1 % of full scale of its settled value when it does}
    cm_small    {both inputs 0.1 V up in 100 ns while awake}
                {no restart, READY stays high and the output returns within 0.1 % of full scale}
    cm_ramp     {both inputs from 0 to 5 V in 10 us while awake}
                {the range detector drops READY, the wake-up repeats and the output returns within 0.1 % of full scale once READY is high again}
    overload    {300 mV differential for 100 us while awake}
                {the output-range check drops READY during the overload and holds it low to its end, then READY rises once with the output within 0.1 % of full scale}
    overload_transistor {as overload, with the transistor sequencer}
                {as for overload}
    clock_stop  {CLK held low for 20 us, 20 us after READY}
                {the missing-clock detector drops READY while the output is still within 0.1 % of full scale, and READY rises once with a settled output after CLK returns}
}

# --------------------------------------------------------------------------
# One run
# --------------------------------------------------------------------------

proc modes::load {folder} {
    set deck [file join $folder run.sp]
    set table [measure::read_table [file join $folder modes.dat]]
    set run [dict create]
    foreach name {time vout v(ready) rst_bias vg_cm} {
        dict set run $name [measure::column $table $name]
    }
    foreach name {vdd t_release t_event t_end t_stop} {
        dict set run $name [measure::deck_param $deck $name]
    }
    return $run
}

proc modes::us {seconds} {
    format %.1f [expr {1e6 * $seconds}]
}

proc modes::falls {number} {
    switch $number {
        0 {return "READY never fell"}
        1 {return "READY fell once"}
        default {return "READY fell $number times"}
    }
}

proc modes::pct {value} {
    format %.3f $value
}

# Output in the first chopping period from `from`, against `reference`.
proc modes::error_pct {run from reference} {
    variable period
    variable full_scale
    set mean [measure::mean [dict get $run time] [dict get $run vout] $from [expr {$from + $period}]]
    return [measure::scale_error_pct $mean $reference $full_scale]
}

# Settled output over the two periods before `end`.
proc modes::before {run end} {
    variable period
    variable settle
    return [measure::plateau [dict get $run time] [dict get $run vout] $end $period $settle]
}

# Returns {verdict seen}.
proc modes::judge {mode run} {
    variable period
    variable tolerance
    variable ready_hold
    variable reset_hold
    set t     [dict get $run time]
    set ready [dict get $run v(ready)]
    set reset [dict get $run rst_bias]
    set half  [expr {[dict get $run vdd] / 2}]
    dict with run {}

    switch $mode {
        pd_short - pd_long {
            set reference [before $run $t_event]
            set falls [measure::crossings $t $ready $half fall $t_release $t_end]
            if {[llength $falls] != 1} {
                return [list fail "[falls [llength $falls]] up to the end of the pulse"]
            }
            set again [measure::rises_once $t $ready $half $t_end]
            set held [expr {[measure::crossing $t $reset $half fall $t_end] - $t_end}]
            set error [error_pct $run $again $reference]
            set pass [expr {$again - $t_end >= $ready_hold && $held >= $reset_hold && $error <= 0.1}]
            set seen "READY fell at [us $falls] us and rose again [us [expr {$again - $t_end}]] us after the pulse, rst_bias held [us $held] us after it, output error [pct $error] % in the first period"
        }
        supply_ramp {
            set early [measure::crossings $t $ready $half rise 0 $t_end]
            set first [measure::rises_once $t $ready $half $t_end]
            set release [measure::single_release $t $reset $half $t_end]
            set final [before $run [expr {$first + 3.0 * $period}]]
            set error [error_pct $run $first $final]
            set pass [expr {[llength $early] == 0 && $release - $t_end >= $reset_hold && $error <= 0.1}]
            set seen "READY rose once, [us $first] us after the start of the ramp, rst_bias fell [us [expr {$release - $t_end}]] us after its end, output error [pct $error] % in the first period against the settled [format %.4f $final] V"
        }
        cm_small {
            set reference [before $run $t_event]
            set falls [measure::crossings $t $ready $half fall $t_event $t_stop]
            set recovery [measure::settling $t [dict get $run vout] $t_end $t_stop $period $reference $tolerance]
            set peak [measure::peak_magnitude $t [dict get $run vg_cm] $t_event $t_stop]
            set pass [expr {[llength $falls] == 0}]
            set seen "[falls [llength $falls]], output back within 0.1 % of full scale [us $recovery] us after the step, vgp and vgn moved by [format %.0f [expr {1e3 * $peak}]] mV"
        }
        cm_ramp {
            set reference [before $run $t_event]
            set falls [measure::crossings $t $ready $half fall $t_event $t_stop]
            if {[llength $falls] == 0} {
                return [list fail "READY never fell"]
            }
            set again [measure::rises_once $t $ready $half [lindex $falls end]]
            set error [error_pct $run $again $reference]
            set pass [expr {$error <= 0.1}]
            set seen "[falls [llength $falls]], first [us [expr {[lindex $falls 0] - $t_event}]] us into the ramp, rose again [us [expr {$again - $t_end}]] us after it, output error [pct $error] % in the first period"
        }
        overload - overload_transistor {
            set reference [before $run $t_event]
            set falls [measure::crossings $t $ready $half fall $t_event $t_end]
            if {[llength $falls] == 0} {
                return [list fail "READY never fell during the overload"]
            }
            set low_at_end [expr {[measure::value_at $t $ready $t_end] < $half}]
            set again [measure::rises_once $t $ready $half $t_end]
            set error [error_pct $run $again $reference]
            set pass [expr {$low_at_end && $error <= 0.1}]
            set seen "[falls [llength $falls]], first [us [expr {[lindex $falls 0] - $t_event}]] us into the overload, [expr {$low_at_end ? {low} : {high}}] at its end, rose again [us [expr {$again - $t_end}]] us after it, output error [pct $error] % in the first period"
        }
        clock_stop {
            set reference [before $run $t_event]
            set falls [measure::crossings $t $ready $half fall $t_event $t_end]
            if {[llength $falls] != 1} {
                return [list fail "[falls [llength $falls]] while CLK was stopped"]
            }
            set fall [lindex $falls 0]
            set before_fall [error_pct $run [expr {$fall - $period}] $reference]
            set again [measure::rises_once $t $ready $half $t_end]
            set error [error_pct $run $again $reference]
            set pass [expr {$before_fall <= 0.1 && $error <= 0.1}]
            set seen "READY fell [us [expr {$fall - $t_event}]] us after CLK stopped, output error [pct $before_fall] % in the period before, rose again [us [expr {$again - $t_end}]] us after CLK returned, output error [pct $error] % in the first period"
        }
        default {
            error "record_modes: no rule for mode $mode"
        }
    }
    return [list [expr {$pass ? "pass" : "fail"}] $seen]
}

# --------------------------------------------------------------------------
# All runs and the record
# --------------------------------------------------------------------------

lassign $argv runs output
if {$runs eq "" || $output eq ""} {
    error "usage: record_modes.tcl RUNS_FOLDER OUTPUT_RST"
}

set rows {}
set missing 0
set unread 0
foreach {mode stimulus expected} $expectations {
    set folders [glob -nocomplain -type d -directory [file join $runs spec mode_$mode] *]
    if {[llength $folders] != 1} {
        lappend rows [list $mode $stimulus $expected "no single run folder" "not run" -]
        incr missing
        continue
    }
    set folder [lindex $folders 0]
    set where [file join $runs spec mode_$mode [file tail $folder]]
    if {[catch {modes::judge $mode [modes::load $folder]} result]} {
        lappend rows [list $mode $stimulus $expected "no figure: $result" fail $where]
        incr unread
        continue
    }
    lassign $result verdict seen
    lappend rows [list $mode $stimulus $expected $seen $verdict $where]
}

set channel [open $output w]
puts $channel ".. Written by scripts/record_modes.tcl from the runs of make modes; do not edit."
puts $channel ""
puts $channel "==================="
puts $channel "Mode-change record"
puts $channel "==================="
puts $channel ""
puts $channel "1. Results"
puts $channel "=========="
puts $channel ""
puts $channel "Each mode change was run once on the schematic at tt (1.8 V, 27 C) with +30 mV at the input,"
puts $channel "2.5 V of common mode unless stated, and is judged by the rule in the table below."
puts $channel ""
puts $channel ".. list-table::"
puts $channel "   :header-rows: 1"
puts $channel ""
puts $channel "   * - Mode\n     - Stimulus\n     - Expected\n     - Seen\n     - Result\n     - Run"
foreach row $rows {
    lassign $row mode stimulus expected seen verdict where
    puts $channel "   * - $mode\n     - $stimulus\n     - $expected\n     - $seen\n     - $verdict\n     - $where"
}
close $channel

foreach row $rows {
    puts "[lindex $row 0]: [lindex $row 4]"
}
if {$missing + $unread > 0} {
    puts stderr "record_modes: $missing modes have no run and $unread could not be read"
    exit 1
}

# ==========================================================================
# cm_step.test : restart measurements and the cm_step post script
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
set cases   [file join $here cases]
set folders {}
source [file join $scripts measure.tcl]

# --------------------------------------------------------------------------
# Synthetic run folders
# --------------------------------------------------------------------------

proc make_run {name columns} {
    lappend ::folders $name
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* synthetic run\n.temp 0\n.param vdd=1.8"
    puts $channel ".param vcm=2.5 vin=30m dvcm=0.4\n.param t_release=2u t_step=125u t_stop=260u"
    close $channel
    set channel [open [file join $folder cm_step.dat] w]
    puts $channel " time [join [dict keys $columns] { }]"
    for {set index 0} {$index <= 2600} {incr index} {
        set time [expr {$index * 100e-9}]
        set row [list $time]
        foreach expression [dict values $columns] {
            lappend row [expr $expression]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $folder
}

proc post {folder} {
    set output [exec [info nameofexecutable] [file join $::scripts post_cm_step.tcl] $folder 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figures {figures names format} {
    lmap name $names {format $format [dict get $figures $name]}
}

# Edges sit half-way between samples, so that every crossing is exact.
# READY rises at 95.05 us, falls 2.05 us after the step and rises again at
# 220.05 us; the output holds 0.6 V, drops to zero in the reset and comes
# back `delta` away.
proc step_columns {{delta 0.3e-3} {excursion 0.33} {ready {}} {drift 0.0}} {
    if {$ready eq ""} {
        set ready "(\$time > 95.05e-6 && \$time < 127.05e-6) || \$time > 220.05e-6"
    }
    return [dict create \
        vout "\$time < 127.05e-6 ? 0.6 : (\$time < 200.05e-6 ? 0.0 : 0.6 + $delta + $drift * (\$time - 200e-6))" \
        v(ready) "$ready ? 1.8 : 0.0" \
        rst_bias "\$time < 30.05e-6 || (\$time > 127.25e-6 && \$time < 150.05e-6) ? 1.8 : 0.0" \
        vg_cm "\$time > 125.05e-6 && \$time < 127.55e-6 ? $excursion : 0.01" \
        cm_trip "\$time > 126.55e-6 && \$time < 127.55e-6 ? 1.8 : 0.0"]
}

# --------------------------------------------------------------------------
# measure::crossings
# --------------------------------------------------------------------------

set square_t {0 1 2 3 4 5 6 7 8 9 10}
set square_y {0 0 1 1 0 0 1 1 0 0 0}

test crossings-both-edges {rising and falling edges of a square wave} -body {
    list [measure::crossings $square_t $square_y 0.5 rise 0 10] [measure::crossings $square_t $square_y 0.5 fall 0 10]
} -result {{1.5 5.5} {3.5 7.5}}

test crossings-window {the window excludes its start and ends at its end} -body {
    list [measure::crossings $square_t $square_y 0.5 fall 3.5 10] [measure::crossings $square_t $square_y 0.5 fall 0 7]
} -result {7.5 3.5}

test crossings-direction {an unknown direction fails} -body {
    measure::crossings $square_t $square_y 0.5 up 0 10
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-lengths {unequal lists fail} -body {
    measure::crossings $square_t [lrange $square_y 1 end] 0.5 rise 0 10
} -returnCodes error -match glob -result {*equal time and value lists*}

# --------------------------------------------------------------------------
# measure::scale_error_pct and measure::peak_magnitude
# --------------------------------------------------------------------------

test scale-error-orders {the error of 0.3 mV on 0.6 V full scale, either way round} -body {
    list [format %.3f [measure::scale_error_pct 0.6003 0.6 0.6]] [format %.3f [measure::scale_error_pct 0.6 0.6003 0.6]]
} -result {0.050 0.050}

test scale-error-full-scale {a full scale of zero fails} -body {
    measure::scale_error_pct 0.6 0.6 0
} -returnCodes error -match glob -result {*must be positive*}

test peak-magnitude-orders {the largest magnitude wins, negative or positive} -body {
    list [measure::peak_magnitude {0 1 2} {0.1 -0.5 0.3} 0 2] [measure::peak_magnitude {0 1 2} {0.1 0.5 -0.3} 0 2]
} -result {0.5 0.5}

test peak-magnitude-window {a window outside the data fails} -body {
    measure::peak_magnitude {0 1 2} {0.1 0.5 -0.3} 1 3
} -returnCodes error -match glob -result {*outside the data*}

# --------------------------------------------------------------------------
# post_cm_step
# --------------------------------------------------------------------------

test cm-step-figures {one restart, its timing and the output error} -body {
    set figures [post [make_run cm_known [step_columns]]]
    concat [figures $figures {restarts resets} %d] [figures $figures {trip_us recovery_us} %.2f] \
        [figures $figures {vg_peak_mv} %.1f] [figures $figures {step_err_pct} %.3f]
} -result {1 1 2.05 95.05 330.0 0.050}

test cm-step-signs {an output below the old value and a falling excursion read as magnitudes} -body {
    set figures [post [make_run cm_signs [step_columns -0.3e-3 -0.33]]]
    concat [figures $figures {vg_peak_mv} %.1f] [figures $figures {step_err_pct} %.3f]
} -result {330.0 0.050}

test cm-step-two-restarts {two READY falls, recovery from the step to the last rise} -body {
    set ready "(\$time > 95.05e-6 && \$time < 127.05e-6) || (\$time > 160.05e-6 && \$time < 170.05e-6) || \$time > 230.05e-6"
    set figures [post [make_run cm_twice [step_columns 0.3e-3 0.33 $ready]]]
    concat [figures $figures {restarts} %d] [figures $figures {recovery_us} %.2f]
} -result {2 105.05}

test cm-step-never-falls {READY that stays high through the step fails the run} -body {
    post [make_run cm_high [step_columns 0.3e-3 0.33 "\$time > 95.05e-6"]]
} -returnCodes error -match glob -result {*never falls*}

test cm-step-never-rises {READY that never rises again fails the run} -body {
    post [make_run cm_low [step_columns 0.3e-3 0.33 "\$time > 95.05e-6 && \$time < 127.05e-6"]]
} -returnCodes error -match glob -result {*does not rise again*}

test cm-step-unsettled {an output that still moves after READY fails the run} -body {
    post [make_run cm_drift [step_columns 0.3e-3 0.33 {} 20.0]]
} -returnCodes error -match glob -result {*still moves*}

test cm-step-early {READY that falls before the step fails the run} -body {
    set ready "(\$time > 95.05e-6 && \$time < 110.05e-6) || (\$time > 112.05e-6 && \$time < 127.05e-6) || \$time > 220.05e-6"
    post [make_run cm_early [step_columns 0.3e-3 0.33 $ready]]
} -returnCodes error -match glob -result {*before the step*}

test cm-step-missing {a run without its data fails} -body {
    lappend ::folders cm_empty
    set folder [file join [temporaryDirectory] cm_empty]
    file mkdir $folder
    post $folder
} -returnCodes error -match glob -result {*no data file*}

test cm-step-garbled {a field that is no number fails the run} -body {
    set folder [make_run cm_garbled [step_columns]]
    file copy -force [file join $cases cm_step_garbled.dat] [file join $folder cm_step.dat]
    post $folder
} -returnCodes error -match glob -result {*no number: 0.o1*}

test cm-step-no-column {a table without vg_cm fails the run} -body {
    set folder [make_run cm_no_vg [step_columns]]
    file copy -force [file join $cases cm_step_no_vg.dat] [file join $folder cm_step.dat]
    post $folder
} -returnCodes error -match glob -result {*no column vg_cm*}

foreach name $folders {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests

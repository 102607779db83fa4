# ==========================================================================
# measure.test : known answers for the bench measurements
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts measure.tcl]

set cases [file join [file dirname [info script]] cases]

# synthetic waveform: sample step 10 ns, settling plus a 100 kHz ripple
proc synth {stop expression} {
    set t {}
    set y {}
    set count [expr {int(round($stop / 1e-8))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 1e-8}]
        lappend t $time
        lappend y [expr $expression]
    }
    return [list $t $y]
}

proc write_table {path t columns} {
    set channel [open $path w]
    puts $channel " time [join [dict keys $columns] { }]"
    for {set index 0} {$index < [llength $t]} {incr index} {
        set row [list [lindex $t $index]]
        foreach name [dict keys $columns] {
            lappend row [lindex [dict get $columns $name] $index]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

# --------------------------------------------------------------------------
# Means and tones
# --------------------------------------------------------------------------

test mean-ripple {a whole ripple period averages to its DC value} -body {
    lassign [synth 40e-6 {0.3 + 0.1 * sin(2 * acos(-1) * 1e5 * $time)}] t y
    format %.6f [measure::mean $t $y 13e-6 23e-6]
} -result 0.300000

test mean-ramp {the mean of a ramp is its middle value} -body {
    lassign [synth 20e-6 {$time * 1e5}] t y
    format %.4f [measure::mean $t $y 5e-6 15e-6]
} -result 1.0000

test mean-outside {a window outside the data fails} -body {
    lassign [synth 20e-6 {1.0}] t y
    measure::mean $t $y 15e-6 25e-6
} -returnCodes error -match glob -result {*outside the data*}

test tone-amplitude {tone returns the peak amplitude, not twice or half} -body {
    lassign [synth 40e-6 {0.2 + 2e-3 * cos(2 * acos(-1) * 1e5 * $time + 0.7)}] t y
    format %.4f [expr {1e3 * [measure::tone $t $y 1e5 10e-6 30e-6]}]
} -result 2.0000

# --------------------------------------------------------------------------
# Settling and crossings
# --------------------------------------------------------------------------

test settling-rise {exponential rise: 0.1 % after 6.9 time constants} -body {
    lassign [synth 200e-6 {0.6 * (1 - exp(-$time / 10e-6)) + 0.05 * sin(2 * acos(-1) * 1e5 * $time)}] t y
    set settled [measure::settling $t $y 0 200e-6 10e-6 0.6 0.6e-3]
    expr {$settled > 68e-6 && $settled < 72e-6}
} -result 1

test settling-fall {an approach from above settles at the same time} -body {
    lassign [synth 200e-6 {0.6 * (1 + exp(-$time / 10e-6))}] t y
    set settled [measure::settling $t $y 0 200e-6 10e-6 0.6 0.6e-3]
    expr {$settled > 68e-6 && $settled < 72e-6}
} -result 1

test settling-late-excursion {a late excursion restarts the settling} -body {
    lassign [synth 200e-6 {0.6 + ($time > 120e-6 && $time < 125e-6 ? 0.05 : 0.0)}] t y
    set settled [measure::settling $t $y 0 200e-6 10e-6 0.6 0.6e-3]
    expr {$settled > 125e-6 && $settled < 136e-6}
} -result 1

test settling-never {a waveform that never settles fails} -body {
    lassign [synth 100e-6 {0.5}] t y
    measure::settling $t $y 0 100e-6 10e-6 0.6 0.6e-3
} -returnCodes error -match glob -result {*never settled*}

test crossing-rise {rising crossing, not the falling one} -body {
    lassign [synth 20e-6 {1.8 * max(0.0, min(1.0, ($time - 5e-6) / 1e-6, (13e-6 - $time) / 1e-6))}] t y
    list [format %.2f [expr {1e6 * [measure::crossing $t $y 0.9 rise 0]}]] \
         [format %.2f [expr {1e6 * [measure::crossing $t $y 0.9 fall 0]}]]
} -result {5.50 12.50}

test crossing-missing {no crossing fails} -body {
    lassign [synth 20e-6 {0.0}] t y
    measure::crossing $t $y 0.9 rise 0
} -returnCodes error -match glob -result {*no rise crossing*}

# --------------------------------------------------------------------------
# Input files
# --------------------------------------------------------------------------

test table-roundtrip {columns come back by name} -body {
    lassign [synth 1e-7 {2.0 * $time}] t y
    set path [file join [temporaryDirectory] roundtrip.dat]
    write_table $path $t [dict create vout $y v(ready) $t]
    set table [measure::read_table $path]
    list [llength [measure::column $table time]] [format %.3g [lindex [measure::column $table vout] end]]
} -result {11 2e-07}

test table-missing {a missing data file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {*no data file*}

test table-nan {a field that reads nan fails, although Tcl takes it for a double} -body {
    set path [makeFile "time vout\n0 0.1\n1e-6 nan\n2e-6 0.3\n" nan.dat]
    measure::read_table $path
} -returnCodes error -match glob -result {*no number: nan*}

test table-garbled {a field that is no number fails} -body {
    measure::read_table [file join $cases garbled.dat]
} -returnCodes error -match glob -result {*no number*}

test table-short-row {a row with a missing field fails} -body {
    measure::read_table [file join $cases short_row.dat]
} -returnCodes error -match glob -result {*expected 3*}

test column-missing {an absent column fails} -body {
    measure::column [dict create time {0 1}] vout
} -returnCodes error -match glob -result {*no column vout*}

test deck-param {parameters are read with SPICE suffixes} -body {
    set path [file join [temporaryDirectory] deck.sp]
    set channel [open $path w]
    puts $channel ".param t_release=20u vin=30m\n.param t_stop=170u"
    close $channel
    lmap name {t_release vin t_stop} {format %.4g [measure::deck_param $path $name]}
} -result {2e-05 0.03 0.00017}

test deck-param-missing {an absent parameter fails} -body {
    measure::deck_param [file join $cases no_param.sp] t_release
} -returnCodes error -match glob -result {*no .param t_release*}

# --------------------------------------------------------------------------
# Loop gain and noise
# --------------------------------------------------------------------------

# two-pole loop gain A0 / ((1 + s/p1)(1 + s/p2)) on a log grid
proc two_pole {gain pole1 pole2} {
    set frequency {}
    set real {}
    set imaginary {}
    for {set index 0} {$index <= 400} {incr index} {
        set f [expr {10.0 ** (1 + $index * 0.02)}]
        set z1 [list 1.0 [expr {$f / $pole1}]]
        set z2 [list 1.0 [expr {$f / $pole2}]]
        set re [expr {1.0 - ($f / $pole1) * ($f / $pole2)}]
        set im [expr {$f / $pole1 + $f / $pole2}]
        set scale [expr {$gain / ($re * $re + $im * $im)}]
        lappend frequency $f
        lappend real [expr {$scale * $re}]
        lappend imaginary [expr {-$scale * $im}]
    }
    return [list $frequency $real $imaginary]
}

test margin-two-pole {second pole at the crossover gives 45 degrees} -body {
    # A0 = 1000, p1 = 100 Hz: crossover near 100 kHz; p2 = 100 kHz
    lassign [two_pole 1000.0 100.0 1.0e5] frequency real imaginary
    lassign [measure::phase_margin $frequency $real $imaginary] margin crossover
    list [expr {abs($margin - 51.8) < 1.0}] [expr {$crossover > 7.0e4 && $crossover < 9.0e4}]
} -result {1 1}

test margin-far-pole {a far second pole gives nearly 90 degrees} -body {
    lassign [two_pole 1000.0 100.0 1.0e7] frequency real imaginary
    lassign [measure::phase_margin $frequency $real $imaginary] margin crossover
    expr {$margin > 88.0 && $margin < 90.0}
} -result 1

test margin-positive-feedback {a loop gain of the wrong sign fails} -body {
    lassign [two_pole -1000.0 100.0 1.0e5] frequency real imaginary
    measure::phase_margin $frequency $real $imaginary
} -returnCodes error -match glob -result {*not positive*}

test margin-no-crossover {a loop gain that stays above 1 fails} -body {
    lassign [two_pole 1.0e9 1.0e6 1.0e7] frequency real imaginary
    measure::phase_margin [lrange $frequency 0 100] [lrange $real 0 100] [lrange $imaginary 0 100]
} -returnCodes error -match glob -result {*never falls below 1*}

test band-white {a white floor reads back as itself} -body {
    set frequency {}
    set density {}
    for {set f 1000} {$f <= 200000} {incr f 1000} {
        lappend frequency $f
        lappend density 20e-9
    }
    format %.3g [measure::band_density $frequency $density 80e3 120e3]
} -result 2e-08

test band-power {two halves add by power, not by amplitude} -body {
    set frequency {}
    set density {}
    for {set f 1000} {$f <= 200000} {incr f 1000} {
        lappend frequency $f
        lappend density [expr {$f <= 100000 ? 10e-9 : 70e-9}]
    }
    expr {abs([measure::band_density $frequency $density 80e3 120e3] - 50e-9) < 1e-9}
} -result 1

test band-short {a spectrum that ends inside the band fails} -body {
    measure::band_density {1e3 5e4 9e4} {1e-8 1e-8 1e-8} 80e3 120e3
} -returnCodes error -match glob -result {*does not span*}

# --------------------------------------------------------------------------
# Switch operating points
# --------------------------------------------------------------------------

test switch-margin-on {the weakest on-switch sets the margin, 0.3 V above threshold} -body {
    set values [dict create vgs_on_a 1.4 vth_on_a 0.8 vgs_on_b 1.2 vth_on_b 0.8 vgs_off_c -0.5]
    format %.3f [measure::switch_margin $values]
} -result 0.100

test switch-margin-order {the order of the switches does not matter} -body {
    set values [dict create vgs_off_c -0.5 vgs_on_b 1.2 vth_on_b 0.8 vgs_on_a 1.4 vth_on_a 0.8]
    format %.3f [measure::switch_margin $values]
} -result 0.100

test switch-margin-off {an off-switch near threshold fails the check} -body {
    set values [dict create vgs_on_a 1.5 vth_on_a 0.8 vgs_off_c 0.25]
    format %.3f [measure::switch_margin $values]
} -result -0.150

test switch-margin-missing-vth {an on-switch without its threshold fails} -body {
    measure::switch_margin [dict create vgs_on_a 1.5]
} -returnCodes error -match glob -result {*no vth_on_a*}

test values-garbled {a value file with a bad line fails} -body {
    measure::read_values [file join $cases garbled_values.txt]
} -returnCodes error -match glob -result {*no value*}

test values-missing {a missing value file fails} -body {
    measure::read_values [file join $cases no_such_values.txt]
} -returnCodes error -match glob -result {*no value file*}

test deck-temp {the .temp line gives the temperature} -body {
    set path [file join [temporaryDirectory] hot.sp]
    set channel [open $path w]
    puts $channel "* hot deck\n.temp 100\n.param vdd=1.98"
    close $channel
    set result [measure::deck_temp $path]
    removeFile hot.sp [temporaryDirectory]
    set result
} -result 100.0

test deck-temp-missing {a deck without .temp fails} -body {
    measure::deck_temp [file join $cases no_param.sp]
} -returnCodes error -match glob -result {*no .temp line*}

test open-run-no-folder {a post script without a run folder fails} -body {
    set saved $::argv
    set ::argv {}
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {measure::open_run dc.dat} message]
    set ::argv $saved
    list $code $message
} -result {1 {measure: no run folder (SIGNOFF_DIR or one argument)}}

test open-run-no-data {a run folder without its data file fails} -body {
    set saved $::argv
    set ::argv [list $cases]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {measure::open_run dc.dat} message]
    set ::argv $saved
    list $code [string match {*no data file*} $message]
} -result {1 1}

# --------------------------------------------------------------------------
# Settled state
# --------------------------------------------------------------------------

test settling-from-start {the settling time counts from its start, not from zero} -body {
    lassign [synth 200e-6 {$time < 20e-6 ? 0.0 : 0.6 * (1 - exp(-($time - 20e-6) / 10e-6))}] t y
    set settled [measure::settling $t $y 20e-6 200e-6 10e-6 0.6 0.6e-3]
    expr {$settled > 68e-6 && $settled < 72e-6}
} -result 1

test settling-last-period {a trace that meets its final value only in the last period never settled} -body {
    lassign [synth 100e-6 {0.6 * $time / 100e-6}] t y
    measure::settling $t $y 0 100e-6 10e-6 [measure::mean $t $y 90e-6 100e-6] 0.6e-3
} -returnCodes error -match glob -result {*never settled*}

test crossing-after {a crossing before the start time is passed over} -body {
    lassign [synth 20e-6 {1.8 * (($time > 3e-6 && $time < 6e-6) || $time > 11e-6 ? 1 : 0)}] t y
    format %.1f [expr {1e6 * [measure::crossing $t $y 0.9 rise 7e-6]}]
} -result 11.0

test aligned-end {whole periods are counted from the origin} -body {
    format %.2f [expr {1e6 * [measure::aligned_end 101e-6 10e-6 157.5e-6]}]
} -result 151.00

test aligned-end-none {no whole period before the limit fails} -body {
    measure::aligned_end 101e-6 10e-6 108e-6
} -returnCodes error -match glob -result {*no whole period*}

test plateau-settled {a settled plateau gives the mean of its last period} -body {
    lassign [synth 60e-6 {0.25 + 0.01 * sin(2 * acos(-1) * 1e5 * $time)}] t y
    format %.5f [measure::plateau $t $y 50e-6 10e-6 100e-6]
} -result 0.25000

test plateau-drift {a plateau that drifts by more than its tolerance fails} -body {
    lassign [synth 60e-6 {0.25 + 20.0 * $time}] t y
    measure::plateau $t $y 50e-6 10e-6 100e-6
} -returnCodes error -match glob -result {*still moves*}

test plateau-small-drift {a drift inside the tolerance is read} -body {
    lassign [synth 60e-6 {0.25 + 5.0 * $time}] t y
    format %.6f [measure::plateau $t $y 50e-6 10e-6 100e-6]
} -result 0.250225

test ripple-peak {the two chopping harmonics add by amplitude} -body {
    lassign [synth 40e-6 {0.3 + 1e-3 * cos(2 * acos(-1) * 1e5 * $time) + 0.5e-3 * sin(4 * acos(-1) * 1e5 * $time)}] t y
    format %.3f [expr {1e3 * [measure::ripple_peak $t $y 1e5 10e-6 30e-6]}]
} -result 1.500

test rises-once {a level that rises and stays gives its rise time} -body {
    lassign [synth 20e-6 {$time > 12e-6 ? 1.8 : 0.0}] t y
    format %.1f [expr {1e6 * [measure::rises_once $t $y 0.9 2e-6]}]
} -result 12.0

test rises-once-falls {a level that falls again after its rise fails} -body {
    lassign [synth 20e-6 {$time > 12e-6 && $time < 15e-6 ? 1.8 : 0.0}] t y
    measure::rises_once $t $y 0.9 2e-6
} -returnCodes error -match glob -result {*falls again*}

test single-release {one release gives its time} -body {
    lassign [synth 20e-6 {$time < 8e-6 ? 1.8 : 0.0}] t y
    format %.1f [expr {1e6 * [measure::single_release $t $y 0.9 1e-6]}]
} -result 8.0

test single-release-second {a second reset fails} -body {
    lassign [synth 20e-6 {$time < 8e-6 || ($time > 14e-6 && $time < 16e-6) ? 1.8 : 0.0}] t y
    measure::single_release $t $y 0.9 1e-6
} -returnCodes error -match glob -result {*second reset*}

test margin-returns {a loop gain that rises above 1 after the crossover fails} -body {
    set frequency {}
    set real {}
    set imaginary {}
    foreach f {1e2 1e3 1e4 1e5 1e6 1e7} magnitude {100 10 1.5 0.5 0.3 2.0} {
        lappend frequency $f
        lappend real [expr {$magnitude * cos(-1.2)}]
        lappend imaginary [expr {$magnitude * sin(-1.2)}]
    }
    lset real 0 100.0
    lset imaginary 0 0.0
    measure::phase_margin $frequency $real $imaginary
} -returnCodes error -match glob -result {*returns above 1*}

test margin-lead {a phase that rises by more than 180 degrees before the crossover fails} -body {
    set frequency {1e2 1e3 1e4 1e5}
    set real {}
    set imaginary {}
    foreach magnitude {100 10 3 0.5} phase {0 100 200 230} {
        lappend real [expr {$magnitude * cos($phase * acos(-1) / 180)}]
        lappend imaginary [expr {$magnitude * sin($phase * acos(-1) / 180)}]
    }
    measure::phase_margin $frequency $real $imaginary
} -returnCodes error -match glob -result {*not the one probed*}

removeFile roundtrip.dat [temporaryDirectory]
removeFile deck.sp [temporaryDirectory]
cleanupTests

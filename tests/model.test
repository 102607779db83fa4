# ==========================================================================
# model.test : known answers for the model bench and record
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model_measure.tcl]

set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1)}]

# --------------------------------------------------------------------------
# Helpers
# --------------------------------------------------------------------------

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# AC run of the bridge: vg from the two plate voltages and known shares
proc bridge_run {alpha_in alpha_fb cre cim fre fim} {
    return [dict create cre $cre cim $cim fre $fre fim $fim \
        gre [expr {$alpha_in * $cre + $alpha_fb * $fre}] \
        gim [expr {$alpha_in * $cim + $alpha_fb * $fim}]]
}

# Held transient: plateaus 0, +FS, 0, -FS, 0 of 50 us each, first-order
# settling with a 3 us time constant, and a slow linear drift of the output.
proc held_run {gain drift} {
    set levels {0.0 0.03 0.0 -0.03 0.0}
    set t {}
    set vod {}
    set vid {}
    for {set index 0} {$index <= 25000} {incr index} {
        set time [expr {$index * 1e-8}]
        set slot [expr {$time > 0 ? min(4, int(($time - 1e-9) / 50e-6)) : 0}]
        set level [lindex $levels $slot]
        set previous [expr {$slot > 0 ? [lindex $levels $slot-1] : 0.0}]
        set since [expr {$time - 50e-6 * $slot}]
        set settled [expr {$level + ($previous - $level) * exp(-$since / 3e-6)}]
        lappend t $time
        lappend vid $level
        lappend vod [expr {$gain * $settled + $drift * $time}]
    }
    return [list $t $vod $vid]
}

proc write_lines {name lines} {
    return [makeFile [join $lines \n] $name]
}

# --------------------------------------------------------------------------
# Bridge
# --------------------------------------------------------------------------

test bridge-1 {shares of 20 and 1 units over 25.5 read back, ratio 20.0} -body {
    set input [bridge_run [expr {20 / 25.5}] [expr {1 / 25.5}] 1.0 0.0 -19.97 0.21]
    set feedback [bridge_run [expr {20 / 25.5}] [expr {1 / 25.5}] 2e-10 -3e-12 -1.7e-3 -1.8e-2]
    lassign [model::bridge $input $feedback] alpha_in alpha_fb
    list [format %.6f [expr {$alpha_in * 25.5}]] [format %.6f [expr {$alpha_fb * 25.5}]] \
        [format %.4f [expr {$alpha_in / $alpha_fb}]]
} -result {20.000000 1.000000 20.0000}

test bridge-2 {a missing unit on one side reads 19.5 of 20 differential} -body {
    set input [bridge_run [expr {19.5 / 25}] [expr {1 / 25.0}] 1.0 0.0 -19.5 0.2]
    set feedback [bridge_run [expr {19.5 / 25}] [expr {1 / 25.0}] 0.0 0.0 -1e-3 -2e-2]
    lassign [model::bridge $input $feedback] alpha_in alpha_fb
    format %.3f [expr {$alpha_in / $alpha_fb}]
} -result 19.500

test bridge-3 {a sign error in the feedback share fails} -body {
    set input [bridge_run 0.8 -0.04 1.0 0.0 -20.0 0.2]
    set feedback [bridge_run 0.8 -0.04 0.0 0.0 -1e-3 -2e-2]
    model::bridge $input $feedback
} -returnCodes error -match glob -result {*not positive*}

test bridge-4 {two runs that are not independent fail} -body {
    set run [bridge_run 0.8 0.04 1.0 0.0 -20.0 0.0]
    model::bridge $run $run
} -returnCodes error -match glob -result {*not independent*}

test bridge-5 {a run without a column fails} -body {
    set input [bridge_run 0.8 0.04 1.0 0.0 -20.0 0.0]
    model::bridge [dict remove $input fim] $input
} -returnCodes error -match glob -result {*has no fim*}

# --------------------------------------------------------------------------
# Opamp
# --------------------------------------------------------------------------

test opamp-1 {two-pole loop: second pole and gain-bandwidth read back} -body {
    set frequency {}
    set real {}
    set imaginary {}
    # T = T0 / ((1 + jf/f1)(1 + jf/f2)), f1 = 0.02 Hz, f2 = 1 MHz, beta 0.04
    set t0 [expr {1.3e6 * 0.04 / 0.02}]
    for {set index 0} {$index <= 140} {incr index} {
        set f [expr {10.0 * pow(10.0, $index / 20.0)}]
        lassign [model::complex_mul 1.0 [expr {$f / 0.02}] 1.0 [expr {$f / 1e6}]] dre dim
        lassign [model::complex_div $t0 0.0 $dre $dim] tre tim
        lappend frequency $f
        lappend real $tre
        lappend imaginary $tim
    }
    lassign [model::opamp_poles $frequency $real $imaginary 0.04 1e9] f_dominant f_second gbw
    list [near $f_second 1e6 2e4] [near $gbw 1.3e6 2.6e4] [near $f_dominant 1.3e-3 3e-5]
} -result {1 1 1}

test opamp-2 {double injection: Tv = Ti = 3 gives T = 1} -body {
    set voltage [dict create frequency {1e3 1e4} tvre {3.0 3.0} tvim {0.0 0.0}]
    set current [dict create frequency {1e3 1e4} tire {3.0 3.0} tiim {0.0 0.0}]
    lassign [model::double_injection $voltage $current] frequency real imaginary
    list $real $imaginary
} -result {{1.0 1.0} {0.0 0.0}}

test opamp-3 {loop runs on different frequencies fail} -body {
    set voltage [dict create frequency {1e3 1e4} tvre {3.0 3.0} tvim {0.0 0.0}]
    set current [dict create frequency {1e3 2e4} tire {3.0 3.0} tiim {0.0 0.0}]
    model::double_injection $voltage $current
} -returnCodes error -match glob -result {*different frequencies*}

test opamp-4 {DC gain from two points, either order} -body {
    list [model::dc_gain -0.2 -2e-10 0.2 2e-10] [model::dc_gain 0.2 2e-10 -0.2 -2e-10]
} -result {1000000000.0 1000000000.0}

test opamp-5 {an output that moves against vg fails} -body {
    model::dc_gain -0.2 2e-10 0.2 -2e-10
} -returnCodes error -match glob -result {*not positive*}

# --------------------------------------------------------------------------
# Held transient
# --------------------------------------------------------------------------

test held-1 {gain of 20.0 read back through a drift of 1 V/s} -body {
    lassign [held_run 20.0 1.0] t vod vid
    format %.4f [model::plateau_gain $t $vod $vid {50e-6 100e-6 150e-6 200e-6 250e-6} 5e-6 30e-6]
} -result 20.0000

test held-2 {a gain of 40 is not read as 20} -body {
    lassign [held_run 40.0 0.0] t vod vid
    format %.4f [model::plateau_gain $t $vod $vid {50e-6 100e-6 150e-6 200e-6 250e-6} 5e-6 30e-6]
} -result 40.0000

test held-3 {a negative gain keeps its sign} -body {
    lassign [held_run -20.0 0.0] t vod vid
    format %.4f [model::plateau_gain $t $vod $vid {50e-6 100e-6 150e-6 200e-6 250e-6} 5e-6 30e-6]
} -result -20.0000

test held-4 {a plateau read before it settles fails} -body {
    lassign [held_run 20.0 0.0] t vod vid
    model::plateau_gain $t $vod $vid {50e-6 60e-6 150e-6 200e-6 250e-6} 5e-6 30e-6
} -returnCodes error -match glob -result {*not settled*}

# --------------------------------------------------------------------------
# Model sweep
# --------------------------------------------------------------------------

test sweep-1 {ideal gain of 20.0: 0 % error, 0 % INL, 0 % agreement} -body {
    set rows [model::read_rows [file join $cases model_sweep_ideal.txt] 2]
    set gain [model::sweep_gain $rows]
    list $gain [model::gain_error_pct $gain] [model::sweep_inl $rows] [model::agreement_pct $gain 20.0]
} -result {20.0 0.0 0.0 0.0}

test sweep-2 {a bow of known size, rows in either order} -body {
    set rows {}
    foreach vid {-0.03 -0.015 0.0 0.015 0.03} {
        lappend rows [list $vid [expr {20.0 * $vid + 10.0 * $vid * $vid}]]
    }
    # 10 * 0.03^2 = 9 mV at mid scale over a 1.2 V span
    list [format %.4f [model::sweep_inl $rows]] [format %.4f [model::sweep_inl [lreverse $rows]]]
} -result {0.7500 0.7500}

test sweep-3 {the worst point is found on either side} -body {
    set low {{-0.03 -0.6} {-0.01 -0.203} {0.01 0.201} {0.03 0.6}}
    set high {{-0.03 -0.6} {-0.01 -0.201} {0.01 0.203} {0.03 0.6}}
    list [format %.4f [model::sweep_inl $low]] [format %.4f [model::sweep_inl $high]]
} -result {0.2500 0.2500}

test sweep-4 {gain error and agreement are magnitudes, in both orders} -body {
    list [format %.3f [model::gain_error_pct 19.9]] [format %.3f [model::gain_error_pct 20.1]] \
        [format %.3f [model::agreement_pct 20.0 10.0]] [format %.3f [model::agreement_pct 10.0 20.0]]
} -result {0.500 0.500 100.000 50.000}

test sweep-5 {a garbled sweep fails} -body {
    model::read_rows [file join $cases model_sweep_garbled.txt] 2
} -returnCodes error -match glob -result {*no number*}

test sweep-6 {a short row fails} -body {
    model::read_rows [file join $cases model_sweep_short.txt] 2
} -returnCodes error -match glob -result {*expected 2*}

test sweep-7 {a missing sweep fails} -body {
    model::read_rows [file join $cases model_sweep_missing.txt] 2
} -returnCodes error -match glob -result {*no data file*}

test sweep-8 {an empty sweep fails} -body {
    model::read_rows [write_lines model_empty.txt {}] 2
} -returnCodes error -match glob -result {*empty*}

# --------------------------------------------------------------------------
# Tables and parameters
# --------------------------------------------------------------------------

test table-1 {a bridge table with a header alone fails} -body {
    model::first_row [file join $cases model_bridge_header.dat]
} -returnCodes error -match glob -result {*no data row*}

test table-2 {first row read by name} -body {
    set path [write_lines model_row.dat {" frequency gre gim" " 1.0e3 0.5 -0.25" " 1.01e3 0.6 -0.2"}]
    set row [model::first_row $path]
    list [dict get $row gre] [dict get $row gim]
} -result {0.5 -0.25}

test table-3 {a value file without the name fails} -body {
    model::value [write_lines model_values.txt {"gm1 = 2.0e-04"}] gm5
} -returnCodes error -match glob -result {*has no value gm5*}

test params-1 {a parameter that was not measured fails} -body {
    model::write_params [makeFile {} params.svh] [dict create ALPHA_IN 0.8] test
} -returnCodes error -match glob -result {*ALPHA_FB was not measured*}

test params-2 {every parameter is written as a localparam} -body {
    set params [dict create]
    foreach {name unit about} [model::parameter_names] {
        dict set params $name 1.5
    }
    set path [makeFile {} params.svh]
    model::write_params $path $params "test source"
    set channel [open $path r]
    set text [read $channel]
    close $channel
    list [regexp -all {localparam real} $text] [regexp {PARAM_SOURCE\s+= "test source"} $text]
} -result {12 1}

# --------------------------------------------------------------------------
# Spectrum
# --------------------------------------------------------------------------

test density-1 {white noise of 1 mV rms at 100 kHz reads 4.47 uV/rtHz} -body {
    expr {srand(7)}
    set samples {}
    for {set index 0} {$index < 16384} {incr index} {
        # Box-Muller
        set u [expr {1.0 - rand()}]
        set v [expr {rand()}]
        lappend samples [expr {1e-3 * sqrt(-2.0 * log($u)) * cos(2.0 * $pi * $v)}]
    }
    lassign [model::density $samples 100e3 1024] frequencies densities
    set floor [measure::band_density $frequencies $densities 1e3 40e3]
    near $floor [expr {1e-3 * sqrt(2.0 / 100e3)}] 0.3e-6
} -result 1

test density-2 {a sine of 1 V carries 0.5 V^2, and not 2} -body {
    set samples {}
    for {set index 0} {$index < 8192} {incr index} {
        lappend samples [expr {sin(2.0 * $pi * 1000.0 * $index / 100e3)}]
    }
    lassign [model::density $samples 100e3 2048] frequencies densities
    set power 0.0
    foreach value $densities {
        set power [expr {$power + $value * $value * 100e3 / 2048}]
    }
    near $power 0.5 0.05
} -result 1

test density-3 {a segment length that is no power of 2 fails} -body {
    model::density [lrepeat 4000 0.0] 100e3 1000
} -returnCodes error -match glob -result {*not a power of 2*}

cleanupTests

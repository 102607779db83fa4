# ==========================================================================
# model_measure.tcl : model parameters and figures from bench output
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

namespace eval model {
    variable ideal_gain 20.0
}

# --------------------------------------------------------------------------
# Input
# --------------------------------------------------------------------------

# First data row of a wrdata table with its header line, as a dict of
# column name -> number.
proc model::first_row {path} {
    if {![file readable $path]} {
        error "model: no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "model: $path holds no data row"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $values] != [llength $names]} {
        error "model: $path has [llength $values] values under [llength $names] names"
    }
    set row [dict create]
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "model: $path has a value that is no number: $value"
        }
        dict set row $name $value
    }
    return $row
}

# One value of a `name = value` file; a missing name is an error.
proc model::value {path name} {
    set values [measure::read_values $path]
    if {![dict exists $values $name]} {
        error "model: $path has no value $name"
    }
    return [dict get $values $name]
}

# Rows of whitespace-separated numbers, at least `width` per row.
proc model::read_rows {path width} {
    if {![file readable $path]} {
        error "model: no data file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        error "model: $path is empty"
    }
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $width} {
            error "model: $path line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "model: $path line $number has a field that is no number: $field"
            }
        }
        lappend rows $fields
    }
    return $rows
}

# --------------------------------------------------------------------------
# Bridge
# --------------------------------------------------------------------------

# The differential vg is a sum of the Cin plate and Cfb plate voltages,
# vg = alpha_in vc + alpha_fb vf. Two AC runs (shunt drive and feedback
# drive) give two complex equations; each argument is a dict with gre gim
# cre cim fre fim. Returns {alpha_in alpha_fb}, the real parts.
proc model::bridge {input feedback} {
    foreach run {input feedback} {
        set row [set $run]
        foreach key {gre gim cre cim fre fim} {
            if {![dict exists $row $key]} {
                error "model: bridge run $run has no $key"
            }
            set ${run}_$key [dict get $row $key]
        }
    }

    # Cramer's rule in complex numbers
    lassign [complex_mul $input_cre $input_cim $feedback_fre $feedback_fim] a b
    lassign [complex_mul $input_fre $input_fim $feedback_cre $feedback_cim] c d
    set det_re [expr {$a - $c}]
    set det_im [expr {$b - $d}]
    if {hypot($det_re, $det_im) == 0.0} {
        error "model: the two bridge runs are not independent"
    }

    lassign [complex_mul $input_gre $input_gim $feedback_fre $feedback_fim] a b
    lassign [complex_mul $input_fre $input_fim $feedback_gre $feedback_gim] c d
    lassign [complex_div [expr {$a - $c}] [expr {$b - $d}] $det_re $det_im] alpha_in

    lassign [complex_mul $input_cre $input_cim $feedback_gre $feedback_gim] a b
    lassign [complex_mul $input_gre $input_gim $feedback_cre $feedback_cim] c d
    lassign [complex_div [expr {$a - $c}] [expr {$b - $d}] $det_re $det_im] alpha_fb

    if {$alpha_in <= 0.0 || $alpha_fb <= 0.0} {
        error "model: bridge division not positive (alpha_in $alpha_in, alpha_fb $alpha_fb)"
    }
    return [list $alpha_in $alpha_fb]
}

proc model::complex_mul {a b c d} {
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc model::complex_div {a b c d} {
    set norm [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $norm}] [expr {($b * $c - $a * $d) / $norm}]]
}

# --------------------------------------------------------------------------
# Opamp
# --------------------------------------------------------------------------

# Loop gain from the two injections, T = (Tv Ti - 1) / (Tv + Ti + 2), on the
# frequencies of the voltage run; the current run must have the same ones.
# Returns {frequency real imaginary}.
proc model::double_injection {voltage current} {
    set frequency [measure::column $voltage frequency]
    if {$frequency ne [measure::column $current frequency]} {
        error "model: the two loop runs have different frequencies"
    }
    set real {}
    set imaginary {}
    foreach vre [measure::column $voltage tvre] vim [measure::column $voltage tvim] \
            ire [measure::column $current tire] iim [measure::column $current tiim] {
        lassign [complex_mul $vre $vim $ire $iim] pre pim
        lassign [complex_div [expr {$pre - 1.0}] $pim [expr {$vre + $ire + 2.0}] [expr {$vim + $iim}]] tre tim
        lappend real $tre
        lappend imaginary $tim
    }
    return [list $frequency $real $imaginary]
}

# Two-pole opamp from the loop gain T(f) of the held loop, its feedback factor
# and the DC gain: the second pole from the phase margin, the dominant pole
# from the gain-bandwidth product. Returns {f_dominant f_second gbw}.
proc model::opamp_poles {frequency real imaginary alpha_fb a0} {
    lassign [measure::phase_margin $frequency $real $imaginary] margin crossover
    if {$margin <= 0.0 || $margin >= 90.0} {
        error "model: phase margin $margin deg leaves no second pole"
    }
    set pi [expr {acos(-1)}]
    set f_second [expr {$crossover / tan((90.0 - $margin) * $pi / 180.0)}]
    set gbw [expr {$crossover * sqrt(1.0 + pow($crossover / $f_second, 2)) / $alpha_fb}]
    if {$a0 <= 1.0} {
        error "model: opamp DC gain $a0 is not above 1"
    }
    return [list [expr {$gbw / $a0}] $f_second $gbw]
}

# DC gain from two operating points, output moved by a series source at the
# break: the change of the output over the change of vg.
proc model::dc_gain {vod_low vg_low vod_high vg_high} {
    set dvg [expr {$vg_high - $vg_low}]
    set dvod [expr {$vod_high - $vod_low}]
    if {$dvg == 0.0} {
        error "model: vg did not move between the DC points"
    }
    set gain [expr {$dvod / $dvg}]
    if {$gain <= 0.0} {
        error "model: opamp DC gain $gain is not positive"
    }
    return $gain
}

# --------------------------------------------------------------------------
# Held transient of the transistors
# --------------------------------------------------------------------------

# Mean of y over the `span` before `end`, checked against the span before
# it: a plateau that still moves by more than `tolerance` is an error.
proc model::settled_mean {t y end span tolerance} {
    set area [measure::integral $t $y]
    set last [measure::mean $t $y [expr {$end - $span}] $end $area]
    set before [measure::mean $t $y [expr {$end - 2.0 * $span}] [expr {$end - $span}] $area]
    if {abs($last - $before) > $tolerance} {
        error "model: not settled before $end ([format %.3g [expr {$last - $before}]] V between spans)"
    }
    return $last
}

# Closed-loop gain from the plateaus 0, +FS, 0, -FS, 0 that end at `ends`;
# each signed plateau is taken against the mean of the zeros around it, so a
# slow drift of the held loop cancels.
proc model::plateau_gain {t vod vid ends span tolerance} {
    if {[llength $ends] != 5} {
        error "model: five plateau ends expected, got [llength $ends]"
    }
    set out {}
    set in {}
    foreach end $ends {
        lappend out [settled_mean $t $vod $end $span $tolerance]
        lappend in [settled_mean $t $vid $end $span $tolerance]
    }
    lassign $out zero1 positive zero2 negative zero3
    lassign $in in_zero1 in_positive in_zero2 in_negative in_zero3
    set swing_out [expr {($positive - 0.5 * ($zero1 + $zero2)) - ($negative - 0.5 * ($zero2 + $zero3))}]
    set swing_in [expr {($in_positive - 0.5 * ($in_zero1 + $in_zero2)) - ($in_negative - 0.5 * ($in_zero2 + $in_zero3))}]
    if {$swing_in == 0.0} {
        error "model: the input did not move"
    }
    return [expr {$swing_out / $swing_in}]
}

# --------------------------------------------------------------------------
# Model sweep
# --------------------------------------------------------------------------

# Gain between the end points of a sweep of {vid vod} rows.
proc model::sweep_gain {rows} {
    if {[llength $rows] < 3} {
        error "model: a sweep needs at least three points"
    }
    lassign [lindex $rows 0] vid_first vod_first
    lassign [lindex $rows end] vid_last vod_last
    if {$vid_last == $vid_first} {
        error "model: the sweep has no input span"
    }
    return [expr {($vod_last - $vod_first) / ($vid_last - $vid_first)}]
}

# Largest distance from the end-point line, in % of the output span.
proc model::sweep_inl {rows} {
    set gain [sweep_gain $rows]
    lassign [lindex $rows 0] vid_first vod_first
    lassign [lindex $rows end] vid_last vod_last
    set span [expr {abs($vod_last - $vod_first)}]
    if {$span == 0.0} {
        error "model: the sweep has no output span"
    }
    set worst 0.0
    foreach row $rows {
        lassign $row vid vod
        set error [expr {abs($vod - ($vod_first + $gain * ($vid - $vid_first)))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst / $span}]
}

# Magnitude of the relative difference of two gains, in %.
proc model::agreement_pct {model_gain transistor_gain} {
    if {$transistor_gain == 0.0} {
        error "model: transistor gain is zero"
    }
    return [expr {100.0 * abs($model_gain / $transistor_gain - 1.0)}]
}

proc model::gain_error_pct {gain} {
    variable ideal_gain
    return [expr {100.0 * abs($gain / $ideal_gain - 1.0)}]
}

# --------------------------------------------------------------------------
# Spectrum of a record
# --------------------------------------------------------------------------

# One-sided density in units per rtHz by Welch's method: Hann windows of
# `length` samples (a power of 2), half overlapped, mean removed from each.
# Returns {frequencies densities} without the DC bin.
proc model::density {samples rate length} {
    package require math::fourier
    if {$length < 8 || ($length & ($length - 1)) != 0} {
        error "model: segment length $length is not a power of 2"
    }
    set count [llength $samples]
    if {$count < $length} {
        error "model: record of $count samples is shorter than one segment of $length"
    }
    set pi [expr {acos(-1)}]
    set window {}
    set window_power 0.0
    for {set index 0} {$index < $length} {incr index} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $length)}]
        lappend window $weight
        set window_power [expr {$window_power + $weight * $weight}]
    }

    set half [expr {$length / 2}]
    set sums [lrepeat $half 0.0]
    set segments 0
    for {set start 0} {$start + $length <= $count} {incr start $half} {
        set segment [lrange $samples $start [expr {$start + $length - 1}]]
        set mean [expr {[tcl::mathop::+ {*}$segment] / double($length)}]
        set weighted {}
        foreach value $segment weight $window {
            lappend weighted [expr {($value - $mean) * $weight}]
        }
        set spectrum [math::fourier::dft $weighted]
        for {set bin 1} {$bin < $half} {incr bin} {
            lassign [lindex $spectrum $bin] re im
            lset sums $bin [expr {[lindex $sums $bin] + $re * $re + $im * $im}]
        }
        incr segments
    }

    set frequencies {}
    set densities {}
    for {set bin 1} {$bin < $half} {incr bin} {
        lappend frequencies [expr {$bin * $rate / double($length)}]
        lappend densities [expr {sqrt(2.0 * [lindex $sums $bin] / ($segments * $rate * $window_power))}]
    }
    return [list $frequencies $densities]
}

# --------------------------------------------------------------------------
# Parameter include
# --------------------------------------------------------------------------

# Order and unit of every parameter that crux_amp reads.
proc model::parameter_names {} {
    return {
        ALPHA_IN      {}      "share of the Cin plate voltage at vg"
        ALPHA_FB      {}      "share of the Cfb plate voltage at vg"
        A0            V/V     "opamp DC gain"
        F_DOMINANT    Hz      "opamp dominant pole"
        F_SECOND      Hz      "opamp second pole"
        GM1           S       "first-stage transconductance"
        GM5           S       "RRL output transconductance"
        RRL_SHARE     {}      "RRL integrator step per demodulated output step"
        VOD_HIGH      V       "highest differential output"
        VOD_LOW       V       "lowest differential output"
        VOUT_CM       V       "output common mode"
        NOISE_DENSITY V/rtHz  "input-referred white floor"
    }
}

proc model::write_params {path params source} {
    set lines {}
    lappend lines "// [string repeat = 74]"
    lappend lines "// [file tail $path] : model parameters, generated"
    lappend lines "// [string repeat = 74]"
    lappend lines ""
    lappend lines "// Written by scripts/model_bench.tcl from the $source. Do not edit."
    lappend lines ""
    foreach {name unit about} [parameter_names] {
        if {![dict exists $params $name]} {
            error "model: parameter $name was not measured"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value]} {
            error "model: parameter $name is no number: $value"
        }
        set label [expr {$unit eq "" ? $about : "$about ($unit)"}]
        lappend lines [format "localparam real %-13s = %.9e;  // %s" $name $value $label]
    }
    lappend lines [format "localparam string %-11s = \"%s\";" PARAM_SOURCE $source]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ==========================================================================
# measure.tcl : waveform measurements for the bench post scripts
# ==========================================================================

namespace eval measure {}

# --------------------------------------------------------------------------
# Input
# --------------------------------------------------------------------------

# Reads a wrdata table written with wr_singlescale and wr_vecnames.
# Returns a dict of column name -> list of numbers.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "measure: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time" && [lindex $names 0] ne "frequency"} {
        error "measure: $path has no time or frequency column"
    }
    set columns [lrepeat [llength $names] {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "measure: $path line $row has [llength $values] fields, expected [llength $names]"
        }
        set index 0
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "measure: $path line $row has a field that is no number: $value"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::read_deck {deck} {
    if {![file readable $deck]} {
        error "measure: no deck $deck"
    }
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    return $text
}

# Run folder, its deck and its data table, for a post script: the folder is
# SIGNOFF_DIR or the first argument.
proc measure::open_run {data} {
    global env argv
    if {[info exists env(SIGNOFF_DIR)]} {
        set run $env(SIGNOFF_DIR)
    } elseif {[llength $argv] == 1} {
        set run [lindex $argv 0]
    } else {
        error "measure: no run folder (SIGNOFF_DIR or one argument)"
    }
    return [list $run [file join $run run.sp] [read_table [file join $run $data]]]
}

# Reads `.param NAME=VALUE` from a deck; SPICE suffixes are understood.
proc measure::deck_param {deck name} {
    set text [read_deck $deck]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.param\\s+(.*)$" $line -> rest]} {
            foreach {all key value} [regexp -all -inline {(\w+)\s*=\s*([^\s]+)} $rest] {
                if {[string equal -nocase $key $name]} {
                    set found $value
                }
            }
        }
    }
    if {$found eq ""} {
        error "measure: $deck has no .param $name"
    }
    return [measure::number $found]
}

proc measure::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower [string trim $text "{}'\""]]
    if {[string is double -strict $lower]} {
        return [expr {double($lower)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])[a-z]*$} $lower -> mantissa suffix]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "measure: not a number: $text"
}

# --------------------------------------------------------------------------
# Time-domain figures
# --------------------------------------------------------------------------

# Running integral of y by the trapezoid rule, one entry per sample.
proc measure::integral {t y} {
    set sum 0.0
    set result [list 0.0]
    foreach time0 [lrange $t 0 end-1] time1 [lrange $t 1 end] value0 [lrange $y 0 end-1] value1 [lrange $y 1 end] {
        set sum [expr {$sum + 0.5 * ($value0 + $value1) * ($time1 - $time0)}]
        lappend result $sum
    }
    return $result
}

# Index of the last sample at or before `at` (t ascending).
proc measure::locate {t at} {
    set low 0
    set high [expr {[llength $t] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $t $middle] <= $at} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Integral from t0 to `at`, from the running integral `area` of y.
proc measure::area_at {t y area at} {
    set index [locate $t $at]
    set time0 [lindex $t $index]
    set value0 [lindex $y $index]
    if {$index + 1 >= [llength $t]} {
        return [lindex $area $index]
    }
    set time1 [lindex $t $index+1]
    set value1 [lindex $y $index+1]
    set span [expr {$at - $time0}]
    set slope [expr {$time1 > $time0 ? ($value1 - $value0) / ($time1 - $time0) : 0.0}]
    return [expr {[lindex $area $index] + $span * ($value0 + 0.5 * $slope * $span)}]
}

proc measure::check_window {t from to} {
    if {$to <= $from} {
        error "measure: empty window $from to $to"
    }
    if {$from < [lindex $t 0] || $to > [lindex $t end]} {
        error "measure: window $from to $to lies outside the data ([lindex $t 0] to [lindex $t end])"
    }
}

# Mean of y over [from, to] by the trapezoid rule.
proc measure::mean {t y from to {area {}}} {
    check_window $t $from $to
    if {$area eq ""} {
        set area [integral $t $y]
    }
    return [expr {([area_at $t $y $area $to] - [area_at $t $y $area $from]) / ($to - $from)}]
}

# Value of y at time `at`, interpolated.
proc measure::value_at {t y at} {
    if {$at < [lindex $t 0] || $at > [lindex $t end]} {
        error "measure: time $at lies outside the data"
    }
    set previous_time [lindex $t 0]
    set previous_value [lindex $y 0]
    foreach time $t value $y {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $y end]
}

# First time after `after` at which y crosses `level` going `rise` or `fall`.
proc measure::crossing {t y level direction after} {
    set previous_time {}
    set previous_value {}
    foreach time $t value $y {
        if {$previous_time ne "" && $time > $after} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    error "measure: no $direction crossing of $level after $after"
}

# Settling of the running mean over one chopping period. The mean is taken over
# [t - period/2, t + period/2] on a grid of `step`; returns the first grid time
# after which every mean stays within `tolerance` of `final`, counted from `start`.
# The means of at least one whole period before the last must agree too.
proc measure::settling {t y start stop period final tolerance {step 0}} {
    if {$step <= 0} {
        set step [expr {$period / 20.0}]
    }
    set first [expr {$start + $period / 2.0}]
    set last [expr {$stop - $period / 2.0}]
    if {$last <= $first} {
        error "measure: settling window too short"
    }
    set area [integral $t $y]
    set settled {}
    set count [expr {int(floor(($last - $first) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set centre [expr {$first + $index * $step}]
        set average [mean $t $y [expr {$centre - $period / 2.0}] [expr {$centre + $period / 2.0}] $area]
        if {abs($average - $final) > $tolerance} {
            set settled {}
        } elseif {$settled eq ""} {
            set settled $centre
        }
    }
    # A trace that only meets `final` in its own last period never settled.
    if {$settled eq "" || $settled > $stop - 1.5 * $period} {
        error "measure: never settled within $tolerance of $final"
    }
    return [expr {$settled - $start}]
}

# Amplitude of the component at `frequency` over [from, to], which should span
# whole periods.
proc measure::tone {t y frequency from to} {
    set pi [expr {acos(-1)}]
    set omega [expr {2.0 * $pi * $frequency}]
    set cosine {}
    set sine {}
    foreach time $t value $y {
        lappend cosine [expr {$value * cos($omega * $time)}]
        lappend sine [expr {$value * sin($omega * $time)}]
    }
    set in_phase [expr {2.0 * [mean $t $cosine $from $to]}]
    set quadrature [expr {2.0 * [mean $t $sine $from $to]}]
    return [expr {hypot($in_phase, $quadrature)}]
}

# --------------------------------------------------------------------------
# Settled state
# --------------------------------------------------------------------------

# Latest time `origin + k * period` (k >= 1) that is not after `limit`.
proc measure::aligned_end {origin period limit} {
    set count [expr {int(floor(($limit - $origin) / $period + 1e-9))}]
    if {$count < 1} {
        error "measure: no whole period between $origin and $limit"
    }
    return [expr {$origin + $count * $period}]
}

# Mean of the period that ends at `end`, once it agrees with the period before
# within `tolerance`. A plateau that still moves is an error, never a figure.
proc measure::plateau {t y end period tolerance {area {}}} {
    if {$area eq ""} {
        set area [integral $t $y]
    }
    set last [mean $t $y [expr {$end - $period}] $end $area]
    set before [mean $t $y [expr {$end - 2.0 * $period}] [expr {$end - $period}] $area]
    if {abs($last - $before) > $tolerance} {
        error [format "measure: plateau ending at %.6g s still moves by %.4g (tolerance %.4g)" \
            $end [expr {$last - $before}] $tolerance]
    }
    return $last
}

# Peak of the pattern of the first two chopping harmonics over [from, to],
# taken as the sum of their amplitudes.
proc measure::ripple_peak {t y frequency from to} {
    return [expr {[tone $t $y $frequency $from $to] + [tone $t $y [expr {2.0 * $frequency}] $from $to]}]
}

# Time at which a logic level rises after `after` and then stays high to the end.
proc measure::rises_once {t y level after} {
    set time [crossing $t $y $level rise $after]
    if {![catch {crossing $t $y $level fall $time}]} {
        error "measure: the level rises at $time and falls again"
    }
    return $time
}

# Time at which a reset falls after `after`; a second rise later is an error.
proc measure::single_release {t y level after} {
    set time [crossing $t $y $level fall $after]
    if {![catch {crossing $t $y $level rise $time} again]} {
        error "measure: a second reset rises at $again"
    }
    return $time
}

# --------------------------------------------------------------------------
# Output
# --------------------------------------------------------------------------

# Runs the body of a post script. An error prints its message alone on
# stderr and exits 1, so that the run's log names the check that failed.
proc measure::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $::argv0]: $message"
        exit 1
    }
}

proc measure::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# --------------------------------------------------------------------------
# Frequency-domain figures
# --------------------------------------------------------------------------

# Phase margin of a loop gain given as lists of frequency, real and imaginary
# parts of T (negative feedback: T is positive and real at low frequency).
# Returns {margin_deg crossover_hz}; a gain that rises above 1 again after
# the crossover is an error.
proc measure::phase_margin {frequency real imaginary} {
    set pi [expr {acos(-1)}]
    set previous_magnitude {}
    set previous_phase {}
    set previous_frequency {}
    set unwrapped 0.0
    foreach f $frequency re $real im $imaginary {
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase eq ""} {
            if {$re <= 0 || $magnitude <= 1.0} {
                error "measure: loop gain is not positive and above 1 at the first frequency"
            }
            set unwrapped $phase
        } else {
            set delta [expr {$phase - $previous_phase}]
            set delta [expr {$delta - 360.0 * round($delta / 360.0)}]
            set unwrapped [expr {$unwrapped + $delta}]
        }
        if {[info exists crossover]} {
            if {$magnitude >= 1.0} {
                error "measure: loop gain returns above 1 at $f Hz, after the crossover at $crossover Hz"
            }
        } elseif {$previous_magnitude ne "" && $previous_magnitude >= 1.0 && $magnitude < 1.0} {
            set share [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set crossover [expr {exp(log($previous_frequency) + $share * (log($f) - log($previous_frequency)))}]
            set phase_at [expr {$previous_unwrapped + $share * ($unwrapped - $previous_unwrapped)}]
            set margin [expr {180.0 + $phase_at}]
        }
        set previous_magnitude $magnitude
        set previous_phase $phase
        set previous_unwrapped $unwrapped
        set previous_frequency $f
    }
    if {![info exists crossover]} {
        error "measure: loop gain never falls below 1"
    }
    if {$margin > 180.0} {
        error "measure: the phase at the crossover lies above the phase at DC, so the loop is not the one probed"
    }
    return [list $margin $crossover]
}

# RMS mean of a noise density over [low, high], by power.
proc measure::band_density {frequency density low high} {
    set power 0.0
    set width 0.0
    foreach f0 [lrange $frequency 0 end-1] f1 [lrange $frequency 1 end] d0 [lrange $density 0 end-1] d1 [lrange $density 1 end] {
        set left [expr {max($f0, $low)}]
        set right [expr {min($f1, $high)}]
        if {$right > $left} {
            set power [expr {$power + 0.5 * ($d0 * $d0 + $d1 * $d1) * ($right - $left)}]
            set width [expr {$width + $right - $left}]
        }
    }
    if {$width < 0.99 * ($high - $low)} {
        error "measure: the spectrum does not span $low to $high Hz"
    }
    return [expr {sqrt($power / $width)}]
}

# --------------------------------------------------------------------------
# Operating points
# --------------------------------------------------------------------------

# Reads `name = value` lines (ngspice print redirected to a file).
proc measure::read_values {path} {
    if {![file readable $path]} {
        error "measure: no value file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "measure: $path has a line that is no value: $line"
        }
        dict set values $name $value
    }
    return $values
}

# Switch bias check of the held chopper. Every on-switch needs Vgs above
# Vth + 0.3 V and every off-switch Vgs below 0.1 V. Names in `values`:
# vgs_on_NAME with vth_on_NAME, and vgs_off_NAME. Returns the smallest margin in V.
proc measure::switch_margin {values} {
    set margins {}
    dict for {name value} $values {
        if {[regexp {^vgs_on_(.+)$} $name -> switch]} {
            if {![dict exists $values vth_on_$switch]} {
                error "measure: no vth_on_$switch for $name"
            }
            lappend margins [expr {$value - [dict get $values vth_on_$switch] - 0.3}]
        } elseif {[regexp {^vgs_off_(.+)$} $name]} {
            lappend margins [expr {0.1 - $value}]
        }
    }
    if {[llength $margins] == 0} {
        error "measure: no switch operating point given"
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Temperature of a deck from its `.temp` line, in C.
proc measure::deck_temp {deck} {
    set text [read_deck $deck]
    if {![regexp -nocase -line {^\.temp\s+(\S+)} $text -> value]} {
        error "measure: $deck has no .temp line"
    }
    return [measure::number $value]
}

# --------------------------------------------------------------------------
# Restarts and recovery
# --------------------------------------------------------------------------

# Every time in (from, to] at which y crosses `level` going `rise` or `fall`.
proc measure::crossings {t y level direction from to} {
    if {$direction ni {rise fall}} {
        error "measure: crossing direction must be rise or fall, not $direction"
    }
    if {[llength $t] != [llength $y] || [llength $t] < 2} {
        error "measure: crossings need equal time and value lists of two samples or more"
    }
    set times {}
    set previous_time {}
    set previous_value {}
    foreach time $t value $y {
        if {$previous_time ne "" && $time > $from} {
            set up [expr {$previous_value < $level && $value >= $level}]
            set down [expr {$previous_value > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
                if {$at > $to} {
                    break
                }
                if {$at > $from} {
                    lappend times $at
                }
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $times
}

# Distance of `value` from `reference` in percent of `full_scale`.
proc measure::scale_error_pct {value reference full_scale} {
    if {$full_scale <= 0} {
        error "measure: full scale must be positive, not $full_scale"
    }
    return [expr {100.0 * abs($value - $reference) / $full_scale}]
}

# Largest |y| among the samples in [from, to].
proc measure::peak_magnitude {t y from to} {
    check_window $t $from $to
    set peak {}
    foreach time $t value $y {
        if {$time >= $from && $time <= $to && ($peak eq "" || abs($value) > $peak)} {
            set peak [expr {abs($value)}]
        }
    }
    if {$peak eq ""} {
        error "measure: no sample between $from and $to"
    }
    return $peak
}

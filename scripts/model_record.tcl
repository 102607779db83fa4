# ==========================================================================
# model_record.tcl : one-second model record, spectrum and its record
# ==========================================================================

source [file join [file dirname [info script]] model_measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# --------------------------------------------------------------------------
# Settings
# --------------------------------------------------------------------------

# The first-stage offset exercises the RRL; 1 mV is the offset of the rrl bench.
set settings {
    offset      10e-3
    amplitude   5e-3
    frequency   50.0
    seconds     1.0
    vos1        1e-3
    rate        100e3
    segment     16384
    low         1e3
    high        10e3
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# --------------------------------------------------------------------------
# Record
# --------------------------------------------------------------------------

measure::run {
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/model_record.tcl RUN_FOLDER (the tt run of the model bench)"
    }
    set run [file normalize [lindex $argv 0]]
    set generated [file join $run crux_amp_params.svh]
    if {![file readable $generated]} {
        error "model: no parameter include in $run"
    }

    # The tt parameters become the committed include.
    file copy -force $generated [file join $root model crux_amp_params.svh]
    set bench [measure::read_values [file join $run command.log]]
    foreach name {gain_agree_pct gain_err_pct inl_pct floor_nv} {
        if {![dict exists $bench $name]} {
            error "model: the model bench run in $run printed no $name"
        }
    }

    set work [file join $run record]
    file mkdir $work
    set image [file join $work record.vvp]
    set sources [list [file join $root model model_tb.sv] [file join $root model crux_shunt.sv] \
        [file join $root model crux_amp.sv] [file join $root rtl seq.sv]]
    exec iverilog -g2012 -I [file join $root model] -s model_tb -o $image \
        -Pmodel_tb.NOISE=1 -Pmodel_tb.VOS1=[dict get $settings vos1] {*}$sources 2>@1
    set data [file join $work record.txt]
    set message [exec vvp -n $image +mode=record +out=$data \
        +offset=[dict get $settings offset] +amplitude=[dict get $settings amplitude] \
        +frequency=[dict get $settings frequency] +seconds=[dict get $settings seconds] 2>@1]
    if {![string match "*model_tb: done*" $message]} {
        error "model: record run failed: $message"
    }

    # ----------------------------------------------------------------------
    # Figures
    # ----------------------------------------------------------------------

    set rows [model::read_rows $data 3]
    set time {}
    set output {}
    foreach row $rows {
        lappend time [lindex $row 0]
        lappend output [lindex $row 2]
    }
    set expected [expr {int(round([dict get $settings seconds] * [dict get $settings rate]))}]
    if {[llength $rows] != $expected} {
        error "model: record holds [llength $rows] samples, expected $expected"
    }

    set stop [expr {[lindex $time end] + 1.0 / [dict get $settings rate]}]
    lappend time $stop
    lappend output [lindex $output end]
    set tone [measure::tone $time $output [dict get $settings frequency] 0.0 $stop]
    set mean [measure::mean $time $output 0.0 $stop]
    set tone_gain [expr {$tone / [dict get $settings amplitude]}]
    set dc_gain [expr {$mean / [dict get $settings offset]}]

    lassign [model::density [lrange $output 0 end-1] [dict get $settings rate] [dict get $settings segment]] \
        frequencies densities
    set input_densities {}
    foreach value $densities {
        lappend input_densities [expr {$value / $tone_gain}]
    }
    set floor [measure::band_density $frequencies $input_densities [dict get $settings low] [dict get $settings high]]
    set parameter [dict get $bench floor_nv]

    set figures [dict create \
        dc_gain $dc_gain tone_gain $tone_gain floor_nv [expr {1e9 * $floor}] parameter_nv $parameter]
    dict for {name value} $figures {
        measure::figure $name $value
    }

    # ----------------------------------------------------------------------
    # Spectrum plot
    # ----------------------------------------------------------------------

    set table [file join $work spectrum.dat]
    set lines {}
    foreach frequency $frequencies value $input_densities {
        lappend lines "$frequency [expr {1e9 * $value}]"
    }
    write_file $table "[join $lines \n]\n"

    set plot [file join $root doc model_spectrum.png]
    set script [join [list \
        "set terminal png size 640,400" \
        "set output '$plot'" \
        "set logscale xy" \
        "set grid" \
        "set xlabel 'Frequency (Hz)'" \
        "set ylabel 'Input-referred density (nV/rtHz)'" \
        "set xrange \[6:50000\]" \
        "set key top right" \
        "plot '$table' using 1:2 with lines title 'model record, tt', [expr {1e9 * $floor}] with lines dashtype 2 title 'floor 1 to 10 kHz'"] \n]
    write_file [file join $work spectrum.gp] "$script\n"
    exec gnuplot [file join $work spectrum.gp] 2>@1

    # ----------------------------------------------------------------------
    # Record document
    # ----------------------------------------------------------------------

    set source [string map [list "$root/" ""] $run]
    set seconds [format %g [dict get $settings seconds]]
    set offset_mv [format %g [expr {1e3 * [dict get $settings offset]}]]
    set amplitude_mv [format %g [expr {1e3 * [dict get $settings amplitude]}]]
    set tone_hz [format %g [dict get $settings frequency]]
    set vos1_mv [format %g [expr {1e3 * [dict get $settings vos1]}]]
    set rows_text [join [list \
        [format "%-48s  %s" "DC gain, output mean over input DC" "[format %.5f $dc_gain] V/V"] \
        [format "%-48s  %s" "Gain at $tone_hz Hz" "[format %.5f $tone_gain] V/V"] \
        [format "%-48s  %s" "Input-referred floor, 1 to 10 kHz" "[format %.1f [expr {1e9 * $floor}]] nV/rtHz"] \
        [format "%-48s  %s" "Noise parameter of the model" "[format %.1f $parameter] nV/rtHz"]] \n]
    set text [subst -nocommands {.. ==========================================================================
.. model_record.rst : one-second record of the real-number model
.. ==========================================================================

.. Generated by scripts/model_record.tcl (make model); do not edit.

==========================
crux-shunt model record
==========================

1. Record
=========

The real-number model (``model/crux_shunt.sv``) was run for $seconds s in Icarus
with its parameters from the block simulations of the model bench at tt (schematic), read from
``$source``. The input is a telemetry-like signal of $offset_mv mV DC plus a
$amplitude_mv mV sine at $tone_hz Hz, with the input noise on and a first-stage offset of $vos1_mv mV
for the RRL to cancel. The output is read as one mean per chopping period.

2. Results
==========

The table below lists the figures of the record. Every figure is from the model.

================================================  ===============
Figure                                            Value
================================================  ===============
$rows_text
================================================  ===============

The spectrum of the record, referred to the input, is shown below. The model injects a white
input noise at the estimated floor, so the record shows no flicker noise and no chopping ripple.

.. image:: model_spectrum.png

3. Model bench at tt
====================

The table below lists what the model bench printed for the run that supplied the parameters. The
figures down to ``vod_low_v`` are parameters from the block simulations (schematic),
``transistor_gain`` is the held transistor loop (schematic), and the rest come from the model.

================================  ===============
Figure                            Value
================================  ===============
}]
    dict for {name value} $bench {
        append text [format "%-32s  %s\n" ``$name`` $value]
    }
    append text "================================  ===============\n"
    write_file [file join $root doc model_record.rst] $text
}

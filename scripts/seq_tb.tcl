# ==========================================================================
# seq_tb.tcl : sequencer testbench and reset test in Icarus
# ==========================================================================

namespace eval seq_tb {}

# --------------------------------------------------------------------------
# Output parsing
# --------------------------------------------------------------------------

# The one value printed as "name = N", a count.
proc seq_tb::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no $name line in the simulation output"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is digit -strict $value]} {
        error "unreadable $name value: $value"
    }
    return [scan $value %d]
}

# Instance name of seq inside the model's top, for the hierarchical paths.
proc seq_tb::instance_name {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set names [regexp -all -inline {\mseq\s+(?:#\s*\([^;]*?\)\s*)?([A-Za-z_]\w*)\s*\(} $text]
    if {[llength $names] != 2} {
        error "expected one instance of seq in the model top, found [expr {[llength $names] / 2}]"
    }
    return [lindex $names 1]
}

# --------------------------------------------------------------------------
# Compile and run
# --------------------------------------------------------------------------

proc seq_tb::read_file {path} {
    if {![file readable $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc seq_tb::simulate {root work top bench instance} {
    set model_files {}
    foreach path [lsort [glob -nocomplain -directory [file join $root model] *.sv]] {
        if {![string match *_tb.sv $path]} {
            lappend model_files $path
        }
    }
    set sources [list [file join $root rtl $bench] [file join $root rtl seq.sv] {*}$model_files]
    set image [file join $work $top.vvp]
    set command [list iverilog -g2012 -DSEQ_INST=$instance -I [file join $root model] \
        -s $top -o $image {*}$sources]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "compilation of $top failed:\n$message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        error "simulation of $top failed:\n$output"
    }
    set log [open [file join $work $top.log] w]
    puts $log $output
    close $log
    return $output
}

proc seq_tb::run {root work} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    file mkdir $work
    set instance [instance_name [read_file [file join $root model crux_shunt.sv]]]

    set output [simulate $root $work seq_tb seq_tb.sv $instance]
    foreach line [split $output \n] {
        if {[string match FAIL* $line]} {
            puts stderr $line
        }
    }
    if {[figure $output checks] == 0} {
        error "the testbench made no checks"
    }
    set failures [figure $output failures]

    set output [simulate $root $work seq_reset_tb seq_reset_tb.sv $instance]
    set unknown [figure $output reset_x]

    return [list failures $failures reset_x $unknown]
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set work $::env(SIGNOFF_DIR)
    } else {
        set work [file join $root build seq_tb]
    }
    if {[catch {seq_tb::run $root $work} figures]} {
        puts stderr "seq_tb: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

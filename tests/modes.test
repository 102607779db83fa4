# ==========================================================================
# modes.test : the mode-change record on synthetic runs
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set here    [file dirname [file normalize [info script]]]
set script  [file join $here .. scripts record_modes.tcl]
set root    [file join [temporaryDirectory] modes_runs]

# One run folder under spec/mode_NAME/tt, sampled every 100 ns.
proc make_mode {runs name params stop columns} {
    set folder [file join $runs spec mode_$name tt]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* synthetic run\n.temp 27\n.param vdd=1.8"
    dict for {key value} $params {
        puts $channel ".param $key=$value"
    }
    close $channel
    set channel [open [file join $folder modes.dat] w]
    puts $channel " time [join [dict keys $columns] { }]"
    set count [expr {int(round($stop / 100e-9))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 100e-9}]
        set row [list $time]
        foreach expression [dict values $columns] {
            lappend row [expr $expression]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

# READY back `again` after the 1 us pulse, output 0.2 mV off once settled.
proc pd_columns {again} {
    set back [expr {111.05e-6 + $again}]
    return [dict create \
        vout "\$time < 110.05e-6 ? 0.6 : (\$time < 180.05e-6 ? 0.0 : 0.6002)" \
        v(ready) "(\$time > 95.05e-6 && \$time < 110.05e-6) || \$time > $back ? 1.8 : 0.0" \
        rst_bias "\$time < 30.05e-6 || (\$time > 110.05e-6 && \$time < 135.05e-6) ? 1.8 : 0.0" \
        vg_cm "0.0"]
}

set pd_params {t_release 2u t_event 110u t_end 111u t_stop 235u}
# CLK stopped from 113.5 to 133.5 us, the output drifting by 0.5 mV/us
set clock_params {t_release 2u t_event 113.525u t_end 133.525u t_stop 265u}
set clock_drift "(\$time < 113.55e-6 ? 0.6 : (\$time < 150.05e-6 ? 0.6 + 500.0 * (\$time - 113.55e-6) : (\$time < 200.05e-6 ? 0.0 : 0.6002)))"
set clock_columns [dict create \
    vout $clock_drift \
    v(ready) "\$time > 95.05e-6 ? 1.8 : 0.0" \
    rst_bias "\$time < 30.05e-6 ? 1.8 : 0.0" \
    vg_cm "0.0"]

# READY down `fall` after the stop and up again at 240 us
proc clock_columns {fall} {
    set down [expr {113.55e-6 + $fall}]
    return [dict create \
        vout $::clock_drift \
        v(ready) "(\$time > 95.05e-6 && \$time < $down) || \$time > 240.05e-6 ? 1.8 : 0.0" \
        rst_bias "\$time < 30.05e-6 || (\$time > $down && \$time < 160.05e-6) ? 1.8 : 0.0" \
        vg_cm "0.0"]
}

# 300 mV overload from 110 to 210 us, restart until READY at 320 us
set overload_params {t_release 2u t_event 110u t_end 210u t_stop 360u}
proc overload_columns {ready} {
    return [dict create \
        vout "\$time < 110.05e-6 ? 0.6 : (\$time < 210.05e-6 ? 1.5 : (\$time < 280.05e-6 ? 0.0 : 0.6002))" \
        v(ready) $ready \
        rst_bias "\$time < 30.05e-6 || (\$time > 112.05e-6 && \$time < 235.05e-6) ? 1.8 : 0.0" \
        vg_cm "0.0"]
}

proc record {runs} {
    set output [file join $runs modes.rst]
    set code [catch {exec [info nameofexecutable] $::script $runs $output 2>@1} message]
    set channel [open $output r]
    set text [read $channel]
    close $channel
    # the first match is the header row
    set results {}
    foreach {all mode verdict} [regexp -all -inline {\* - (\w+)\n(?:     - [^\n]*\n){3}     - ([^\n]+)\n} $text] {
        lappend results $mode $verdict
    }
    return [list $code [lrange $results 2 end]]
}

test modes-verdicts {a clean pulse passes, READY high on a stopped clock fails and absent runs fail the script} -setup {
    file delete -force $root
    make_mode $root pd_short $pd_params 235e-6 [pd_columns 94e-6]
    make_mode $root clock_stop $clock_params 265e-6 $clock_columns
} -body {
    record $root
} -cleanup {
    file delete -force $root
} -result {1 {pd_short pass pd_long {not run} supply_ramp {not run} cm_small {not run} cm_ramp {not run} overload {not run} overload_transistor {not run} clock_stop fail}}

test modes-early-ready {READY back 50 us after a pulse fails the mode} -setup {
    file delete -force $root
    make_mode $root pd_short $pd_params 235e-6 [pd_columns 50e-6]
} -body {
    lrange [lindex [record $root] 1] 0 1
} -cleanup {
    file delete -force $root
} -result {pd_short fail}

test modes-garbled {a run whose table holds no number fails the mode} -setup {
    file delete -force $root
    make_mode $root pd_short $pd_params 235e-6 [pd_columns 94e-6]
    file copy -force [file join $here cases cm_step_garbled.dat] [file join $root spec mode_pd_short tt modes.dat]
} -body {
    set result [record $root]
    list [lindex $result 0] [lrange [lindex $result 1] 0 1]
} -cleanup {
    file delete -force $root
} -result {1 {pd_short fail}}

# supply up at 20 us, rst_bias released at 40 us, READY at 107.5 us on a
# settled output
set ramp_params {t_release 2u t_event 0 t_end 20u t_stop 145u}
set ramp_columns [dict create \
    vout "\$time < 40.05e-6 ? 0.0 : 0.6" \
    v(ready) "\$time > 107.55e-6 ? 1.8 : 0.0" \
    rst_bias "\$time > 1.05e-6 && \$time < 40.05e-6 ? 1.8 : 0.0" \
    vg_cm "0.0"]

test modes-supply-ramp {one reset and a settled READY after a supply ramp} -setup {
    file delete -force $root
    make_mode $root supply_ramp $ramp_params 145e-6 $ramp_columns
} -body {
    lrange [lindex [record $root] 1] 4 5
} -cleanup {
    file delete -force $root
} -result {supply_ramp pass}

test modes-supply-ramp-short {a reset released 10 us after the ramp fails} -setup {
    file delete -force $root
    dict set ramp_columns rst_bias "\$time > 1.05e-6 && \$time < 30.05e-6 ? 1.8 : 0.0"
    make_mode $root supply_ramp $ramp_params 145e-6 $ramp_columns
} -body {
    lrange [lindex [record $root] 1] 4 5
} -cleanup {
    file delete -force $root
} -result {supply_ramp fail}

test modes-clock-stop {READY down 3 us after CLK stops and settled after it returns passes} -setup {
    file delete -force $root
    make_mode $root clock_stop $clock_params 265e-6 [clock_columns 3e-6]
} -body {
    lrange [lindex [record $root] 1] 14 15
} -cleanup {
    file delete -force $root
} -result {clock_stop pass}

test modes-clock-stop-late {READY down 12 us after CLK stops, with the output 3 mV off, fails} -setup {
    file delete -force $root
    make_mode $root clock_stop $clock_params 265e-6 [clock_columns 12e-6]
} -body {
    lrange [lindex [record $root] 1] 14 15
} -cleanup {
    file delete -force $root
} -result {clock_stop fail}

test modes-overload {READY low through the overload and settled when it rises passes} -setup {
    file delete -force $root
    make_mode $root overload $overload_params 360e-6 \
        [overload_columns "(\$time > 95.05e-6 && \$time < 112.05e-6) || \$time > 320.05e-6 ? 1.8 : 0.0"]
} -body {
    lrange [lindex [record $root] 1] 10 11
} -cleanup {
    file delete -force $root
} -result {overload pass}

test modes-overload-ready {READY high through the overload fails} -setup {
    file delete -force $root
    make_mode $root overload $overload_params 360e-6 [overload_columns "\$time > 95.05e-6 ? 1.8 : 0.0"]
} -body {
    lrange [lindex [record $root] 1] 10 11
} -cleanup {
    file delete -force $root
} -result {overload fail}

test modes-overload-early {READY back at 230 us while the output is still off fails} -setup {
    file delete -force $root
    make_mode $root overload $overload_params 360e-6 \
        [overload_columns "(\$time > 95.05e-6 && \$time < 112.05e-6) || \$time > 230.05e-6 ? 1.8 : 0.0"]
} -body {
    lrange [lindex [record $root] 1] 10 11
} -cleanup {
    file delete -force $root
} -result {overload fail}

test modes-usage {no arguments fail} -body {
    exec [info nameofexecutable] $script
} -returnCodes error -match glob -result {*usage*}

cleanupTests

# ==========================================================================
# post.test : bench post scripts on synthetic runs
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

set scripts [file normalize [file join [file dirname [info script]] .. scripts]]
set pi [expr {acos(-1)}]
set folders {dc_empty loop_known noise_known}

# --------------------------------------------------------------------------
# Synthetic run folders
# --------------------------------------------------------------------------

# A run folder holds run.sp with the deck's parameters and one data table
# whose columns are given as name {expression of $time}.
proc make_run {name params data stop step columns} {
    lappend ::folders $name
    set folder [file join [temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* synthetic run\n.temp 27\n.param vdd=1.8"
    dict for {key value} $params {
        puts $channel ".param $key=$value"
    }
    close $channel
    set channel [open [file join $folder $data] w]
    puts $channel " time [join [dict keys $columns] { }]"
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set row [list $time]
        foreach expression [dict values $columns] {
            lappend row [expr $expression]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $folder
}

proc post {script folder} {
    set output [exec [info nameofexecutable] [file join $::scripts $script] $folder 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

proc figure {figures name {format %.3f}} {
    format $format [dict get $figures $name]
}

# dc: READY at 101 us, 20 V/V, offset and ripple per plateau
proc dc_columns {offset_out gain ripple_zero ripple_step {drift 0.0} {second_reset 0}} {
    set input "(\$time < 118e-6 ? 0.0 : (\$time < 158e-6 ? 30e-3 : -30e-3))"
    set ripple "(\$time < 118e-6 ? $ripple_zero : $ripple_step)"
    return [dict create \
        vout "$offset_out + $gain * $input + $ripple * cos(2 * $::pi * 1e5 * \$time) + $drift * \$time" \
        v(ready) "\$time > 101e-6 ? 1.8 : 0.0" \
        rst_bias "\$time < 30e-6 || ($second_reset && \$time > 150e-6 && \$time < 152e-6) ? 1.8 : 0.0"]
}

set dc_params {vcm 2.5 vfs 30m t_release 2u t_plus 118u t_minus 158u t_stop 208u}

# --------------------------------------------------------------------------
# post_dc
# --------------------------------------------------------------------------

test post-dc-figures {offset, gain error and ripple of a known plateau set} -body {
    set run [make_run dc_known $dc_params dc.dat 208e-6 50e-9 [dc_columns 0.8e-3 19.9 2e-3 1e-3]]
    set figures [post post_dc.tcl $run]
    list [figure $figures offset_uv %.2f] [figure $figures gain_err_pct %.3f] \
         [figure $figures ripple_mv %.3f] [figure $figures ready_us %.1f]
} -result {40.00 0.500 2.000 99.0}

test post-dc-ripple-order {the largest ripple is found after the step too} -body {
    set run [make_run dc_order $dc_params dc.dat 208e-6 50e-9 [dc_columns -0.8e-3 20.1 1e-3 3e-3]]
    set figures [post post_dc.tcl $run]
    list [figure $figures offset_signed_uv %.2f] [figure $figures gain_err_pct %.3f] [figure $figures ripple_mv %.3f]
} -result {-40.00 0.500 3.000}

test post-dc-drift {a plateau that still moves fails the run} -body {
    set run [make_run dc_drift $dc_params dc.dat 208e-6 50e-9 [dc_columns 0.8e-3 20.0 1e-3 1e-3 20.0]]
    post post_dc.tcl $run
} -returnCodes error -match glob -result {*still moves*}

test post-dc-second-reset {a second reset fails the run} -body {
    set run [make_run dc_reset $dc_params dc.dat 208e-6 50e-9 [dc_columns 0.8e-3 20.0 1e-3 1e-3 0.0 1]]
    post post_dc.tcl $run
} -returnCodes error -match glob -result {*second reset*}

test post-dc-no-ready {a run in which READY never rises fails} -body {
    set columns [dc_columns 0.8e-3 20.0 1e-3 1e-3]
    dict set columns v(ready) 0.0
    set run [make_run dc_noready $dc_params dc.dat 208e-6 50e-9 $columns]
    post post_dc.tcl $run
} -returnCodes error -match glob -result {*no rise crossing*}

test post-dc-missing {a run without its data fails} -body {
    set folder [file join [temporaryDirectory] dc_empty]
    file mkdir $folder
    post post_dc.tcl $folder
} -returnCodes error -match glob -result {*no data file*}

# --------------------------------------------------------------------------
# post_wake
# --------------------------------------------------------------------------

# release at 20 us, analog reset released at 30 us, output settles with
# 5 us from there, READY at 121 us
proc wake_columns {{ready_fall 0}} {
    return [dict create \
        vout "\$time < 30e-6 ? 0.0 : 0.6 * (1 - exp(-(\$time - 30e-6) / 5e-6))" \
        vocm "0.9" \
        v(ready) "\$time > 121e-6 && !($ready_fall && \$time > 140e-6) ? 1.8 : 0.0" \
        isup "\$time < 20.2e-6 ? 50e-9 : 55e-6 + 20e-6 * (fmod(\$time, 625e-9) < 10e-9)" \
        vgdiff "\$time < 30e-6 ? 0.0 : 1e-3" \
        rst_bias "\$time > 21e-6 && \$time < 30e-6 ? 1.8 : 0.0" \
        rst "\$time < 30e-6 ? 1.8 : 0.0"]
}

set wake_params {vcm 2.5 vin 30m t_release 20u t_stop 148u}

test post-wake-figures {wake-up time from the release, READY error and currents} -body {
    set run [make_run wake_known $wake_params wake.dat 148e-6 5e-9 [wake_columns]]
    set figures [post post_wake.tcl $run]
    list [figure $figures wake_us %.0f] [figure $figures ready_us %.1f] [figure $figures ready_err_uv %.2f] \
         [figure $figures idd_ua %.1f] [figure $figures ipd_na %.1f] [figure $figures vg_first_mv %.2f]
} -result {46 101.0 0.00 55.3 50.0 1.00}

test post-wake-ready-falls {READY that falls again fails the run} -body {
    set run [make_run wake_fall $wake_params wake.dat 148e-6 5e-9 [wake_columns 1]]
    post post_wake.tcl $run
} -returnCodes error -match glob -result {*falls again*}

test post-wake-never {an output that never settles fails the run} -body {
    set columns [wake_columns]
    dict set columns vout "\$time < 30e-6 ? 0.0 : 0.6 * (\$time - 30e-6) / 100e-6"
    set run [make_run wake_never $wake_params wake.dat 148e-6 5e-9 $columns]
    post post_wake.tcl $run
} -returnCodes error -match glob -result {*still moves*}

# --------------------------------------------------------------------------
# post_cmrr and post_typ
# --------------------------------------------------------------------------

proc cmrr_columns {low high} {
    return [dict create \
        vout "\$time < 132e-6 ? $low : $high" \
        v(ready) "(\$time > 101e-6 && \$time < 118e-6) || \$time > 231e-6 ? 1.8 : 0.0" \
        rst_bias "(\$time > 3e-6 && \$time < 30e-6) || (\$time > 133e-6 && \$time < 160e-6) ? 1.8 : 0.0"]
}

set cmrr_params {vcm_low 0 vcm_high 5 t_release 2u t_first 118u t_ramp 120u t_second 132u t_stop 246u}

test post-cmrr-figure {a 50 uV input shift over 5 V is 100 dB} -body {
    set run [make_run cmrr_known $cmrr_params cmrr.dat 246e-6 50e-9 [cmrr_columns 0.2e-3 1.2e-3]]
    set figures [post post_cmrr.tcl $run]
    list [figure $figures cmrr_db %.2f] [figure $figures cm_shift_uv %.2f]
} -result {100.00 50.00}

test post-cmrr-sign {a shift of the other sign gives the same CMRR} -body {
    set run [make_run cmrr_sign $cmrr_params cmrr.dat 246e-6 50e-9 [cmrr_columns 1.2e-3 0.2e-3]]
    set figures [post post_cmrr.tcl $run]
    list [figure $figures cmrr_db %.2f] [figure $figures cm_shift_uv %.2f]
} -result {100.00 -50.00}

test post-typ-gain {a 20 mV step to 0.4 V is a gain of 20} -body {
    set params {vcm 2.5 vstep 20m t_release 2u t_step 118u t_stop 150u}
    set columns [dict create \
        vout "0.1 + (\$time < 118e-6 ? 0.0 : 0.4 * (1 - exp(-(\$time - 118e-6) / 0.2e-6)))" \
        v(ready) "\$time > 101e-6 ? 1.8 : 0.0"]
    set run [make_run typ_known $params typ.dat 150e-6 20e-9 $columns]
    figure [post post_typ.tcl $run] step_gain %.3f
} -result 20.000

# --------------------------------------------------------------------------
# post_loop and post_noise
# --------------------------------------------------------------------------

# Two-pole loop gain, 1000 at DC, poles at 100 Hz and at the crossover
proc write_loop {folder file second_pole} {
    set channel [open [file join $folder $file] w]
    puts $channel " frequency tre tim"
    for {set index 0} {$index <= 140} {incr index} {
        set f [expr {10.0 * pow(10.0, $index / 20.0)}]
        set a [expr {$f / 100.0}]
        set b [expr {$f / $second_pole}]
        # 1000 / ((1 + ja)(1 + jb))
        set re [expr {1.0 - $a * $b}]
        set im [expr {$a + $b}]
        set d [expr {$re * $re + $im * $im}]
        puts $channel " $f [expr {1000.0 * $re / $d}] [expr {-1000.0 * $im / $d}]"
    }
    close $channel
}

test post-loop-figures {each loop gives its own margin} -body {
    set folder [file join [temporaryDirectory] loop_known]
    file delete -force $folder
    file mkdir $folder
    write_loop $folder loop_diff.dat 1e9
    write_loop $folder loop_cm.dat 78.6e3
    write_loop $folder loop_cm1.dat 1e9
    set channel [open [file join $folder op.txt] w]
    puts $channel "vgs_on_p1 = 1.5\nvth_on_p1 = 0.8\nvgs_on_n1 = 1.3\nvth_on_n1 = 0.8"
    close $channel
    set channel [open [file join $folder dc.txt] w]
    puts $channel "out_diff = 2e-3"
    close $channel
    set figures [post post_loop.tcl $folder]
    list [figure $figures pm_deg %.0f] [figure $figures pm_cm_deg %.0f] \
         [figure $figures switch_margin_mv %.0f] [figure $figures out_diff_mv %.1f]
} -result {90 47 200 2.0}

test post-loop-no-dc {a loop run without its DC operating point fails} -body {
    set folder [file join [temporaryDirectory] loop_known]
    file delete [file join $folder dc.txt]
    post post_loop.tcl $folder
} -returnCodes error -match glob -result {*no value file*}

test post-noise-figures {the switch noise adds by power to the floor} -body {
    set folder [file join [temporaryDirectory] noise_known]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel "* synthetic run\n.temp 27"
    close $channel
    set channel [open [file join $folder op.txt] w]
    puts $channel "vgs_on_p1 = 1.5\nvth_on_p1 = 0.8\nron_p = 100\nron_n = 100"
    close $channel
    set channel [open [file join $folder noise.dat] w]
    puts $channel " frequency inoise"
    foreach f {1e4 5e4 8e4 1e5 1.2e5 2e5} {
        puts $channel " $f 30e-9"
    }
    close $channel
    set figures [post post_noise.tcl $folder]
    list [figure $figures floor_nv %.2f] [figure $figures switch_nv %.3f] [figure $figures noise_nv %.3f]
} -result {30.00 1.821 30.055}

# --------------------------------------------------------------------------
# post_front
# --------------------------------------------------------------------------

# vgp - vgn follows the phase: 4 uV shorted, plus 0.8 of a 1 mV input after 30 us
proc front_columns {gain} {
    set phase "(fmod(\$time, 10e-6) < 5e-6 ? 1.0 : -1.0)"
    return [dict create \
        vd "$phase * (4e-6 + (\$time <= 30.001e-6 ? 0.0 : $gain * 1e-3))" \
        v(h1) "fmod(\$time, 10e-6) < 5e-6 ? 1.8 : 0.0"]
}

set front_params {vcm 2.5 vdiff 1m t_release 2u t_meas 10u t_step 30u t_stop 50u}

test post-front-figures {the phase-locked part is divided by the bridge gain of the same run} -body {
    set run [make_run front_known $front_params front.dat 50e-6 10e-9 [front_columns 0.8]]
    set figures [post post_front.tcl $run]
    list [figure $figures bridge_gain %.3f] [figure $figures offset_uv %.2f]
} -result {0.800 5.00}

test post-front-gain-range {a bridge gain far below the drawn one fails the run} -body {
    set run [make_run front_low $front_params front.dat 50e-6 10e-9 [front_columns 0.3]]
    post post_front.tcl $run
} -returnCodes error -match glob -result {*out of range*}

foreach name $folders {
    file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests

# ==========================================================================
# post_typ.tcl : settled step gain of the typical run
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    lassign [measure::open_run typ.dat] run deck table
    set t     [measure::column $table time]
    set vout  [measure::column $table vout]
    set ready [measure::column $table v(ready)]

    set period  10e-6
    set settle  [expr {5e-6 * 20.0}]
    set guard   0.5e-6
    set vdd     [measure::deck_param $deck vdd]
    set step    [measure::deck_param $deck vstep]
    set release [measure::deck_param $deck t_release]
    set t_step  [measure::deck_param $deck t_step]
    set stop    [measure::deck_param $deck t_stop]

    # both plateaus in whole periods from READY, settled
    set ready_time [measure::rises_once $t $ready [expr {$vdd / 2}] $release]
    set end_before [measure::aligned_end $ready_time $period [expr {$t_step - $guard}]]
    set end_after  [measure::aligned_end $ready_time $period $stop]
    if {$end_after - 2.0 * $period < $t_step + $guard} {
        error "post_typ: the run ends before two whole periods after the step"
    }
    set before [measure::plateau $t $vout $end_before $period $settle]
    set after  [measure::plateau $t $vout $end_after $period $settle]
    measure::figure step_gain [expr {($after - $before) / $step}]
}

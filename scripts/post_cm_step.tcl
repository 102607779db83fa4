# ==========================================================================
# post_cm_step.tcl : restart and output error after a common-mode step
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    lassign [measure::open_run cm_step.dat] run deck table
    set t        [measure::column $table time]
    set vout     [measure::column $table vout]
    set ready    [measure::column $table v(ready)]
    set rst_bias [measure::column $table rst_bias]
    set vg_cm    [measure::column $table vg_cm]

    set period     10e-6
    set gain       20.0
    set full_scale [expr {$gain * 30e-3}]
    set settle     [expr {5e-6 * $gain}]
    set release    [measure::deck_param $deck t_release]
    set step       [measure::deck_param $deck t_step]
    set stop       [measure::deck_param $deck t_stop]
    set half       [expr {[measure::deck_param $deck vdd] / 2}]

    # first wake-up, settled and undisturbed up to the step
    set first_ready [measure::crossing $t $ready $half rise $release]
    if {$first_ready > $step - 2.0 * $period} {
        error "post_cm_step: READY rises at $first_ready, too late for a settled window before the step"
    }
    set early [measure::crossings $t $ready $half fall $first_ready $step]
    if {[llength $early] > 0} {
        error "post_cm_step: READY falls at [lindex $early 0], before the step"
    }
    set before [measure::plateau $t $vout $step $period $settle]

    # READY falls after the step and rises once more for good
    set falls [measure::crossings $t $ready $half fall $step $stop]
    if {[llength $falls] == 0} {
        error "post_cm_step: READY never falls after the common-mode step"
    }
    if {[catch {measure::rises_once $t $ready $half [lindex $falls end]} again]} {
        error "post_cm_step: READY does not rise again for good after [lindex $falls end] ($again)"
    }
    measure::figure restarts [llength $falls]
    measure::figure resets [llength [measure::crossings $t $rst_bias $half rise $step $stop]]
    measure::figure trip_us [expr {1e6 * ([lindex $falls 0] - $step)}]
    measure::figure recovery_us [expr {1e6 * ($again - $step)}]
    measure::figure vg_peak_mv [expr {1e3 * [measure::peak_magnitude $t $vg_cm $step [lindex $falls 0]]}]

    # output in the first period of READY against the settled output before the step
    set settled_end [expr {$again + 2.0 * $period}]
    if {$settled_end > $stop} {
        error "post_cm_step: the run ends [expr {1e6 * ($settled_end - $stop)}] us before its settled window"
    }
    measure::plateau $t $vout $settled_end $period $settle
    set after [measure::mean $t $vout $again [expr {$again + $period}]]
    measure::figure step_err_pct [measure::scale_error_pct $after $before $full_scale]
}

# ==========================================================================
# post_dc.tcl : offset, gain error and ripple from settled plateaus
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    lassign [measure::open_run dc.dat] run deck table
    set t        [measure::column $table time]
    set vout     [measure::column $table vout]
    set ready    [measure::column $table v(ready)]
    set rst_bias [measure::column $table rst_bias]

    set period     10e-6
    set gain_ideal 20.0
    set settle     [expr {5e-6 * $gain_ideal}]
    set guard      0.5e-6
    set vdd        [measure::deck_param $deck vdd]
    set full_scale [measure::deck_param $deck vfs]
    set release    [measure::deck_param $deck t_release]
    set t_plus     [measure::deck_param $deck t_plus]
    set t_minus    [measure::deck_param $deck t_minus]
    set stop       [measure::deck_param $deck t_stop]

    # one reset, then READY for good
    measure::single_release $t $rst_bias [expr {$vdd / 2}] $release
    set ready_time [measure::rises_once $t $ready [expr {$vdd / 2}] $release]
    measure::figure ready_us [expr {1e6 * ($ready_time - $release)}]

    # plateau windows, whole chopping periods counted from READY
    set area [measure::integral $t $vout]
    set ends {}
    foreach {start limit} [list $ready_time $t_plus $t_plus $t_minus $t_minus $stop] {
        set end [measure::aligned_end $ready_time $period [expr {$limit - $guard}]]
        if {$end - 2.0 * $period < $start + ($start == $ready_time ? -$period : $guard)} {
            error "post_dc: the plateau before [expr {$limit * 1e6}] us is shorter than its two read periods"
        }
        lappend ends $end
    }
    lassign $ends end_zero end_plus end_minus

    set zero  [measure::plateau $t $vout $end_zero  $period $settle $area]
    set plus  [measure::plateau $t $vout $end_plus  $period $settle $area]
    set minus [measure::plateau $t $vout $end_minus $period $settle $area]

    set gain [expr {($plus - $minus) / (2.0 * $full_scale)}]
    measure::figure gain [expr {$gain}]
    measure::figure gain_err_pct [expr {100.0 * abs($gain / $gain_ideal - 1.0)}]
    measure::figure offset_uv [expr {1e6 * abs($zero) / $gain_ideal}]
    measure::figure offset_signed_uv [expr {1e6 * $zero / $gain_ideal}]

    # ripple at 0 mV and after each full-scale step
    set ripple 0.0
    foreach end $ends {
        set ripple [expr {max($ripple, [measure::ripple_peak $t $vout 100e3 [expr {$end - $period}] $end])}]
    }
    measure::figure ripple_mv [expr {1e3 * $ripple}]
}

# ==========================================================================
# post_wake.tcl : wake-up time, READY error and supply currents
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    lassign [measure::open_run wake.dat] run deck table
    set t        [measure::column $table time]
    set vout     [measure::column $table vout]
    set ready    [measure::column $table v(ready)]
    set supply   [measure::column $table isup]
    set vgdiff   [measure::column $table vgdiff]
    set rst_bias [measure::column $table rst_bias]
    set rst      [measure::column $table rst]

    set period     10e-6
    set gain       20.0
    set tolerance  [expr {0.001 * $gain * 30e-3}]
    set settle     [expr {5e-6 * $gain}]
    set release    [measure::deck_param $deck t_release]
    set stop       [measure::deck_param $deck t_stop]
    set vdd        [measure::deck_param $deck vdd]

    # power-down current before the release
    measure::figure ipd_na [expr {1e9 * [measure::mean $t $supply [expr {$release - $period}] $release]}]

    # one reset, then READY for good
    set analog_release [measure::crossing $t $rst [expr {$vdd / 2}] fall $release]
    measure::single_release $t $rst_bias [expr {$vdd / 2}] $release
    set ready_time [measure::rises_once $t $ready [expr {$vdd / 2}] $release]
    measure::figure ready_us [expr {1e6 * ($ready_time - $release)}]

    # settled output, two periods after READY
    set final_end [expr {$ready_time + 2.0 * $period}]
    if {$final_end > $stop} {
        error "post_wake: the run ends [expr {1e6 * ($final_end - $stop)}] us before its settled window"
    }
    set final [measure::plateau $t $vout $final_end $period $settle]

    # wake-up time and the error when READY rises, input-referred
    measure::figure wake_us [expr {1e6 * [measure::settling $t $vout $release $final_end $period $final $tolerance]}]
    set at_ready [measure::mean $t $vout [expr {$ready_time - $period / 2}] [expr {$ready_time + $period / 2}]]
    measure::figure ready_err_uv [expr {1e6 * abs($at_ready - $final) / $gain}]

    # awake supply current over the settled window
    measure::figure idd_ua [expr {1e6 * [measure::mean $t $supply [expr {$final_end - $period}] $final_end]}]

    # zero-differential reset: virtual grounds over the first period after the
    # analog release, and the output extremes
    measure::figure vg_first_mv [expr {1e3 * [measure::mean $t $vgdiff $analog_release [expr {$analog_release + $period}]]}]
    set after [lrange $vout [measure::locate $t $release] end]
    measure::figure vout_max_v [tcl::mathfunc::max {*}$after]
    measure::figure vout_min_v [tcl::mathfunc::min {*}$after]
}

# ==========================================================================
# post_cmrr.tcl : DC CMRR from two wake-ups at 0 V and 5 V
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    lassign [measure::open_run cmrr.dat] run deck table
    set t        [measure::column $table time]
    set vout     [measure::column $table vout]
    set ready    [measure::column $table v(ready)]
    set rst_bias [measure::column $table rst_bias]

    set period   10e-6
    set gain     20.0
    set settle   [expr {5e-6 * $gain}]
    set vdd      [measure::deck_param $deck vdd]
    set low      [measure::deck_param $deck vcm_low]
    set high     [measure::deck_param $deck vcm_high]
    set release  [measure::deck_param $deck t_release]
    set t_first  [measure::deck_param $deck t_first]
    set t_second [measure::deck_param $deck t_second]
    set stop     [measure::deck_param $deck t_stop]

    # Each wake is read over the period that starts at its READY, so both sit at
    # the same delay after READY.
    set outputs {}
    foreach {from to} [list $release $t_first $t_second $stop] {
        measure::single_release [lrange $t 0 [measure::locate $t $to]] \
            [lrange $rst_bias 0 [measure::locate $t $to]] [expr {$vdd / 2}] $from
        set ready_time [measure::crossing $t $ready [expr {$vdd / 2}] rise $from]
        set end [expr {$ready_time + $period}]
        if {$end > $to} {
            error "post_cmrr: READY at [expr {1e6 * $ready_time}] us leaves no read period before [expr {1e6 * $to}] us"
        }
        lappend outputs [measure::plateau $t $vout $end $period $settle]
    }
    lassign $outputs out_low out_high

    # input-referred shift; a shift below 1 nV reads as 1 nV
    set shift [expr {max(abs($out_high - $out_low) / $gain, 1e-9)}]
    measure::figure cmrr_db [expr {20.0 * log10(($high - $low) / $shift)}]
    measure::figure cm_shift_uv [expr {1e6 * ($out_high - $out_low) / $gain}]
}

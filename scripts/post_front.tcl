# ==========================================================================
# post_front.tcl : chopping-phase part of vgp - vgn, input-referred
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    lassign [measure::open_run front.dat] run deck table
    set t  [measure::column $table time]
    set vd [measure::column $table vd]
    set h1 [measure::column $table v(h1)]

    set period  10e-6
    set vdd     [expr {[lindex [lsort -real $h1] end]}]
    set vdiff   [measure::deck_param $deck vdiff]
    set t_meas  [measure::deck_param $deck t_meas]
    set t_step  [measure::deck_param $deck t_step]
    set t_stop  [measure::deck_param $deck t_stop]

    # demodulate with the phase: +1 while h1 is high
    set signed {}
    foreach value $vd phase $h1 {
        lappend signed [expr {$phase > $vdd / 2.0 ? $value : -$value}]
    }

    # two whole periods each, ending at the step and at the stop
    set shorted [measure::mean $t $signed [expr {$t_step - 2 * $period}] $t_step]
    set driven  [measure::mean $t $signed [expr {$t_stop - 2 * $period}] $t_stop]

    # bridge attenuation Cin / (Cin + Cfb + Cp), as the circuit shows it
    set gain [expr {($driven - $shorted) / $vdiff}]
    if {$gain <= 0.5 || $gain > 1.0} {
        error "post_front: bridge gain $gain out of range"
    }
    measure::figure bridge_gain $gain
    measure::figure offset_uv [expr {abs($shorted) / $gain * 1e6}]
}

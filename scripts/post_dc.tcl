# ==========================================================================
# post_dc.tcl : offset, gain error and ripple from the plateaus
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

lassign [measure::open_run dc.dat] run deck table
set t    [measure::column $table time]
set vout [measure::column $table vout]

set period     10e-6
set gain_ideal 20.0
set full_scale [measure::deck_param $deck vfs]
set t_plus     [measure::deck_param $deck t_plus]
set t_minus    [measure::deck_param $deck t_minus]
set stop       [measure::deck_param $deck t_stop]

# plateau means over the last chopping period of each
set zero  [measure::mean $t $vout [expr {$t_plus - $period}] $t_plus]
set plus  [measure::mean $t $vout [expr {$t_minus - $period}] $t_minus]
set minus [measure::mean $t $vout [expr {$stop - $period}] $stop]

set gain [expr {($plus - $minus) / (2.0 * $full_scale)}]
measure::figure gain [expr {$gain}]
measure::figure gain_err_pct [expr {100.0 * abs($gain / $gain_ideal - 1.0)}]
measure::figure offset_uv [expr {1e6 * abs($zero) / $gain_ideal}]
measure::figure offset_signed_uv [expr {1e6 * $zero / $gain_ideal}]

# chopping ripple at 0 mV, two whole periods
measure::figure ripple_mv [expr {1e3 * [measure::tone $t $vout 100e3 [expr {$t_plus - 2 * $period}] $t_plus]}]

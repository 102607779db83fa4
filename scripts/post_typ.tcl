# ==========================================================================
# post_typ.tcl : settled step gain of the typical run
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

lassign [measure::open_run typ.dat] run deck table
set t    [measure::column $table time]
set vout [measure::column $table vout]

set period 10e-6
set step   [measure::deck_param $deck vstep]
set t_step [measure::deck_param $deck t_step]
set stop   [measure::deck_param $deck t_stop]

set before [measure::mean $t $vout [expr {$t_step - $period}] $t_step]
set after  [measure::mean $t $vout [expr {$stop - $period}] $stop]
measure::figure step_gain [expr {($after - $before) / $step}]

# ==========================================================================
# post_cmrr.tcl : DC CMRR from two wake-ups at 0 V and 5 V
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

lassign [measure::open_run cmrr.dat] run deck table
set t    [measure::column $table time]
set vout [measure::column $table vout]

set period   10e-6
set gain     20.0
set low      [measure::deck_param $deck vcm_low]
set high     [measure::deck_param $deck vcm_high]
set t_first  [measure::deck_param $deck t_first]
set stop     [measure::deck_param $deck t_stop]

set out_low  [measure::mean $t $vout [expr {$t_first - $period}] $t_first]
set out_high [measure::mean $t $vout [expr {$stop - $period}] $stop]

# input-referred shift; a shift below 1 nV reads as 1 nV
set shift [expr {max(abs($out_high - $out_low) / $gain, 1e-9)}]
measure::figure cmrr_db [expr {20.0 * log10(($high - $low) / $shift)}]
measure::figure cm_shift_uv [expr {1e6 * ($out_high - $out_low) / $gain}]

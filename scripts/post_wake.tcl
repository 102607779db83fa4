# ==========================================================================
# post_wake.tcl : wake-up time, READY error and supply currents
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

lassign [measure::open_run wake.dat] run deck table

set t       [measure::column $table time]
set vout    [measure::column $table vout]
set ready   [measure::column $table v(ready)]
set supply  [measure::column $table isup]
set vgdiff  [measure::column $table vgdiff]

set period     10e-6
set gain       20.0
set tolerance  [expr {0.001 * $gain * 30e-3}]
set release    [measure::deck_param $deck t_release]
set stop       [measure::deck_param $deck t_stop]
set vdd        [measure::deck_param $deck vdd]

# settled output, last chopping period
set final [measure::mean $t $vout [expr {$stop - $period}] $stop]

# wake-up time from the release of PD
measure::figure wake_us [expr {1e6 * [measure::settling $t $vout $release $stop $period $final $tolerance]}]

# supply currents, awake at the end and in power-down before the release
measure::figure idd_ua [expr {1e6 * [measure::mean $t $supply [expr {$stop - $period}] $stop]}]
measure::figure ipd_na [expr {1e9 * [measure::mean $t $supply [expr {$release - $period}] $release]}]

# error when READY rises, input-referred. A READY that never rises prints no
# ready_err_uv, so its row fails for want of a value.
if {[catch {measure::crossing $t $ready [expr {$vdd / 2}] rise $release} ready_time]} {
    puts stderr "READY did not rise within [expr {1e6 * ($stop - $release)}] us of the release"
    measure::figure ready_seen 0
} else {
    set at_ready [measure::mean $t $vout [expr {$ready_time - $period / 2}] [expr {$ready_time + $period / 2}]]
    measure::figure ready_seen 1
    measure::figure ready_us [expr {1e6 * ($ready_time - $release)}]
    measure::figure ready_err_uv [expr {1e6 * abs($at_ready - $final) / $gain}]
}

# zero-differential reset: virtual grounds in the first period, output extremes
measure::figure vg_first_mv [expr {1e3 * [measure::mean $t $vgdiff $release [expr {$release + $period}]]}]
set after [lrange $vout [measure::locate $t $release] end]
measure::figure vout_max_v [tcl::mathfunc::max {*}$after]
measure::figure vout_min_v [tcl::mathfunc::min {*}$after]

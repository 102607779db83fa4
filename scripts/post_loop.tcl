# ==========================================================================
# post_loop.tcl : phase margins of the three loops, switch bias
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set run [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
    if {$run eq ""} {
        error "post: no run folder (SIGNOFF_DIR or one argument)"
    }

    measure::figure switch_margin_mv [expr {1e3 * [measure::switch_margin [measure::read_values [file join $run op.txt]]]}]
    measure::figure out_diff_mv [expr {1e3 * [dict get [measure::read_values [file join $run dc.txt]] out_diff]}]

    foreach {loop frequency file} {
        pm_deg       f_khz       loop_diff.dat
        pm_cm_deg    f_cm_khz    loop_cm.dat
        pm_cmfb1_deg f_cmfb1_khz loop_cm1.dat
    } {
        set table [measure::read_table [file join $run $file]]
        lassign [measure::phase_margin [measure::column $table frequency] \
            [measure::column $table tre] [measure::column $table tim]] margin crossover
        measure::figure $loop $margin
        measure::figure $frequency [expr {$crossover / 1e3}]
    }
}

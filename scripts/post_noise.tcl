# ==========================================================================
# post_noise.tcl : input noise floor with the chopper switches added
# ==========================================================================

source [file join [file dirname [info script]] measure.tcl]

measure::run {
    set run [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [lindex $argv 0]}]
    if {$run eq ""} {
        error "post: no run folder (SIGNOFF_DIR or one argument)"
    }
    set values [measure::read_values [file join $run op.txt]]
    set table [measure::read_table [file join $run noise.dat]]

    measure::figure switch_margin_mv [expr {1e3 * [measure::switch_margin $values]}]

    # white floor of the unchopped loop, 80 to 120 kHz
    set floor [measure::band_density [measure::column $table frequency] [measure::column $table inoise] 80e3 120e3]

    # one on-switch in series with each input
    set boltzmann 1.380649e-23
    set kelvin [expr {[measure::deck_temp [file join $run run.sp]] + 273.15}]
    set resistance [expr {[dict get $values ron_p] + [dict get $values ron_n]}]
    set switches [expr {sqrt(4.0 * $boltzmann * $kelvin * $resistance)}]

    measure::figure floor_nv [expr {1e9 * $floor}]
    measure::figure switch_nv [expr {1e9 * $switches}]
    measure::figure noise_nv [expr {1e9 * hypot($floor, $switches)}]
}

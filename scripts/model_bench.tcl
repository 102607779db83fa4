# ==========================================================================
# model_bench.tcl : block simulations, model parameters and model figures
# ==========================================================================

source [file join [file dirname [info script]] model_measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# --------------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------------

# A run deck is the kit header, the cells, the schematic front leaves and the
# opamp level, then the body from bench/model with its includes made absolute.
proc compose_deck {name body_path corner} {
    global env root
    set channel [open $body_path r]
    set body [split [read $channel] \n]
    close $channel

    set lines [list "* model bench: [file rootname [file tail $body_path]] at $corner"]
    lappend lines ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"
    foreach leaf {chop_hv cap_bridge ota_pair} {
        set path [file join $root build xschem $leaf.spice]
        if {![file readable $path]} {
            error "model: no netlist $path (run make build)"
        }
        lappend lines ".include $path"
    }
    lappend lines ".include [file join $root spice crux_opamp.spice]" ".param vcm=2.5"

    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file normalize [file join [file dirname $body_path] $path]]"
        }
        lappend lines $line
    }
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    return $deck
}

# Runs one deck in the run folder. ngspice errors that do not set its exit
# status are caught from the log.
proc run_deck {name} {
    global env root
    set deck [compose_deck $name [file join $root bench model $name.sp] $env(SIGNOFF_CORNER)]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set here [pwd]
    cd $env(SIGNOFF_DIR)
    set status [catch {exec ngspice -b -o $log $deck 2>@1} message]
    cd $here
    if {$status} {
        error "model: ngspice failed on $name: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {{(?n)^\s*Error[: ]} {simulation\(s\) aborted} {(?n)^\s*Fatal}} {
        if {[regexp -nocase -- $pattern $text match]} {
            error "model: $name.log reports an error ($match)"
        }
    }
}

proc write_spiceinit {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $channel
}

# --------------------------------------------------------------------------
# Model in Icarus
# --------------------------------------------------------------------------

proc run_model {folder mode out args} {
    global root
    set sources [list [file join $root model model_tb.sv] [file join $root model crux_shunt.sv] \
        [file join $root model crux_amp.sv] [file join $root rtl seq.sv]]
    set image [file join $folder model_$mode.vvp]
    set here [pwd]
    cd $folder
    set status [catch {
        exec iverilog -g2012 -I $folder -s model_tb -o $image {*}$args {*}$sources 2>@1
    } message]
    if {!$status} {
        set status [catch {exec vvp -n $image +mode=$mode +out=$out 2>@1} message]
    }
    cd $here
    if {$status || ![string match "*model_tb: done*" $message]} {
        error "model: Icarus run $mode failed: $message"
    }
    return $message
}

# --------------------------------------------------------------------------
# Bench
# --------------------------------------------------------------------------

measure::run {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "model: $name is not set"
        }
    }
    set run $env(SIGNOFF_DIR)
    write_spiceinit $run

    foreach deck {loop_ac held_tran gm1 rrl} {
        run_deck $deck
    }

    # bridge and opamp
    lassign [model::bridge [model::first_row [file join $run bridge_input.dat]] \
        [model::first_row [file join $run bridge_feedback.dat]]] alpha_in alpha_fb
    set a0 [model::dc_gain \
        [model::value [file join $run dc_low.txt] vod] [model::value [file join $run dc_low.txt] vg] \
        [model::value [file join $run dc_high.txt] vod] [model::value [file join $run dc_high.txt] vg]]
    lassign [model::double_injection [measure::read_table [file join $run loop_voltage.dat]] \
        [measure::read_table [file join $run loop_current.dat]]] frequency real imaginary
    lassign [model::opamp_poles $frequency $real $imaginary $alpha_fb $a0] f_dominant f_second gbw

    # noise floor, 80 to 120 kHz
    set noise [measure::read_table [file join $run noise.dat]]
    set floor [measure::band_density [measure::column $noise frequency] [measure::column $noise inoise] 80e3 120e3]

    # held transient: gain and swing
    set held [measure::read_table [file join $run held.dat]]
    set t [measure::column $held time]
    set vod [measure::column $held vod]
    set vid [measure::column $held vid]
    set deck [file join $run held_tran.sp]
    set ends {}
    foreach name {t1 t2 t3 t4 t5} {
        lappend ends [measure::deck_param $deck $name]
    }
    set transistor_gain [model::plateau_gain $t $vod $vid $ends 5e-6 30e-6]
    set vod_high [model::settled_mean $t $vod [measure::deck_param $deck t6] 5e-6 2e-3]
    set vod_low [model::settled_mean $t $vod [measure::deck_param $deck t7] 5e-6 2e-3]

    # first stage and RRL
    set gm1 [model::value [file join $run gm1.txt] gm1]
    set int_rate [model::value [file join $run rrl.txt] int_rate]
    set gm5 [model::value [file join $run rrl.txt] gm5]

    # The rrl deck drives a 100 kHz triangle, so one period of it raises the
    # integrator by int_rate * 10 us per volt peak to peak, which is twice
    # the demodulated output slope summed over that period.
    set rrl_share [expr {abs($int_rate) * 10e-6 / 2.0}]

    set params [dict create \
        ALPHA_IN $alpha_in ALPHA_FB $alpha_fb A0 $a0 F_DOMINANT $f_dominant F_SECOND $f_second \
        GM1 $gm1 GM5 [expr {abs($gm5)}] RRL_SHARE $rrl_share \
        VOD_HIGH $vod_high VOD_LOW $vod_low \
        VOUT_CM [model::value [file join $run op.txt] vout_cm] NOISE_DENSITY $floor]
    set source "block simulations at $env(SIGNOFF_CORNER) (schematic)"
    model::write_params [file join $run crux_amp_params.svh] $params $source

    # model: full-scale sweep with the noise off
    # The include is found through the run folder; the source line it prints
    # shows that it was this corner's and not a copy elsewhere.
    set message [run_model $run sweep model_sweep.txt -Pmodel_tb.NOISE=0]
    if {![string match "*parameters from $source*" $message]} {
        error "model: the model did not read the parameters of this run"
    }
    set rows [model::read_rows [file join $run model_sweep.txt] 2]
    set model_gain [model::sweep_gain $rows]

    measure::figure alpha_in $alpha_in
    measure::figure alpha_fb $alpha_fb
    measure::figure bridge_ratio [expr {$alpha_in / $alpha_fb}]
    measure::figure opamp_gain_db [expr {20.0 * log10($a0)}]
    measure::figure gbw_mhz [expr {$gbw / 1e6}]
    measure::figure f_second_khz [expr {$f_second / 1e3}]
    measure::figure gm1_us [expr {1e6 * $gm1}]
    measure::figure gm5_us [expr {1e6 * abs($gm5)}]
    measure::figure floor_nv [expr {1e9 * $floor}]
    measure::figure vod_high_v $vod_high
    measure::figure vod_low_v $vod_low
    measure::figure transistor_gain $transistor_gain
    measure::figure model_gain $model_gain
    measure::figure gain_agree_pct [model::agreement_pct $model_gain $transistor_gain]
    measure::figure gain_err_pct [model::gain_error_pct $model_gain]
    measure::figure inl_pct [model::sweep_inl $rows]
}

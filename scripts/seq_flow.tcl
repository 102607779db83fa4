# ==========================================================================
# seq_flow.tcl : sequencer through the stock OpenROAD flow
# ==========================================================================

namespace eval seq_flow {}

# --------------------------------------------------------------------------
# Report parsing
# --------------------------------------------------------------------------

proc seq_flow::read_text {path} {
    if {![file readable $path]} {
        error "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst slack of each "corner NAME CHECK" section of the corner report, as
# a dict keyed by "NAME CHECK". Every path group of a section counts.
proc seq_flow::corner_slacks {path} {
    set slacks [dict create]
    set section ""
    foreach line [split [read_text $path] \n] {
        if {[regexp {^corner\s+(\S+)\s+(setup|hold)\s*$} $line -> corner check]} {
            set section "$corner $check"
            if {[dict exists $slacks $section]} {
                error "section $section appears twice in $path"
            }
            dict set slacks $section {}
            continue
        }
        if {[regexp {slack\s+\((MET|VIOLATED)\)} $line]} {
            if {$section eq ""} {
                error "slack line ahead of any section in $path"
            }
            if {![regexp {^\s*(-?[0-9]+(?:\.[0-9]+)?)\s+slack\s+\((MET|VIOLATED)\)\s*$} $line -> value state]} {
                error "unreadable slack line in $path: $line"
            }
            if {($value < 0 && $state eq "MET") || ($value > 0 && $state eq "VIOLATED")} {
                error "slack $value marked $state in $path"
            }
            dict lappend slacks $section $value
        }
    }

    set worst [dict create]
    dict for {section values} $slacks {
        if {[llength $values] == 0} {
            error "no timed path under $section in $path"
        }
        dict set worst $section [tcl::mathfunc::min {*}$values]
    }
    return $worst
}

# Violations left after detailed routing. The route log's last count and
# the DRC report must agree.
proc seq_flow::route_violations {log_path drc_path} {
    set text [read_text $log_path]
    if {![string match "*Complete detail routing*" $text]} {
        error "detailed routing did not complete in $log_path"
    }
    set counts [regexp -all -inline {Number of violations = ([0-9]+)\.} $text]
    if {[llength $counts] == 0} {
        error "no violation count in $log_path"
    }
    set logged [lindex $counts end]

    set listed [regexp -all {violation type:} [read_text $drc_path]]
    if {$listed != $logged} {
        error "route log counts $logged violations, $drc_path lists $listed"
    }
    return $logged
}

# Figures of one finished flow, in print order.
proc seq_flow::figures {reports logs} {
    set slacks [corner_slacks [file join $reports 6_corner_slack.rpt]]
    set figures {}
    foreach corner {slow fast} {
        foreach check {setup hold} {
            if {![dict exists $slacks "$corner $check"]} {
                error "no $check section for corner $corner"
            }
            lappend figures ${check}_${corner}_ns [dict get $slacks "$corner $check"]
        }
    }
    lappend figures route_violations [route_violations \
        [file join $logs 5_2_route.log] [file join $reports 5_route_drc.rpt]]
    return $figures
}

# --------------------------------------------------------------------------
# Flow run
# --------------------------------------------------------------------------

proc seq_flow::run {root} {
    set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
    if {![file exists [file join $flow_home Makefile]]} {
        error "no OpenROAD flow at $flow_home"
    }
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool: $tool"
        }
    }
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }

    # The flow writes under WORK_HOME, which defaults to the folder make runs in.
    set work [file join $root build seq_flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]

    set ::env(FLOW_HOME) $flow_home
    set ::env(TMPDIR)    /tmp
    set command [list make -C $work -f [file join $flow_home Makefile] \
        DESIGN_CONFIG=[file join $root flow seq config.mk] \
        WORK_HOME=$work FLOW_HOME=$flow_home]
    if {[catch {exec {*}$command > $log 2>@1}]} {
        set channel [open $log r]
        set lines [split [read $channel] \n]
        close $channel
        puts stderr [join [lrange $lines end-30 end] \n]
        error "flow failed, log in $log"
    }

    set tail [file join sky130hd seq base]
    return [figures [file join $work reports $tail] [file join $work logs $tail]]
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {seq_flow::run $root} figures]} {
        puts stderr "seq_flow: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}

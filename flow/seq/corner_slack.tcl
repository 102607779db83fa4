# ==========================================================================
# corner_slack.tcl : worst setup and hold paths at each Liberty corner
# ==========================================================================

# The stock final report gives one worst slack over both corners, so each
# corner is reported on its own here, in the session that read the SPEF.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -corner $corner -path_delay $delay -group_path_count 1 \
            -digits 3 >> $report
    }
}

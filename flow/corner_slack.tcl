# ============================================================================
# corner_slack.tcl     worst slack of each corner in the final report
# ============================================================================

# The stock report gives the worst slack over all corners at once. Each corner
# gets its own setup and hold section here, in the report's own layout.
set report $::env(REPORTS_DIR)/6_finish.rpt
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set file [open $report a]
        puts $file "\n=========================================================================="
        puts $file "finish $check slack corner $corner"
        puts $file "--------------------------------------------------------------------------"
        close $file
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
    }
}

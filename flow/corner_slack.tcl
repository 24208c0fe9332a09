# ----------------------------------------------------------------------------
# corner_slack.tcl   worst slack of each path group at each corner
# ----------------------------------------------------------------------------
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt

sta::redirect_file_begin $corner_report
report_units
sta::redirect_file_end

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $corner_report a]
        puts $channel "\n=========================================================================="
        puts $channel "finish corner $corner $check"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $corner_report
    }
}

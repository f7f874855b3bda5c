# ----------------------------------------------------------------------------
# corner_slack.tcl  Worst setup and hold slack of each corner
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        puts $report "$corner $check [sta::format_time $slack 4]"
    }
}
close $report

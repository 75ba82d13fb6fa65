# ============================================================================
# corners.tcl  worst setup and hold slack of cb_logic per corner
# ============================================================================

# The stock finish report gives the worst path over both corners at once,
# so each corner's own worst slacks are added beside it.
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set channel [open $report a]
        puts $channel "corner $corner $delay"
        close $channel
        report_checks -path_delay $delay -corner $corner -format slack_only -digits 4 >> $report
    }
}

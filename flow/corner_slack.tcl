# ----------------------------------------------------------------------------
# corner_slack.tcl : worst slack of each corner after final extraction
# ----------------------------------------------------------------------------

set handle [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack -$min_max -corner $corner]
        puts $handle [format "%-6s %-5s %.4f" $corner $check $slack]
    }
}
close $handle

# SLACK BY CORNER
# Written after extraction, on the routed design, in the form of report_worst_slack.
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $corner_report "Corner: $corner"
    foreach side {max min} {
        set slack [sta::worst_slack -corner $corner -$side]
        puts $corner_report "worst slack $side [format %.4f $slack]"
    }
}
close $corner_report

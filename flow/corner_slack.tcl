# The flow's own metrics give the worst of both corners, so each corner is reported apart.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        puts $report [format "%s_slack_%s = %.4f" $check $corner [worst_slack -corner $corner $side]]
    }
}
close $report

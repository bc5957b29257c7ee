# ---------------------------------------------------------------------------
# corner_slack.tcl  worst routed slack of each corner
# ---------------------------------------------------------------------------
# The stock final report gives the worst slack over all corners only.

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "time_unit_s [sta::unit_scale time]"
puts $report "corner  check  worst_slack"

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    puts $report [format "%-6s  %-5s  %.3f" $corner $check [worst_slack -$side -corner $corner]]
  }
}

close $report

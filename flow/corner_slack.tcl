# Worst slack of each corner on its own, in ns, for run_flow.py
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack]
    if {[llength $paths] == 0} {
      error "no $check path at the $corner corner"
    }
    puts $report [format "%s %s %.4f" $corner $check [expr {[[lindex $paths 0] slack] * 1e9}]]
  }
}
close $report

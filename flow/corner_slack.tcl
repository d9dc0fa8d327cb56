# worst slack at each corner
set corner_report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path eq "" } {
      error "no $check path at the $corner corner"
    }
    puts $corner_report "$corner $check [sta::format_time [$path slack] 4]"
  }
}
close $corner_report

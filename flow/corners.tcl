# Worst slack at each corner
# The flow's own final report gives only the worst over both corners, so we list each corner
# from the same session, on the same extracted parasitics.
set report [open [file join $::env(REPORTS_DIR) 6_finish_corners.rpt] w]
puts $report "unit [sta::unit_scale_abbrev_suffix time]"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst ""
    foreach path_end [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] {
      set slack [$path_end slack]
      if {$worst eq "" || $slack < $worst} {
        set worst $slack
      }
    }
    if {$worst eq ""} {
      error "no $check path at corner $corner"
    }
    puts $report "$check $corner [sta::format_time $worst 4]"
  }
}
close $report

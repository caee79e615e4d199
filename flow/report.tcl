# SIGN-OFF FIGURES
# Each corner is searched on its own, so the fast corner's hold and the slow
# corner's setup both show.
set report [open $::env(REPORTS_DIR)/6_signoff.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
    if { $path eq "" } {
      set slack none
    } else {
      set slack [sta::format_time [$path slack] 4]
    }
    puts $report "$corner $check $slack"
  }
}

puts $report "drc $::final_drc"
puts $report "antenna $::final_antennas"
close $report

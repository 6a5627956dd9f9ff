# worst slack at each corner, in ns, after the final extraction
set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check delay} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $scene $delay] * 1e9}]
    puts $channel [format "%s %s %.4f" $corner $check $slack]
  }
}
close $channel

# worst paths for reading
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 3 >> $paths
  }
}

# the longest path inside the block, from the comparator's latch through
# the search's last bit and the scaler to the bank's flip-flops, which has
# half a cycle less the latch's 20 ns
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -from [get_ports decision] \
    -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $paths
}

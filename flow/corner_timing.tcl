# ==============================================================================
# corner_timing.tcl  worst paths of each corner after routing
# ==============================================================================
# Runs as the flow's POST_FINAL_REPORT_TCL, on the routed design with the
# extracted parasitics, and writes one section per corner and check.
set report $::env(REPORTS_DIR)/6_corner_timing.rpt
set stream [open $report w]
close $stream

foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "\n### corner $corner $check"
    close $stream
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}

# q to the ck156 fall registers (pup, pdn and the boundary bits), whose hold
# rests on the vote tree alone
foreach corner {slow fast} {
  set stream [open $report a]
  puts $stream "\n### q to ck156 fall $corner hold"
  close $stream
  report_checks -path_delay min -scenes $corner -from [get_ports {q[*]}] -fall_to [get_clocks ck156] \
    -format full_clock_expanded -digits 4 >> $report
}

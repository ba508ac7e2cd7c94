# worst slack at each corner
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report

# clock gating check
# The paths start at the flops' clock pins, because from en the enable is bound
# by a max delay, and OpenSTA then names the gate a flip-flop.
set path $::env(REPORTS_DIR)/6_clock_gate.rpt
file delete $path
foreach corner $::env(CORNERS) {
  report_checks -from [all_registers -clock_pins] -to gate/GATE -path_delay min_max \
    -corner $corner -format full_clock_expanded >> $path
}

# worst slack of each corner on the routed, extracted design
set corner_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $corner_file "setup_slack $corner [format %.4f [sta::worst_slack -scene $corner -max]]"
  puts $corner_file "hold_slack $corner [format %.4f [sta::worst_slack -scene $corner -min]]"
}
close $corner_file

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -group_path_count 5 -fields {slew cap} \
    -format full_clock_expanded > $::env(REPORTS_DIR)/6_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 5 -fields {slew cap} \
    -format full_clock_expanded > $::env(REPORTS_DIR)/6_hold_$corner.rpt
}

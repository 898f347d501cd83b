# Setup at the slow corner and hold at the fast one, each on its own, for
# the report reader. The stock report gives the worst over both corners.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
set corner_file [open $corner_report w]
puts $corner_file "setup slow"
close $corner_file
report_checks -path_delay max -scenes slow -group_path_count 5 -endpoint_path_count 1 \
    -digits 3 -format full_clock_expanded >> $corner_report
set corner_file [open $corner_report a]
puts $corner_file "hold fast"
close $corner_file
report_checks -path_delay min -scenes fast -group_path_count 5 -endpoint_path_count 1 \
    -digits 3 -format full_clock_expanded >> $corner_report

# CORNER REPORTS
# The stock report gives each path group's worst path over both corners, so a hold path at the
# slow corner can hide the fast one. These name the corner of every path they list.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
report_checks -corner slow -path_delay max -digits 4 > $corner_report
report_checks -corner fast -path_delay min -digits 4 >> $corner_report

# worst paths at each corner

# write the worst setup and hold path of each corner
# The stock finish report gives one worst path over both corners, so each corner is reported here.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
file delete $corner_report
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
            -digits 4 >> $corner_report
    }
}

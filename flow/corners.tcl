# WORST PATHS AT EACH CORNER
# The finish report takes the worst over both corners, so each corner gets a report of its own.
foreach corner $::env(CORNERS) {
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
        -fields {slew cap} -digits 3 > $::env(REPORTS_DIR)/6_finish_$corner.rpt
}

# Worst slack at each corner
# The flow's own report takes the worst over both corners, so this hook reports each corner alone
# on the extracted parasitics that the final stage has just read.

set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set paths [file join $::env(REPORTS_DIR) 6_corners_paths.rpt]
close [open $report w]
close [open $paths w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        # Label the section for the bench's reader
        set out [open $report a]
        puts $out "corner $corner $check"
        close $out
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report

        set out [open $paths a]
        puts $out "\ncorner $corner $check"
        close $out
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
            -fields {slew cap fanout} -digits 4 >> $paths
    }
}

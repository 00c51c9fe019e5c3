# flow/final_sta.tcl: run by the stock flow after its final report
# (POST_FINAL_REPORT_TCL in flow/config.mk), on the routed design with its
# OpenRCX parasitics and the SDC's 5% derate. Writes
# $REPORTS_DIR/6_tupclk_sta.rpt, one figure a line:
#   setup_slack CORNER NS   worst setup/recovery slack at that corner
#   hold_slack CORNER NS    worst hold/removal slack at that corner
#   antenna_violations N    check_antennas on the routed wires
# benches/flow.tcl reads it, with the router's DRC report.
set rpt [file join $::env(REPORTS_DIR) 6_tupclk_sta.rpt]
set fh [open $rpt w]
foreach corner $::env(CORNERS) {
    puts $fh [format "setup_slack %s %.4f" $corner [sta::worst_slack -max -scene $corner]]
    puts $fh [format "hold_slack %s %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
set nant [check_antennas -report_file [file join $::env(REPORTS_DIR) 6_tupclk_antenna.log]]
puts $fh "antenna_violations $nant"
close $fh
# the worst paths of each corner, for the reader
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            >> [file join $::env(REPORTS_DIR) 6_tupclk_paths.rpt]
    }
}

# flow.tcl: the flow bench (rows flow_setup, flow_hold, flow_violations;
# no_corners). Runs flow/run.sh, the kit's stock OpenROAD flow on
# rtl/tupclk_counter.sv (flow/config.mk, flow/constraint.sdc), in
# $SIGNOFF_DIR/flow (build/flow without signoff), then reads its reports:
#   setup_slack_ns  worst setup (and recovery) slack of the routed counter
#                   over the slow and fast corners, OpenRCX parasitics,
#                   5% derate (reports/.../6_tupclk_sta.rpt, written by
#                   flow/final_sta.tcl after the flow's final report)
#   hold_slack_ns   the same for hold (and removal)
#   violations      routing DRC violations (the router's last report,
#                   5_route_drc.rpt, checked against its metric) plus the
#                   nets that check_antennas finds on the routed wires
# Exits non-zero, printing no figure, if the flow fails or a report is
# missing or does not parse.
set root [pwd]
if {![file exists [file join $root flow run.sh]]} {
    puts stderr "flow: run from the project's root (no flow/run.sh here)"
    exit 2
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file mkdir [file dirname $work]
set log [file join [file dirname $work] flow_run.log]

proc fail {msg} {
    puts stderr "flow: $msg"
    exit 1
}
proc slurp {file} {
    if {![file isfile $file]} {fail "missing report $file"}
    set fh [open $file r]
    set text [read $fh]
    close $fh
    return $text
}

set t0 [clock seconds]
if {[catch {exec bash [file join $root flow run.sh] $work >$log 2>@1}]} {
    fail "flow/run.sh failed; see $log"
}
set wall [expr {[clock seconds] - $t0}]

set sub [file join sky130hd tupclk_counter base]
set rep [file join $work reports $sub]
set logs [file join $work logs $sub]

# per-corner slacks and the antenna count (flow/final_sta.tcl)
set sta [slurp [file join $rep 6_tupclk_sta.rpt]]
set setup {}
set hold {}
set ant ""
foreach line [split [string trim $sta] \n] {
    if {[regexp {^(setup|hold)_slack (slow|fast) (-?[0-9]+\.[0-9]+)$} $line -> kind corner v]} {
        dict set $kind $corner $v
    } elseif {[regexp {^antenna_violations ([0-9]+)$} $line -> n]} {
        set ant $n
    } else {
        fail "unparsed line in 6_tupclk_sta.rpt: $line"
    }
}
foreach kind {setup hold} {
    foreach corner {slow fast} {
        if {![dict exists [set $kind] $corner]} {fail "no $kind slack at $corner in 6_tupclk_sta.rpt"}
    }
}
if {$ant eq ""} {fail "no antenna count in 6_tupclk_sta.rpt"}

# routing DRC: the router's last report, one "violation type:" per marker,
# against the router's own metric
set drc [regexp -all -line {^\s*violation type:} [slurp [file join $rep 5_route_drc.rpt]]]
set metrics [slurp [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*([0-9]+)} $metrics -> drcm]} {
    fail "no detailedroute__route__drc_errors in 5_2_route.json"
}
if {$drc != $drcm} {fail "5_route_drc.rpt has $drc violations, the router's metric $drcm"}

set ws [expr {min([dict get $setup slow], [dict get $setup fast])}]
set wh [expr {min([dict get $hold slow], [dict get $hold fast])}]
puts "flow: wall time $wall s, one thread (NUM_CORES=1); log $log"
puts [format "flow: setup slack slow %.3f fast %.3f ns, hold slack slow %.3f fast %.3f ns" \
    [dict get $setup slow] [dict get $setup fast] [dict get $hold slow] [dict get $hold fast]]
puts "flow: routing DRC $drc, antenna $ant"
puts [format "setup_slack_ns = %.4f" $ws]
puts [format "hold_slack_ns = %.4f" $wh]
puts "violations = [expr {$drc + $ant}]"

# cnt_post.tcl: figure of the cnt bench (cnt.txt in $SIGNOFF_DIR: CLK_OUT,
# TCLK, START, V_CTRL, DONE; the code's bits at the end of the run are the
# lines 'counter bit K level V' of run.log). The counter's gate opens on the
# TCLK rising edge 44 cycles after the first one that sees START high (two
# synchroniser flops, the edge detect, 2 clear and 40 arm cycles, as in
# rtl/tupclk_counter.sv) and closes 16 cycles later.
source [file join [file dirname [info script]] .. meas clock.tcl]
set file [file join $env(SIGNOFF_DIR) cnt.txt]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
lassign [meas::read_wrdata $file 0] t clk
lassign [meas::read_wrdata $file 1] - tclk
lassign [meas::read_wrdata $file 2] - start
lassign [meas::read_wrdata $file 3] - vctrl
lassign [meas::read_wrdata $file 4] - done
set tstart [lindex [meas::crossings $t $start $half rise] 0]
if {$tstart eq ""} {error "cnt: START never rose"}
set edges [meas::crossings $t $tclk $half rise $tstart]
if {[llength $edges] < 61} {error "cnt: the record ends before the gate closes"}
set open [lindex $edges 44]
set close [lindex $edges 60]
set tdone [lindex [meas::crossings $t $done 0.5 rise] 0]
if {$tdone eq ""} {error "cnt: DONE never rose"}
set fh [open [file join $env(SIGNOFF_DIR) run.log]]
set log [read $fh]
close $fh
set code 0
set seen 0
foreach {- k v} [regexp -all -inline -line {^counter bit (\d+) level (\S+)$} $log] {
    if {![string is double -strict $v]} {error "cnt: bit $k reads '$v'"}
    if {$v > 0.5} {incr code [expr {1 << $k}]}
    incr seen
}
if {$seen != 14} {error "cnt: $seen of the 14 code bits in run.log"}
# V_CTRL's per-period means must have settled (0.1 mV) before the gate opens.
lassign [meas::cycle_means $t $vctrl [meas::crossings $t $clk $half rise]] mids means
set s [meas::settled_after $mids $means 0.1e-3 [expr {[lindex $t end] - $open - 40e-9}]]
set f [meas::freq_mhz $t $clk $half $open $close]
set expect [expr {$f * 1e6 * ($close - $open)}]
puts [format "gate %.4f-%.4f us, DONE at %.3f us, V_CTRL settled at %.3f us" \
    [expr {$open * 1e6}] [expr {$close * 1e6}] [expr {$tdone * 1e6}] [expr {$s * 1e6}]]
puts [format "code %d, measured %.4f MHz, expected %.3f counts" $code $f $expect]
puts [format "err_counts = %.3f" [expr {$code - $expect}]]

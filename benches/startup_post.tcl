# startup_post.tcl: figures of the startup bench (startup.txt in
# $SIGNOFF_DIR: CLK_OUT, V_CTRL, V_ref). The final frequency is the mean over
# the last 3 us, which must be settled (the per-period means of V_CTRL within
# 0.1 mV of the last one for those 3 us); err_pct is printed for every
# period from 5 us on.
source [file join [file dirname [info script]] .. meas clock.tcl]
set file [file join $env(SIGNOFF_DIR) startup.txt]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
lassign [meas::read_wrdata $file 0] t clk
lassign [meas::read_wrdata $file 1] - vctrl
set tend [lindex $t end]
lassign [meas::cycle_means $t $vctrl [meas::crossings $t $clk $half rise]] mids means
set s [meas::settled_after $mids $means 0.1e-3 [expr {3e-6 - 40e-9}]]
set final [meas::freq_mhz $t $clk $half [expr {$tend - 3e-6}]]
puts [format "settled: V_CTRL from %.3f us; final %.4f MHz" [expr {$s * 1e6}] $final]
set rises [meas::crossings $t $clk $half rise 5e-6]
if {[llength $rises] < 2} {
    error "startup: no clock after 5 us"
}
set first [lindex [meas::crossings $t $clk $half rise 0] 0]
puts [format "first rising edge at %.3f us" [expr {$first * 1e6}]]
foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
    puts [format "err_pct = %.4f" [meas::deviation_pct [expr {1e-6 / ($b - $a)}] $final]]
}

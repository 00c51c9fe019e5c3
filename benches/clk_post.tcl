# clk_post.tcl: figures of the clk bench from the waveforms it wrote
# (clk.txt in $SIGNOFF_DIR: CLK_OUT, V_ref, V_CTRL, supply current).
# Settling: the per-period means of V_ref and V_CTRL stay within 0.1 mV of
# their last value over the whole measurement window (the last 0.8 us).
# Prints f_mhz (mean over the window), duty_pct (every whole period in it)
# and idd_ma (mean supply current over the window's whole periods).
source [file join [file dirname [info script]] .. meas clock.tcl]
set file [file join $env(SIGNOFF_DIR) clk.txt]
set half [expr {$env(SIGNOFF_VDD) / 2.0}]
lassign [meas::read_wrdata $file 0] t clk
lassign [meas::read_wrdata $file 1] - vref
lassign [meas::read_wrdata $file 2] - vctrl
lassign [meas::read_wrdata $file 3] - isup
set window 0.8e-6
set from [expr {[lindex $t end] - $window}]
set rises [meas::crossings $t $clk $half rise]
foreach {name v} [list V_ref $vref V_CTRL $vctrl] {
    lassign [meas::cycle_means $t $v $rises] mids means
    set s [meas::settled_after $mids $means 0.1e-3 [expr {$window - 40e-9}]]
    puts [format "settled: %s from %.3f us (per-period mean %.5f V)" $name [expr {$s * 1e6}] [lindex $means end]]
}
set wr [meas::crossings $t $clk $half rise $from]
puts [format "window %.3f-%.3f us, %d periods" [expr {$from * 1e6}] [expr {[lindex $t end] * 1e6}] [expr {[llength $wr] - 1}]]
puts [format "f_mhz = %.4f" [meas::freq_mhz $t $clk $half $from]]
foreach d [meas::duty $t $clk $half $from] {
    puts [format "duty_pct = %.3f" $d]
}
# ngspice's source current is negative when the source delivers power.
set i [meas::average $t $isup [lindex $wr 0] [lindex $wr end]]
puts [format "idd_ma = %.4f" [expr {-$i * 1e3}]]

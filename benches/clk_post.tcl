# clk_post.tcl: figures of the clk bench from the waveforms it wrote
# (clk.txt in $SIGNOFF_DIR: CLK_OUT, V_ref, V_CTRL, supply current).
# Settling: V_ref and V_CTRL each stay within 0.3 mV of their final value for
# at least 1 us before the end; the measurement window is that last 1 us.
# Prints f_mhz (mean over the window), duty_pct (every whole period in it)
# and idd_ma (mean supply current over the window's whole periods).
source [file join [file dirname [info script]] .. meas clock.tcl]
set file [file join $env(SIGNOFF_DIR) clk.txt]
set vdd $env(SIGNOFF_VDD)
lassign [meas::read_wrdata $file 0] t clk
lassign [meas::read_wrdata $file 1] - vref
lassign [meas::read_wrdata $file 2] - vctrl
lassign [meas::read_wrdata $file 3] - isup
set tend [lindex $t end]
set window 1e-6
set s1 [meas::settled_after $t $vref 0.3e-3 $window]
set s2 [meas::settled_after $t $vctrl 0.3e-3 $window]
set from [expr {$tend - $window}]
puts [format "settled: V_ref from %.3f us, V_CTRL from %.3f us; window %.3f-%.3f us" \
    [expr {$s1 * 1e6}] [expr {$s2 * 1e6}] [expr {$from * 1e6}] [expr {$tend * 1e6}]]
set half [expr {$vdd / 2.0}]
set rises [meas::crossings $t $clk $half rise $from]
puts [format "f_mhz = %.4f" [meas::freq_mhz $t $clk $half $from]]
foreach d [meas::duty $t $clk $half $from] {
    puts [format "duty_pct = %.3f" $d]
}
# ngspice's source current is negative when the source delivers power.
set i [meas::average $t $isup [lindex $rises 0] [lindex $rises end]]
puts [format "idd_ma = %.4f" [expr {-$i * 1e3}]]

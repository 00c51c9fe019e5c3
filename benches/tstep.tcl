# tstep.tcl: the trim-step bench (rows trim_step, trim_up, trim_down). One
# ngspice session at the corner's process: all 64 codes at 27 C and 1.8 V.
# Prints step_pct for each of the 63 one-code steps (frequency change in %),
# up_pct (how far code 63 reaches above 50 MHz) and down_pct (how far code 0
# reaches below 50 MHz), both in %.
source [file join [file dirname [info script]] lib ipsweep.tcl]
set target 50.0
ipsweep::start
set fs {}
for {set code 0} {$code < 64} {incr code} {
    lappend fs [dict get [ipsweep::point 27 1.8 $code] f_mhz]
}
ipsweep::close_session
foreach a [lrange $fs 0 end-1] b [lrange $fs 1 end] {
    puts [format "step_pct = %.4f" [meas::deviation_pct $b $a]]
}
puts [format "up_pct = %.4f" [meas::deviation_pct [lindex $fs end] $target]]
puts [format "down_pct = %.4f" [expr {-[meas::deviation_pct [lindex $fs 0] $target]}]]

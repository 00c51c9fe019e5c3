# trim.tcl: the trim bench (rows trim, drift, drift_mc; project row
# duty_trimmed). One ngspice session at the corner's process (and mismatch
# sample): a successive-approximation trim at 27 C and 1.8 V toward 50 MHz
# (higher code, higher frequency), the nearer of the last two codes kept;
# then the trimmed code at -40/27/85 C x 1.62/1.8/1.98 V.
# Prints err_pct (trimmed frequency against 50 MHz), dev_pct at each of the
# nine points (against the trimmed 27 C, 1.8 V frequency) and duty_pct of
# every settled period at the nine points.
source [file join [file dirname [info script]] lib ipsweep.tcl]
set target 50.0
ipsweep::start
set code 0
set f 0
foreach bit {32 16 8 4 2 1} {
    set trial [expr {$code + $bit}]
    set p [ipsweep::point 27 1.8 $trial]
    if {[dict get $p f_mhz] <= $target} {
        set code $trial
        set f [dict get $p f_mhz]
    }
}
# code is the highest code at or below 50 MHz (or 0); compare with code+1.
if {$f == 0} {
    set f [dict get [ipsweep::point 27 1.8 $code] f_mhz]
}
if {$code < 63} {
    set up [dict get [ipsweep::point 27 1.8 [expr {$code + 1}]] f_mhz]
    if {abs($up - $target) < abs($f - $target)} {
        incr code
        set f $up
    }
}
puts [format "trimmed code %d: %.4f MHz at 27 C, 1.8 V" $code $f]
puts [format "err_pct = %.4f" [meas::deviation_pct $f $target]]
foreach temp {-40 27 85} {
    foreach vdd {1.62 1.8 1.98} {
        set p [ipsweep::point $temp $vdd $code]
        puts [format "dev_pct = %.4f" [meas::deviation_pct [dict get $p f_mhz] $f]]
        foreach d [dict get $p duty] {
            puts [format "duty_pct = %.3f" $d]
        }
    }
}
ipsweep::close_session

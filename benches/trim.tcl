# trim.tcl: the trim bench (rows trim, drift, drift_mc; project row
# duty_trimmed). One ngspice session at the corner's process (and mismatch
# sample): a trim at 27 C and 1.8 V toward 50 MHz (higher code, higher
# frequency) that chooses what a successive-approximation trim chooses, the
# highest code at or below 50 MHz or the next code up, whichever is nearer
# (benches/lib/trimsearch.tcl: three or four points where the SAR takes
# seven or eight); then the trimmed code at -40/27/85 C x 1.62/1.8/1.98 V.
# The 27 C, 1.8 V point at the trimmed code is the search's own run of that
# code (the same conditions in the same session), not run twice.
# Prints err_pct (trimmed frequency against 50 MHz), dev_pct at each of the
# nine points (against the trimmed 27 C, 1.8 V frequency) and duty_pct of
# every settled period at the nine points.
source [file join [file dirname [info script]] lib ipsweep.tcl]
source [file join [file dirname [info script]] lib trimsearch.tcl]
set target 50.0
ipsweep::start
# run_code CODE: the whole IP at 27 C, 1.8 V and CODE; keeps the point
proc run_code {code} {
    set p [ipsweep::point 27 1.8 $code]
    set ::at27($code) $p
    return [dict get $p f_mhz]
}
set r [trimsearch::search run_code $target]
set code [dict get $r code]
set f [dict get $r f]
puts [format "trimmed code %d: %.4f MHz at 27 C, 1.8 V (%d codes run)" \
    $code $f [dict size [dict get $r measured]]]
puts [format "err_pct = %.4f" [meas::deviation_pct $f $target]]
foreach temp {-40 27 85} {
    foreach vdd {1.62 1.8 1.98} {
        if {$temp == 27 && $vdd == 1.8} {
            set p $::at27($code)
        } else {
            set p [ipsweep::point $temp $vdd $code]
        }
        puts [format "dev_pct = %.4f" [meas::deviation_pct [dict get $p f_mhz] $f]]
        foreach d [dict get $p duty] {
            puts [format "duty_pct = %.3f" $d]
        }
    }
}
ipsweep::close_session

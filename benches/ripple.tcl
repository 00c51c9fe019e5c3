# ripple.tcl: supply ripple on the trimmed IP (1 MHz, 20 mV peak to peak)
source [file join [file dirname [info script]] ripple_lib.tcl]
source [file join [file dirname [info script]] lib trimsearch.tcl]
set freq 1e6
set amplitude 0.010   ;# 20 mV pp
set cycles 3

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "ripple: $name is not set; run this bench through signoff"
    }
}
set deck [file join $env(SIGNOFF_DIR) ripple.sp]
set fh [open $deck w]
puts -nonewline $fh [ripple::deck_text ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"]
close $fh
ipsweep::open_session $deck [file join $env(SIGNOFF_DIR) ngspice.log]

# trim at 27 C, 1.8 V, as the trim bench
proc run_code {code} {
    set p [ipsweep::point 27 1.8 $code]
    return [dict get $p f_mhz]
}
set r [trimsearch::search run_code 50.0]
set code [dict get $r code]
puts [format "trimmed code %d: %.4f MHz at 27 C, 1.8 V (%d codes run)" \
    $code [dict get $r f] [dict size [dict get $r measured]]]

# ripple at the corner
set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set t0 [clock milliseconds]
set p [ripple::run $temp $vdd $code $freq $amplitude $cycles [file join $env(SIGNOFF_DIR) ripple.txt]]
set dev [dict get $p dev]
lassign [meas::extremes $dev] lo hi
puts [format "%g C, %.2f V, code %d: settled %.4f MHz; %g MHz, %.1f mV pp at the pin, V_ref %.2f mV pp; %d periods over %d cycles, %.1f s" \
    $temp $vdd $code [dict get $p f_mhz] [expr {$freq / 1e6}] [expr {[dict get $p vdd_pp] * 1e3}] \
    [expr {[dict get $p vref_pp] * 1e3}] [llength $dev] $cycles [expr {([clock milliseconds] - $t0) / 1000.0}]]
puts [format "dev_pct = %.4f" $lo]
puts [format "dev_pct = %.4f" $hi]
ipsweep::close_session

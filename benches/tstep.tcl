# tstep.tcl: every trim code at 27 C and 1.8 V (rows trim_step, trim_up, trim_down)
source [file join [file dirname [info script]] lib ipsweep.tcl]
set target 50.0

# codes FROM..TO in one session: a list of frequencies in MHz
proc sweep {from to} {
    ipsweep::start
    set fs {}
    for {set code $from} {$code <= $to} {incr code} {
        lappend fs [dict get [ipsweep::point 27 1.8 $code] f_mhz]
    }
    ipsweep::close_session
    return $fs
}

# child: one line "codes F..." at the end
if {[lindex $argv 0] eq "-codes"} {
    lassign [lrange $argv 1 2] from to
    puts "codes [sweep $from $to]"
    exit 0
}

# Codes 32-63 run in a second session, a child process with a folder of
# its own, so that a corner takes half the wall time.
set upper [file join $env(SIGNOFF_DIR) codes_32_63]
file mkdir $upper
set here $env(SIGNOFF_DIR)
set env(SIGNOFF_DIR) $upper
set child [open "|[list [info nameofexecutable] [info script] -codes 32 63] 2>@1" r]
set env(SIGNOFF_DIR) $here

set fs [sweep 0 31]

set high {}
while {[gets $child line] >= 0} {
    if {[regexp {^codes (.*)$} $line -> high]} continue
    puts "upper half: $line"
}
if {[catch {close $child} err]} {
    error "tstep: the session of codes 32-63 failed: $err"
}
if {[llength $high] != 32} {
    error "tstep: the session of codes 32-63 returned [llength $high] frequencies, not 32"
}
lappend fs {*}$high

foreach a [lrange $fs 0 end-1] b [lrange $fs 1 end] {
    puts [format "step_pct = %.4f" [meas::deviation_pct $b $a]]
}
puts [format "up_pct = %.4f" [meas::deviation_pct [lindex $fs end] $target]]
puts [format "down_pct = %.4f" [expr {-[meas::deviation_pct [lindex $fs 0] $target]}]]

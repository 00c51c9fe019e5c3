# tcltest cases for the ripple bench's library and the ripple sweep
package require tcltest
namespace import ::tcltest::*
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top scripts ripple_sweep.tcl]
set scratch [file join $top build tests ripple]
file delete -force $scratch
file mkdir $scratch

# synthetic session
# The stub answers every command, and on wrdata writes a clock of F0 that is
# frequency-modulated by DEV (a fraction) at the sine's frequency from the
# sine's start on, with VDD and V_ref carrying sines of their own amplitude.
# Sampled every 0.1 ns up to END. A sine-shaped clock keeps the linear
# crossing error far below the figures judged here, and its quarter-period
# offset keeps an edge off the sine's start.
set ::sent {}
proc session {f0 dev fm start vdd_amp vref_amp end} {
    proc ::ngpipe::cmd {text} "session_cmd \$text [list $f0 $dev $fm $start $vdd_amp $vref_amp $end]"
}
proc session_cmd {text f0 dev fm start vdd_amp vref_amp end} {
    lappend ::sent $text
    if {![string match "wrdata *" $text]} {return {}}
    set pi [expr {acos(-1)}]
    set fh [open [lindex $text 1] w]
    set n [expr {int(round($end / 0.1e-9))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * 0.1e-9}]
        set phase [expr {$f0 * $t}]
        set sine 0.0
        if {$t > $start} {
            set x [expr {2 * $pi * $fm * ($t - $start)}]
            set phase [expr {$phase + $dev * $f0 / (2 * $pi * $fm) * (1 - cos($x))}]
            set sine [expr {sin($x)}]
        }
        set clk [expr {0.9 + 0.9 * sin(2 * $pi * ($phase + 0.25))}]
        puts $fh [format "%.10e %.6e %.10e %.6e %.10e %.6e %.10e %.6e" \
            $t $clk $t 0.75 $t [expr {1.3 + $vref_amp * $sine}] $t [expr {1.8 + $vdd_amp * $sine}]]
    }
    close $fh
    return {}
}
# one waveform file a case (meas caches the last file it read)
proc wave {} {file join $::scratch ripple[incr ::nwave].txt}

# deck
test deck-1 {the ripple source sits in series with the supply, off until it is altered} -body {
    set d [ripple::deck_text "* header\n"]
    list [regexp -line {^vsup vdd_src vrip \{vdd\}$} $d] [regexp -line {^vrip vrip 0 sin\(0 0 1meg 9e-07\)$} $d] \
        [regexp -line {^\.include .*benches/ip_fixture\.spice$} $d] [string match "*\n* header\n*" $d]
} -result {1 1 1 1}

# run
test run-1 {a 0.5 % modulation reads +-0.50 % against the settled 50 MHz, with the swings of VDD and V_ref} -body {
    set ::sent {}
    session 50e6 0.005 1e6 0.9e-6 0.010 0.005 3.9e-6
    set p [ripple::run 27 1.8 34 1e6 0.010 3 [wave]]
    lassign [meas::extremes [dict get $p dev]] lo hi
    list [format %.4f [dict get $p f_mhz]] [format %.2f $lo] [format %.2f $hi] [llength [dict get $p dev]] \
        [format %.1f [expr {[dict get $p vdd_pp] * 1e3}]] [format %.1f [expr {[dict get $p vref_pp] * 1e3}]]
} -result {50.0000 -0.50 0.50 149 20.0 10.0}

test run-2 {the sine is switched on for the run and off after it; the code reaches the trim pins} -body {
    set ::sent {}
    session 50e6 0.005 1e6 0.9e-6 0.010 0.005 3.9e-6
    ripple::run 27 1.8 34 1e6 0.010 3 [wave]
    list [lsearch -inline $::sent "alter @vrip*0.01*"] [lindex [lsearch -all -inline $::sent "alter @vrip*"] end] \
        [lsearch -inline $::sent "tran *"] [lrange [lsearch -all -inline $::sent "alter vt*"] 0 2]
} -result {{alter @vrip[sin] = [ 0 0.010 1e6 0.9e-6 ]} {alter @vrip[sin] = [ 0 0 1e6 0.9e-6 ]} {tran 200p 3.9e-06} {{alter vt0 dc=0.0} {alter vt1 dc=1.8} {alter vt2 dc=0.0}}}

test run-3 {no modulation reads no deviation} -body {
    session 50e6 0.0 1e6 0.9e-6 0.010 0.005 3.9e-6
    set p [ripple::run 27 1.8 34 1e6 0.010 3 [wave]]
    lmap x [meas::extremes [dict get $p dev]] {format %.3f [expr {abs($x)}]}
} -result {0.000 0.000}

test run-4 {a run that ends before its last cycle fails} -body {
    session 50e6 0.005 1e6 0.9e-6 0.010 0.005 3.3e-6
    ripple::run 27 1.8 34 1e6 0.010 3 [wave]
} -returnCodes error -match glob -result {*ended at*}

test run-5 {a start that is not settled fails} -body {
    proc ::ngpipe::cmd {text} {
        if {![string match "wrdata *" $text]} {return {}}
        set fh [open [lindex $text 1] w]
        for {set i 0} {$i <= 39000} {incr i} {
            set t [expr {$i * 0.1e-9}]
            set clk [expr {0.9 + 0.9 * sin(2 * acos(-1) * 50e6 * $t)}]
            puts $fh [format "%.10e %.6e %.10e %.6e %.10e %.6e %.10e %.6e" \
                $t $clk $t [expr {0.75 + 0.01 * $t / 0.9e-6}] $t 1.3 $t 1.8]
        }
        close $fh
    }
    ripple::run 27 1.8 34 1e6 0.010 3 [wave]
} -returnCodes error -match glob -result {*V_CTRL before the sine*}

test run-6 {a code outside 0-63, no amplitude or no cycle fails before anything runs} -body {
    set ::sent {}
    session 50e6 0.0 1e6 0.9e-6 0.010 0.005 3.9e-6
    list [catch {ripple::run 27 1.8 64 1e6 0.010 3 [wave]}] [catch {ripple::run 27 1.8 34 1e6 0 3 [wave]}] \
        [catch {ripple::run 27 1.8 34 1e6 0.010 0 [wave]}] [llength $::sent]
} -result {1 1 1 0}

# sweep
test sens-1 {half the peak to peak over the amplitude, in %/V} -body {
    format %.3f [rsw::sensitivity -0.6425 0.639 0.010]
} -result 64.075

test sens-2 {no amplitude, or extremes the wrong way round, fails} -body {
    list [catch {rsw::sensitivity -0.1 0.1 0}] [catch {rsw::sensitivity 0.1 -0.1 0.01}]
} -result {1 1}

cleanupTests

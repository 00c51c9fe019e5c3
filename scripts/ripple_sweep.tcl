# ripple_sweep.tcl: frequency against supply ripple, 0.1-10 MHz (outside CI)
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ds_plots.tcl]
source [file join $root benches ripple_lib.tcl]
source [file join $root benches lib trimsearch.tcl]

namespace eval ::rsw {
    variable amplitude 0.010
    variable cycles 3
    # two sessions of about equal cost: 0.1 MHz alone is 30 us of the IP
    variable jobs {
        lo {0.1e6}
        hi {0.2e6 0.5e6 1e6 2e6 5e6 10e6}
    }
    # the static figure of doc/ds_supply.txt (tt, 27 C, trimmed code)
    variable static 0.33
}

# job
proc ::rsw::run_job {corner part} {
    variable amplitude
    variable cycles
    variable jobs
    set name ripple_${corner}_$part
    set dir [ds::workdir $name]
    set deck [file join $dir ripple.sp]
    ds::write $deck [ripple::deck_text [ds::header $corner][ds::cells]]
    ipsweep::open_session $deck [file join $dir ngspice.log]
    set run_code {{code} {dict get [ipsweep::point 27 1.8 $code] f_mhz}}
    set r [trimsearch::search [list apply $run_code] 50.0]
    set code [dict get $r code]
    puts [format "%s: trimmed code %d, %.4f MHz at 27 C, 1.8 V" $corner $code [dict get $r f]]
    set temp [dict get $ds::corners $corner temp]
    set vdd [dict get $ds::corners $corner vdd]
    set pts {}
    foreach f [dict get $jobs $part] {
        set c0 [ds::cpu_s]
        if {[catch {ripple::run $temp $vdd $code $f $amplitude $cycles [file join $dir ripple.txt]} p]} {
            puts "point failed: [expr {$f / 1e6}] MHz: $p"
            lappend pts [dict create freq $f failed $p]
            continue
        }
        lassign [meas::extremes [dict get $p dev]] lo hi
        set cpu [expr {[ds::cpu_s] - $c0}]
        puts [format "%g MHz: %+.4f/%+.4f %%, %d periods, V_ref %.2f mV pp, %.0f s" \
            [expr {$f / 1e6}] $lo $hi [llength [dict get $p dev]] [expr {[dict get $p vref_pp] * 1e3}] $cpu]
        lappend pts [dict create freq $f f_mhz [dict get $p f_mhz] lo $lo hi $hi \
            periods [llength [dict get $p dev]] vdd_pp [dict get $p vdd_pp] vref_pp [dict get $p vref_pp] cpu_s $cpu]
    }
    set cpu [ds::finish]
    set res [dict create corner $corner part $part code $code f_trim [dict get $r f] \
        temp $temp vdd $vdd points $pts cpu_s $cpu date [ds::stamp] netlist [ds::core_id]]
    ds::write [ds::path build/ds/$name/result.tcl] [list set result $res]\n
    foreach p $pts {
        if {[dict exists $p failed]} {return 1}
    }
    return 0
}

# the two jobs as child processes, side by side
proc ::rsw::run_all {corner} {
    global here
    variable jobs
    set open {}
    foreach part [dict keys $jobs] {
        set fh [open "|[list [info nameofexecutable] [file join $here ripple_sweep.tcl] -job $corner $part] 2>@1" r]
        fconfigure $fh -blocking 0 -buffering line
        fileevent $fh readable [list ::rsw::line $part $fh]
        dict set open $part $fh
    }
    variable running [dict size $open]
    variable failed {}
    while {$running} {vwait ::rsw::running}
    return $failed
}

proc ::rsw::line {part fh} {
    variable running
    variable failed
    if {[gets $fh line] >= 0} {
        puts "$part: $line"
        return
    }
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    if {[catch {close $fh} err]} {
        puts "$part FAILED: $err"
        lappend failed $part
    }
    incr running -1
}

# rsw::rows CORNER: the points of both jobs by frequency, and the jobs' results
proc ::rsw::rows {corner} {
    variable jobs
    set pts {}
    set res {}
    foreach part [dict keys $jobs] {
        set file [ds::path build/ds/ripple_${corner}_$part/result.tcl]
        if {![file exists $file]} {error "no result for ripple_${corner}_$part (run the sweep first)"}
        source $file
        lappend res $result
        lappend pts {*}[dict get $result points]
    }
    return [list [lsort -real -index 1 $pts] $res]
}

# rsw::sensitivity LO HI AMPLITUDE: the frequency's swing per volt of
# supply swing, %/V (half the peak to peak of the period deviation over the
# sine's amplitude).
proc ::rsw::sensitivity {lo hi amplitude} {
    if {!($amplitude > 0)} {error "rsw: amplitude $amplitude is not positive"}
    if {$hi < $lo} {error "rsw: highest deviation $hi is below the lowest $lo"}
    return [expr {0.5 * ($hi - $lo) / $amplitude}]
}

# plot and table
proc ::rsw::draw {corner} {
    variable amplitude
    variable cycles
    variable static
    lassign [rows $corner] pts res
    set r0 [lindex $res 0]
    set codes [lsort -unique [lmap r $res {dict get $r code}]]
    if {[llength $codes] != 1} {error "the two sessions trimmed to different codes ($codes)"}
    set lows {}
    set highs {}
    set vrefs {}
    set rows {}
    set fails {}
    set ymin -0.5
    set ymax 0.5
    set y2max 0
    foreach p $pts {
        set f [dict get $p freq]
        set x [expr {log10($f / 1e6)}]
        if {[dict exists $p failed]} {
            lappend fails "[expr {$f / 1e6}] MHz"
            continue
        }
        set lo [dict get $p lo]
        set hi [dict get $p hi]
        lappend lows $x $lo
        lappend highs $x $hi
        lappend vrefs $x [expr {[dict get $p vref_pp] * 1e3}]
        set ymin [expr {min($ymin, $lo)}]
        set ymax [expr {max($ymax, $hi)}]
        set y2max [expr {max($y2max, [dict get $p vref_pp] * 1e3)}]
        set s [sensitivity $lo $hi $amplitude]
        lappend rows [format "%8.2f %9.4f %+8.4f %+8.4f %4d %8.2f %8.2f %8.1f %7.0f %6.0f" \
            [expr {$f / 1e6}] [dict get $p f_mhz] $lo $hi [dict get $p periods] \
            [expr {[dict get $p vdd_pp] * 1e3}] [expr {[dict get $p vref_pp] * 1e3}] \
            $s [expr {$s / $static}] [dict get $p cpu_s]]
    }
    set pad [expr {0.1 * ($ymax - $ymin)}]
    set spec [dict create title "Frequency under 20 mV pp supply ripple, [dict get $r0 corner], code [lindex $codes 0]" \
        xlabel "ripple frequency, log10(f / 1 MHz)" ylabel "period deviation from settled f (%)" \
        xr {-1 1} xticks {-1 -0.5 0 0.5 1} \
        yr [list [expr {$ymin - $pad}] [expr {$ymax + $pad}]] \
        y2r [list 0 [expr {1.1 * $y2max}]] y2label "V_ref swing (mV pp)" \
        series [list \
            [dict create pts $highs color "#c0392b" width 1.8 marker 1] \
            [dict create pts $lows color "#1f5fbf" width 1.8 marker 1] \
            [dict create pts $vrefs color "#888888" width 1.2 dash "4 3" marker 1 axis 2]] \
        legend [list {"highest period" "#c0392b" "" 2 1} {"lowest period" "#1f5fbf" "" 2 1} \
            {"V_ref swing (right)" "#888888" "4 3" 1.2 1}] legend_at sw \
        hlines {{0 "#888888" ""} {0.5 "#c0392b" "6 3"} {-0.5 "#c0392b" "6 3"}}]
    plot::render [ds::path doc/ds_ripple.png] [list [list {80 30 560 345} $spec]] [ds::path build/ds/ds_ripple.mvg]
    set cpu [expr {[tcl::mathop::+ {*}[lmap r $res {dict get $r cpu_s}]] / 60.0}]
    set text "# doc/ds_ripple.txt: frequency of every period under a sine of [expr {2e3 * $amplitude}] mV pp on VDD (behind the fixture's 0.5 Ohm), $cycles whole cycles from a settled start, at [dict get $r0 corner] ([dict get $r0 temp] C, [dict get $r0 vdd] V) and the code trimmed at 27 C, 1.8 V (plot doc/ds_ripple.png)\n"
    append text "# made by: scripts/ripple_sweep.tcl (make ripple-sweep), benches/ripple_lib.tcl as the ripple bench runs it, two sessions\n"
    append text "# netlist: [dict get $r0 netlist], reduced (scripts/reduce_extracted.tcl); bmref, ldo, tmux, d2s schematic (build/xschem) with the estimated wire loads of spice/tupclk.spice\n"
    append text "# models: scripts/kit_header.tcl at the corner's process, reltol 1e-4\n"
    append text "# run: [dict get $r0 date]\n"
    append text [format "# cost: %.1f CPU minutes for the two sessions (each with its own trim search)\n" $cpu]
    append text "# sensitivity: half the deviation's peak to peak over the sine's amplitude; static figure $static %/V (doc/ds_supply.txt)\n"
    append text "# V_ref and VDD swings: peak to peak of their means over each clock period under the sine\n"
    if {[llength $fails]} {append text "# FAILED points: [join $fails {; }]\n"}
    append text "# f(MHz)  fset(MHz) low(%)   high(%)  per  VDDpp(mV) VREFpp(mV) sens(%/V) x_static cpu(s)\n"
    append text [join $rows \n] \n
    ds::write [ds::path doc/ds_ripple.txt] $text
    return $fails
}

proc ::rsw::main {argv} {
    set corner tt
    set redraw 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -job {return [run_job [lindex $argv $i+1] [lindex $argv $i+2]]}
            -corner {set corner [lindex $argv [incr i]]}
            -redraw {set redraw 1}
            default {
                puts stderr "usage: tclsh scripts/ripple_sweep.tcl ?-corner tt|ss_cold|ff_hot? ?-redraw?"
                return 2
            }
        }
    }
    if {![dict exists $ds::corners $corner]} {
        puts stderr "ripple_sweep: no corner $corner"
        return 2
    }
    set bad 0
    if {!$redraw} {
        set t0 [clock seconds]
        set bad [llength [run_all $corner]]
        puts [format "sweep: %.1f minutes of wall time" [expr {([clock seconds] - $t0) / 60.0}]]
    }
    set fails [draw $corner]
    puts [string trimright [ds::read [ds::path doc/ds_ripple.txt]]]
    return [expr {$bad || [llength $fails] ? 1 : 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::rsw::main $argv]
}

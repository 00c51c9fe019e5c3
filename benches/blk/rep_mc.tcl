#!/usr/bin/env tclsh
# rep_mc.tcl ?N? ?CORNER?: mismatch of the replica bias and the compensation
# cell, DC (design review R27; corner work, Mismatch). N kit mismatch samples
# (seeds 1..N, default 40) at CORNER (default tt) of tupclk_replica with VSEL
# forced at 0.7512 V (tt's 50 MHz point) and tupclk_comp at code 32 from
# V_ref 1.30 V, one ngspice run a sample (the kit draws its mismatch when the
# netlist is read), 6 at a time. Prints each sample and the mean and sigma of
# V_CTRL - VSEL and of V_COMP, in mV; at g = dln f/dV_CTRL about 8.4/V
# (core_score), 1 mV of either is about 0.84 % of f before trim.
# Run after make netlist:  tclsh benches/blk/rep_mc.tcl 40 tt
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv n corner
if {$n eq ""} {set n 40}
if {$corner eq ""} {set corner tt}
set dir [file join $root build blk rep_mc-$corner]
file mkdir $dir
set hdr [exec tclsh [file join $root scripts kit_header.tcl] $corner]
set hdr [string map {"MC_MM_SWITCH=0" "MC_MM_SWITCH=1"} $hdr]
set body {
.include REPLICA
.include COMP
Vd vdd 0 {vdd}
Vr vref 0 1.30
Rib vdd ib 260k
Vs vsel 0 0.7512
Xrep vref 0 vsel vctrl vbp ib tupclk_replica
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
XCOMP vref 0 vcomp t5 t4 t3 t2 t1 t0 vdd tupclk_comp
.control
op
let dvc = (v(vctrl) - v(vsel))*1000
let vcm = v(vcomp)*1000
echo "mcres $&dvc $&vcm"
.endc
.end
}
set body [string map [list REPLICA [file join $root build xschem tupclk_replica.spice] \
    COMP [file join $root build xschem tupclk_comp.spice]] $body]
set decks {}
for {set s 1} {$s <= $n} {incr s} {
    set f [file join $dir s$s.sp]
    set fh [open $f w]
    puts $fh "rep_mc sample $s ($corner)"
    puts $fh $hdr
    puts $fh ".option seed=$s"
    puts $fh $body
    close $fh
    lappend decks $f
}
# run 6 at a time
set res {}
set running {}
proc start {f} {
    return [open "|ngspice -b [list $f] 2>@1" r]
}
set queue $decks
set sample 0
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < 6 && [llength $queue]} {
        set f [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lappend running [list [start $f] $f]
    }
    lassign [lindex $running 0] ch f
    set running [lrange $running 1 end]
    set text [read $ch]
    if {[catch {close $ch} err] || ![regexp {mcres (\S+) (\S+)} $text -> d v]} {
        puts stderr "rep_mc: $f failed"
        exit 1
    }
    puts [format "%s: V_CTRL - VSEL %+.3f mV, V_COMP %.3f mV" [file tail $f] $d $v]
    lappend res [list $d $v]
}
proc stats {xs} {
    set m [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set q 0.0
    foreach x $xs {set q [expr {$q + ($x - $m) ** 2}]}
    return [list $m [expr {sqrt($q / [llength $xs])}]]
}
lassign [stats [lmap r $res {lindex $r 0}]] m1 s1
lassign [stats [lmap r $res {lindex $r 1}]] m2 s2
puts [format "rep_mc %s, %d samples: V_CTRL - VSEL mean %+.2f sigma %.2f mV; V_COMP mean %.2f sigma %.2f mV" $corner $n $m1 $s1 $m2 $s2]

#!/usr/bin/env tclsh
# reduce_extracted.tcl: the drawn core's netlist for simulation, from the
# extraction that `signoff extract` writes (Magic, capacitance only, flat,
# with the schematic's net names):
#
#   tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice
#
# Magic gives one device per drawn finger and per drawn unit, so the
# extraction holds about three times the schematic's transistors, and every
# run would evaluate each finger on its own. This script makes the netlist
# that the benches simulate, with the same nets and every capacitor
# unchanged:
# - transistors in parallel (same model, gate and body, the same two
#   channel nets in either order, same w and l) become one device with mult = m = their count (the kit scales each
#   device's mismatch by 1/sqrt(w l mult), so the group keeps its own
#   spread), whose ad, as, pd and ps are the
#   group's means (each finger's own, taken in the group's orientation), so
#   the group's junction areas and perimeters are kept;
# - dummies whose every terminal is one net (MOS with drain, gate, source
#   and body on one rail; a resistor with both ends on one net) are dropped:
#   they carry no current and load no net but that rail.
# Resistors stay one by one: the kit's res_high_po subcircuits are
# voltage-dependent resistors, which an instance's m does not multiply.
# Nothing else changes: the capacitors, the resistors, every net.
# Prints a summary; exits non-zero on a line it cannot read.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/reduce_extracted.tcl IN.spice OUT.spice"
    exit 2
}
lassign $argv in out
set fh [open $in r]
set text [read $fh]
close $fh
set text [regsub -all {\n\+} $text { }]

# a SPICE number with its scale suffix (1.33812k) as a plain number
proc num {v} {
    if {[string is double -strict $v]} {return $v}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpf])$} $v -> x s]} {
        error "reduce_extracted: not a number: $v"
    }
    set f [dict get {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $s]]
    return [expr {$x * $f}]
}

set order {}      ;# group keys in first-seen order
array set grp {}  ;# key -> {nodes model params count sums}
set keep {}       ;# lines kept as they are, in order, with group markers
set ndev 0
set nres 0
set ndrop 0
foreach line [split $text \n] {
    if {![regexp -nocase {^\s*x} $line]} {
        lappend keep [list line $line]
        continue
    }
    incr ndev
    set f [regexp -all -inline {\S+} $line]
    set params {}
    set pos {}
    foreach t [lrange $f 1 end] {
        if {[regexp {^(\w+)=(\S+)$} $t -> k v]} {
            dict set params [string tolower $k] $v
        } else {
            lappend pos $t
        }
    }
    set model [lindex $pos end]
    set nodes [lrange $pos 0 end-1]
    if {[regexp -nocase {fet} $model] && [llength $nodes] == 4} {
        lassign $nodes d g s b
        if {$d eq $g && $g eq $s && $s eq $b} {incr ndrop; continue}
        set ch [lsort [list $d $s]]
        set key [list mos $model $g $b $ch [dict get $params w] [dict get $params l]]
        set flip [expr {$d ne [lindex $ch 0]}]
        set geo {}
        foreach {a b2} {ad as pd ps} {
            set va [expr {[dict exists $params $a] ? [num [dict get $params $a]] : 0}]
            set vb [expr {[dict exists $params $b2] ? [num [dict get $params $b2]] : 0}]
            if {$flip} {lappend geo $vb $va} else {lappend geo $va $vb}
        }
        set mult [expr {[dict exists $params m] ? [num [dict get $params m]] : 1}]
        if {![info exists grp($key)]} {
            set grp($key) [list [list [lindex $ch 0] $g [lindex $ch 1] $b] $model $params 0 {0 0 0 0}]
            lappend keep [list group $key]
        }
        lassign $grp($key) n m p cnt sums
        set sums [lmap x $sums y $geo {expr {$x + $y * $mult}}]
        set grp($key) [list $n $m $p [expr {$cnt + $mult}] $sums]
    } elseif {[regexp -nocase {res} $model] && [llength $nodes] == 3} {
        lassign $nodes a b sub
        if {$a eq $b} {incr ndrop; continue}
        set l [expr {[dict exists $params l] ? [dict get $params l] : ""}]
        set w [expr {[dict exists $params w] ? [dict get $params w] : ""}]
        # kept one by one: the kit's res_high_po subcircuits are
        # voltage-dependent (behavioural) resistors, which an instance's m
        # does not multiply, and a resistor costs little to evaluate
        set key [list res [incr ::nres]]
        set mult [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {![info exists grp($key)]} {
            set grp($key) [list [list $a $b $sub] $model $params 0 {}]
            lappend keep [list group $key]
        }
        lassign $grp($key) n m p cnt sums
        set grp($key) [list $n $m $p [expr {$cnt + $mult}] $sums]
    } else {
        puts stderr "reduce_extracted: cannot read device line: $line"
        exit 1
    }
}

set fo [open $out w]
puts $fo "* [file tail $out]: written by scripts/reduce_extracted.tcl from [file tail $in]"
puts $fo "* (parallel devices merged with m, shorted dummies dropped; nets and capacitors as extracted)"
set k 0
set nout 0
foreach item $keep {
    lassign $item kind v
    if {$kind eq "line"} {puts $fo $v; continue}
    lassign $grp($v) nodes model params cnt sums
    set p {}
    if {[lindex $v 0] eq "mos"} {
        foreach name {ad as pd ps} s $sums {
            lappend p "$name=[format %.6g [expr {$s / $cnt}]]"
        }
        lappend p "w=[dict get $params w]" "l=[dict get $params l]"
    } else {
        foreach name {w l} {
            if {[dict exists $params $name]} {lappend p "$name=[dict get $params $name]"}
        }
    }
    if {$cnt != 1} {lappend p "mult=$cnt" "m=$cnt"}
    puts $fo "XR$k [join $nodes { }] $model [join $p { }]"
    incr k
    incr nout
}
close $fo
puts "reduce_extracted: $ndev devices read, $ndrop shorted dummies dropped, $nout written ([file tail $out])"

# tcltest cases for benches/lib/trimsearch.tcl: the trim bench's search must
# choose the code that the successive-approximation trim chooses, with fewer
# points, on frequency-against-code curves with a known answer.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches lib trimsearch.tcl]

# the successive-approximation trim, as the trim bench ran it before
proc sar {fcmd target} {
    set code 0
    set f 0
    foreach bit {32 16 8 4 2 1} {
        set trial [expr {$code + $bit}]
        set ft [{*}$fcmd $trial]
        if {$ft <= $target} {set code $trial; set f $ft}
    }
    if {$f == 0} {set f [{*}$fcmd $code]}
    if {$code < 63} {
        set up [{*}$fcmd [expr {$code + 1}]]
        if {abs($up - $target) < abs($f - $target)} {incr code; set f $up}
    }
    return $code
}
# geometric curve: f0 at code 0, ratio r a code, a small bow
proc geo {f0 r bow code} {
    expr {$f0 * pow($r, $code) * (1.0 + $bow * ($code - 32) * ($code - 32) / 1024.0)}
}
set ::calls 0
proc counted {args} {incr ::calls; {*}$args}

test trimsearch-1 {same code as the SAR on many curves (answer 0, 63 and between)} -body {
    set bad {}
    foreach f0 {36.0 40.1 43.3 45.0 47.9 49.97 50.0 50.2 55.0} {
        foreach r {1.0060 1.0068 1.0080} {
            foreach bow {0.0 0.01 -0.01} {
                set fc [list geo $f0 $r $bow]
                set a [dict get [trimsearch::search $fc 50.0] code]
                set b [sar $fc 50.0]
                if {$a != $b} {lappend bad [list $f0 $r $bow $a $b]}
            }
        }
    }
    set bad
} -result {}

test trimsearch-2 {a known answer: 50 MHz lies between codes 20 and 21, nearer 21} -body {
    # f = 50 * 1.0064^(code - 20.6): code 20 is 0.38 % low, code 21 0.26 % high
    dict get [trimsearch::search {apply {c {expr {50.0 * pow(1.0064, $c - 20.6)}}}} 50.0] code
} -result 21

test trimsearch-3 {fewer points than the SAR's seven or eight on a smooth curve} -body {
    set ::calls 0
    trimsearch::search [list counted geo 44.0 1.0066 0.0] 50.0
    expr {$::calls <= 4}
} -result 1

test trimsearch-4 {a missing or garbled frequency fails} -body {
    trimsearch::search {apply {c {return ""}}} 50.0
} -returnCodes error -match glob -result {*gave no frequency*}

test trimsearch-5 {a frequency falling with code fails} -body {
    trimsearch::search {apply {c {expr {60.0 * pow(0.99, $c)}}}} 50.0
} -returnCodes error -match glob -result {*does not rise*}

cleanupTests

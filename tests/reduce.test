# tcltest cases for scripts/reduce_extracted.tcl: a netlist with a known
# answer (tests/cases/reduce_in.spice), and garbled input that must fail.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts reduce_extracted.tcl]
set dir [makeDirectory reduce_cases]

proc reduce {in} {
    set out [file join $::dir out.spice]
    file delete $out
    exec [info nameofexecutable] $::script $in $out
    set fh [open $out r]
    set lines [split [read $fh] \n]
    close $fh
    return $lines
}
proc devices {lines} {lsearch -all -inline -regexp $lines {^X}}
proc param {line name} {
    regexp "(?:^| )$name=(\\S+)" $line -> v
    return $v
}

set out [reduce [file join $here cases reduce_in.spice]]

test reduce-1 {four fingers in either orientation become one device, m 4} -body {
    set p [lsearch -all -inline -regexp [devices $out] {pfet_01v8_lvt}]
    list [llength $p] [param [lindex $p 0] m] [param [lindex $p 0] mult] [lrange [lindex $p 0] 1 4]
} -result {1 4 4 {A G VREF VREF}}

test reduce-2 {junction areas and perimeters are the group's means, each finger in the group's orientation} -body {
    set p [lindex [lsearch -all -inline -regexp [devices $out] {pfet_01v8_lvt}] 0]
    # drain side (A): 0.58, 0.58 (X1 flipped: its as), 0.58, 0.58 (X3: its as)
    # source side (VREF): 1.16, 0.58, 0.58, 1.2 (X3's ad, 0.0012k)
    list [param $p ad] [param $p as] [param $p pd] [param $p ps]
} -result {0.58 0.88 4.29 5.3625}

test reduce-3 {a dummy with every terminal on one rail is dropped; an active nfet is kept alone} -body {
    set n [lsearch -all -inline -regexp [devices $out] {nfet_01v8}]
    list [llength $n] [lrange [lindex $n 0] 1 4] [regexp { m=} [lindex $n 0]]
} -result {1 {B G VSS VSS} 0}

test reduce-4 {resistors stay one by one (no m), the shorted dummy resistor goes} -body {
    set r [lsearch -all -inline -regexp [devices $out] {res_high_po}]
    list [llength $r] [regexp { m=} [join $r]] [lsearch -all -inline -regexp $r {VSS VSS VSS}]
} -result {2 0 {}}

test reduce-5 {capacitors and the subcircuit lines are kept as they are} -body {
    list [lsearch -inline $out {C0 A VSS 1.5e-15}] [lsearch -inline -regexp $out {^\.subckt blk }] [lsearch -inline $out {.ends}]
} -result {{C0 A VSS 1.5e-15} {.subckt blk VREF VSS A B G} .ends}

test reduce-6 {a device line it cannot read fails} -body {
    set bad [file join $dir bad.spice]
    set fh [open $bad w]
    puts $fh ".subckt blk A B\nX0 A B sky130_fd_pr__mystery w=1\n.ends"
    close $fh
    reduce $bad
} -returnCodes error -match glob -result {*cannot read device line*}

test reduce-7 {a garbled number fails} -body {
    set bad [file join $dir bad2.spice]
    set fh [open $bad w]
    puts $fh ".subckt blk A G S\nX0 A G S S sky130_fd_pr__nfet_01v8 ad=0.2x9 pd=1 as=0.29 ps=1 w=1 l=1\n.ends"
    close $fh
    reduce $bad
} -returnCodes error -match glob -result {*not a number: 0.2x9*}

test reduce-8 {a missing input file fails} -body {
    reduce [file join $dir none.spice]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests

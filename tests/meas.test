# tcltest cases for meas/clock.tcl: signals with known answers, worst picks
# in both orders, and missing or garbled input that must fail.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. meas clock.tcl]

# A trapezoid clock: period P, high for D*P (at the half level), edges TR,
# sampled every DT, written as wrdata writes it.
proc clockwave {file p d tr dt tend} {
    set fh [open $file w]
    for {set i 0} {$i * $dt <= $tend} {incr i} {
        set t [expr {$i * $dt}]
        set x [expr {fmod($t, $p)}]
        set th [expr {$d * $p}]
        if {$x < $tr} {
            set v [expr {1.8 * $x / $tr}]
        } elseif {$x < $th} {
            set v 1.8
        } elseif {$x < $th + $tr} {
            set v [expr {1.8 * (1 - ($x - $th) / $tr)}]
        } else {
            set v 0.0
        }
        puts $fh [format "%.6e %.6e" $t $v]
    }
    close $fh
}
set dir [makeDirectory meas_cases]
set wave [file join $dir clk.txt]
clockwave $wave 20e-9 0.4 1e-9 10e-12 400e-9
lassign [meas::read_wrdata $wave] T V

test freq-1 {50 MHz clock reads 50 MHz, not 25 or 100} -body {
    format %.4f [meas::freq_mhz $T $V 0.9 50e-9]
} -result 50.0000

test duty-1 {40% duty reads 40, not 60 (swapped edges)} -body {
    set d [meas::duty $T $V 0.9 50e-9]
    list [llength $d] [format %.3f [lindex $d 0]] [format %.3f [lindex $d end]]
} -result {16 40.000 40.000}

test periods-1 {every period is 20 ns} -body {
    set p [meas::periods $T $V 0.9 50e-9]
    format %.3f [expr {[tcl::mathop::+ {*}$p] / [llength $p] * 1e9}]
} -result 20.000

test crossings-1 {rise and fall are told apart} -body {
    set r [lindex [meas::crossings $T $V 0.9 rise 10e-9] 0]
    set f [lindex [meas::crossings $T $V 0.9 fall 10e-9] 0]
    list [format %.2f [expr {$r * 1e9}]] [format %.2f [expr {$f * 1e9}]]
} -result {20.50 28.50}

test crossings-2 {a bad direction fails} -body {
    meas::crossings $T $V 0.9 up
} -returnCodes error -match glob -result {*rise or fall*}

test worst-1 {worst deviation, one order} -body {
    meas::worst_dev {1.0 -3.0 2.0} 0
} -result -3.0

test worst-2 {worst deviation, other order} -body {
    meas::worst_dev {2.0 -3.0 1.0} 0
} -result -3.0

test worst-3 {worst deviation above the reference wins when larger} -body {
    meas::worst_dev {-3.0 4.0} 0
} -result 4.0

test worst-4 {no values fails} -body {
    meas::worst_dev {} 0
} -returnCodes error -match glob -result {*no values*}

test dev-1 {deviation sign: above the reference is positive} -body {
    list [format %.2f [meas::deviation_pct 51 50]] [format %.2f [meas::deviation_pct 49 50]]
} -result {2.00 -2.00}

test dev-2 {a zero reference fails} -body {
    meas::deviation_pct 1 0
} -returnCodes error -match glob -result {*non-zero*}

test count-1 {50 MHz over 16 cycles of 10 MHz is 80 counts} -body {
    format %.3f [meas::count_expected 50e6 16 10e6]
} -result 80.000

test settle-1 {a settled ramp reports its settling time} -body {
    set t {0 1 2 3 4 5 6}
    set v {0 0.5 0.9 0.99 1.0 1.0 1.0}
    meas::settled_after $t $v 0.02 2
} -result 3

test settle-2 {a record that never settles fails} -body {
    meas::settled_after {0 1 2 3} {0 1 0 1} 0.1 1
} -returnCodes error -match glob -result {*not settled*}

test read-1 {a missing file fails} -body {
    meas::read_wrdata [file join $dir none.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test read-2 {a garbled line fails} -body {
    set f [makeFile "0 0\n1e-9 abc\n" garbled.txt $dir]
    meas::read_wrdata $f
} -returnCodes error -match glob -result {*not numeric*}

test read-3 {a missing column fails} -body {
    set f [makeFile "0 0\n1e-9 1\n" one.txt $dir]
    meas::read_wrdata $f 1
} -returnCodes error -match glob -result {*columns*}

test read-4 {an empty file fails} -body {
    set f [makeFile "" empty.txt $dir]
    meas::read_wrdata $f
} -returnCodes error -match glob -result {*fewer than two*}

test read-5 {a file rewritten in the same second at the same size is read again} -body {
    set f [makeFile " 0.000000e+00  1.000000e+00\n 1.000000e-09  2.000000e+00\n" same.txt $dir]
    set a [lindex [meas::read_wrdata $f] 1]
    set m0 [file mtime $f]
    set fh [open $f w]
    puts -nonewline $fh " 0.000000e+00  3.000000e+00\n 1.000000e-09  4.000000e+00\n"
    close $fh
    file mtime $f $m0
    set b [lindex [meas::read_wrdata $f] 1]
    list $a $b
} -result {{1.000000e+00 2.000000e+00} {3.000000e+00 4.000000e+00}}

test freq-2 {a flat line has no frequency} -body {
    meas::freq_mhz {0 1 2 3} {0 0 0 0} 0.9 0
} -returnCodes error -match glob -result {*fewer than two rising*}

test average-1 {the mean of a 40% duty 1.8 V clock is 0.72 V} -body {
    format %.4f [meas::average $T $V 60.5e-9 360.5e-9]
} -result 0.7200

test average-2 {an interval outside the record fails} -body {
    meas::average $T $V 0 1
} -returnCodes error -match glob -result {*outside*}

test cycle-1 {cycle means of a clock are its duty times its swing} -body {
    set e [meas::crossings $T $V 0.9 rise 50e-9]
    lassign [meas::cycle_means $T $V $e] mids means
    list [llength $means] [format %.4f [lindex $means 0]] [format %.2f [expr {[lindex $mids 0] * 1e9}]]
} -result {16 0.7200 70.50}

test cycle-2 {fewer than two edges fails} -body {
    meas::cycle_means $T $V {1e-9}
} -returnCodes error -match glob -result {*fewer than two edges*}

test cycle-3 {edges outside the record fail} -body {
    meas::cycle_means $T $V {0 1}
} -returnCodes error -match glob -result {*outside the record*}

test cycle-4 {unevenly sampled ramp: the mean of t over [1,3] is 2} -body {
    lassign [meas::cycle_means {0 0.5 2.5 3 4} {0 0.5 2.5 3 4} {1 3}] mids means
    list $mids [format %.6f [lindex $means 0]]
} -result {2.0 2.000000}

test duty-2 {one rising edge is no whole cycle} -body {
    meas::duty {0 1 2 3 4 5} {0 1.8 1.8 0 0 0} 0.9
} -returnCodes error -match glob -result {*no whole cycle*}

test duty-3 {an unequal pair of cycles in both orders} -body {
    set a [meas::duty {0 1 2 3 4 5 6 7 8 9} {0 1.8 1.8 1.8 0 1.8 0 0 0 1.8} 0.9]
    set b [meas::duty {0 1 2 3 4 5 6 7 8 9} {0 1.8 0 0 0 1.8 1.8 1.8 0 1.8} 0.9]
    list [lmap x $a {format %.1f $x}] [lmap x $b {format %.1f $x}]
} -result {{75.0 25.0} {25.0 75.0}}

# A clock whose periods are given one by one: 50 % duty, high first, sampled
# every DT (its first rising edge ends the first period).
proc periodwave {file periods dt} {
    set fh [open $file w]
    set t0 0.0
    set n 0
    foreach p $periods {
        for {set x 0.0} {$x < $p - 0.5 * $dt} {set x [expr {$x + $dt}]} {
            set v [expr {$x < 0.5 * $p ? 1.8 : 0.0}]
            puts $fh [format "%.9e %.6e" [expr {$t0 + $x}] $v]
        }
        set t0 [expr {$t0 + $p}]
    }
    puts $fh [format "%.9e %.6e" $t0 1.8]
    close $fh
}
set fm [file join $dir fm.txt]
periodwave $fm {20e-9 20e-9 19.8e-9 20.2e-9 20e-9 20e-9} 1e-12
lassign [meas::read_wrdata $fm] TF VF

test pdev-1 {a 19.8 ns period reads +1.01 %, a 20.2 ns one -0.99 % against 50 MHz} -body {
    lmap x [meas::period_dev_pct $TF $VF 0.9 50.0 0] {format %.3f [expr {round($x * 1000) / 1000.0}]}
} -result {0.000 1.010 -0.990 0.000 0.000}

test pdev-2 {only periods with both edges inside FROM..TO are judged} -body {
    lmap x [meas::period_dev_pct $TF $VF 0.9 50.0 30e-9 80e-9] {format %.3f $x}
} -result {1.010 -0.990}

test pdev-3 {against a 25 MHz reference the same clock reads +100 %} -body {
    format %.1f [lindex [meas::period_dev_pct $TF $VF 0.9 25.0 0] 0]
} -result 100.0

test pdev-4 {a missing or zero reference fails} -body {
    list [catch {meas::period_dev_pct $TF $VF 0.9 0 0}] [catch {meas::period_dev_pct $TF $VF 0.9 abc 0}]
} -result {1 1}

test pdev-5 {a flat line has no periods} -body {
    meas::period_dev_pct {0 1 2 3} {0 0 0 0} 0.9 50 0
} -returnCodes error -match glob -result {*fewer than two rising*}

test ext-1 {extremes, one order} -body {
    meas::extremes {0.2 -0.61 0.67 0.1}
} -result {-0.61 0.67}

test ext-2 {extremes, the other order} -body {
    meas::extremes {0.67 0.1 -0.61 0.2}
} -result {-0.61 0.67}

test ext-3 {values of one sign keep their own extremes} -body {
    meas::extremes {0.3 0.5 0.4}
} -result {0.3 0.5}

test ext-4 {no values fails} -body {
    meas::extremes {}
} -returnCodes error -match glob -result {*no values*}

test ext-5 {a garbled value fails} -body {
    meas::extremes {0.1 x 0.2}
} -returnCodes error -match glob -result {*non-number*}

cleanupTests

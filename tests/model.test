# tcltest cases for meas/fit.tcl (the model bench's fits): data with known
# answers, tight enough to catch a factor of 2 or a swapped sign; worst
# residuals in both orders; missing, garbled or too few points, which must
# fail. Then the real-number model itself in Icarus with its tt defaults
# (tb/tupclk_model_tb.sv): it compiles, its clock follows its law, and the
# counter reads the long gate within a count.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas fit.tcl]

proc fmt {list {f %.6f}} {lmap x $list {format $f $x}}

test fit-1 {a quadratic through exact points: 2 + 3x - 0.5x^2, not its double or its mirror} -body {
    set xs {-2 -1 0 1 2.5}
    set ys [lmap x $xs {expr {2 + 3 * $x - 0.5 * $x * $x}}]
    fmt [fit::polyfit $xs $ys 2]
} -result {2.000000 3.000000 -0.500000}

test fit-2 {a falling line keeps its sign} -body {
    fmt [fit::linfit {0.70 0.75 0.80} {1.0 0.9 0.8}]
} -result {2.400000 -2.000000}

test fit-3 {least squares over more points than coefficients: the mean line} -body {
    # y = 1 + x with +0.1/-0.1/-0.1/+0.1 about it: the line itself
    list [fmt [fit::linfit {0 1 2 3} {1.1 1.9 2.9 4.1}]] [fmt [fit::linfit {0 1 2 3} {1.1 1.9 3.1 3.9}]]
} -result {{1.000000 1.000000} {1.060000 0.960000}}

test fit-4 {the ring's law: ln f from two points gives G and the 50 MHz point} -body {
    # f = 50 MHz exp(8 (V - 0.75)) at 0.745 and 0.760 V
    set vs {0.745 0.760}
    set lf [lmap v $vs {expr {log(50e6) + 8.0 * ($v - 0.75)}}]
    lassign [fit::linfit $vs $lf] a b
    list [format %.4f $b] [format %.6f [fit::cross $a $b [expr {log(50e6)}]]]
} -result {8.0000 0.750000}

test fit-5 {two bases: V_ref = 1.30 - 3e-6 dT + 0.004 (VDD - 1.8)} -body {
    set rows {}
    set ys {}
    foreach t {-40 27 85} {
        foreach v {1.62 1.8 1.98} {
            lappend rows [list 1.0 [expr {$t - 27.0}] [expr {$v - 1.8}]]
            lappend ys [expr {1.30 - 3e-6 * ($t - 27) + 0.004 * ($v - 1.8)}]
        }
    }
    set c [fit::lsq $rows $ys]
    list [format %.6f [lindex $c 0]] [format %.2e [lindex $c 1]] [format %.5f [lindex $c 2]]
} -result {1.300000 -3.00e-06 0.00400}

test fit-6 {eval_poly and cross: known values, signs kept} -body {
    list [fit::eval_poly {1 -2 0.5} 2] [fit::cross 1 2 5] [fit::cross 1 -2 5] [fit::cross 1 2 4]
} -result {-1.0 2.0 -2.0 1.5}

test residual-1 {the worst residual, negative first} -body {
    # points off the line y = x by +0.1 and -0.3
    fit::max_residual {{1 0} {1 1}} {0.1 0.7} {0 1}
} -result -0.30000000000000004

test residual-2 {the worst residual, positive last} -body {
    format %.3f [fit::max_residual {{1 0} {1 1}} {-0.1 1.3} {0 1}]
} -result 0.300

test fail-1 {fewer points than coefficients fail} -body {
    fit::polyfit {0 1} {1 2} 2
} -returnCodes error -match glob -result {*2 points for 3 coefficients*}

test fail-2 {one point makes no line} -body {
    fit::linfit {0.75} {17.7}
} -returnCodes error -match glob -result {*two points*}

test fail-3 {a garbled value fails} -body {
    fit::linfit {0.74 0.75 0.76} {17.6 17.7x 17.8}
} -returnCodes error -match glob -result {*non-number*17.7x*}

test fail-4 {a missing value fails} -body {
    fit::linfit {0.74 0.75 0.76} {17.6 17.8}
} -returnCodes error -match glob -result {*2 values for 3 rows*}

test fail-5 {points at one abscissa fix no slope} -body {
    fit::linfit {0.75 0.75 0.75} {17.6 17.7 17.8}
} -returnCodes error -match glob -result {*singular*}

test fail-6 {rows of unequal length fail} -body {
    fit::lsq {{1 0} {1 1 2}} {0 1}
} -returnCodes error -match glob -result {*unequal*}

test fail-7 {a flat line reaches no level; an empty fit fails} -body {
    list [catch {fit::cross 1 0 2} e1] [catch {fit::lsq {} {}} e2] $e2
} -result {1 1 {fit: 0 values for 0 rows}}

test fail-8 {a degree that is not a whole number fails} -body {
    fit::polyfit {0 1 2} {0 1 4} two
} -returnCodes error -match glob -result {*whole number*}

# The model with its defaults (the tt fit) and the counter, in Icarus.
set out [file join $root build tests]
file mkdir $out
test model-1 {the model compiles, its clock follows its law, the long gate reads within 1 count} -body {
    set vvp [file join $out model_tb]
    exec iverilog -g2012 -o $vvp [file join $root tb tupclk_model_tb.sv] \
        [file join $root model tupclk_model.sv] [file join $root rtl tupclk_counter.sv] 2>@1
    set log [exec vvp -n $vvp +vdd=1.8]
    if {[regexp -line {^ERROR.*} $log e] || ![regexp -line {^end$} $log]} {error "incomplete run: $log"}
    set bad {}
    foreach {- t fh fc} [regexp -all -line -inline {^clock temp (\S+) f_hz (\S+) f_clk (\S+)$} $log] {
        if {abs($fc - $fh) > 1e-6 * $fh} {lappend bad "clock $t"}
    }
    set n 0
    foreach {- t ph code fh cyc} [regexp -all -line -inline {^count temp (\S+) phase (\S+) code (\d+) f_hz (\S+) cycles (\d+)$} $log] {
        incr n
        if {abs($code - $fh * 1024 / 10e6) >= 1} {lappend bad "count $t $ph"}
    }
    regexp -line {^trim code (\d+) f_hz (\S+)$} $log -> code f
    list $bad $n [expr {abs($f - 50e6) < 0.004 * 50e6}] [llength [regexp -all -line -inline {^law code} $log]]
} -result {{} 9 1 64}

cleanupTests

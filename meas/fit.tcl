# meas/fit.tcl: least-squares fits for the real-number model's constants
# (benches/model.tcl), in Tcl. Each proc fails with an error, never a zero
# or a guess, on missing, garbled or too few points, or a singular fit.
package provide tupclk::fit 0.1

namespace eval ::fit {
    namespace export numbers lsq linfit polyfit eval_poly cross max_residual
}

# numbers LIST WHAT: LIST itself when every item is a number, else an error.
proc ::fit::numbers {list what} {
    foreach x $list {
        if {![string is double -strict $x]} {
            error "fit: $what holds a non-number: '$x'"
        }
    }
    return $list
}

# lsq ROWS YS: the coefficients c that minimise |A c - y| in least squares,
# where ROWS is the list of A's rows (each row the basis functions at one
# point) and YS the measured values, one a row. Needs at least as many
# points as coefficients and a non-singular basis. Normal equations with
# partial pivoting (the fits here have at most a handful of coefficients).
proc ::fit::lsq {rows ys} {
    numbers $ys values
    set n [llength $rows]
    if {$n == 0 || $n != [llength $ys]} {
        error "fit: [llength $ys] values for $n rows"
    }
    set k [llength [lindex $rows 0]]
    if {$k == 0} {error "fit: a row has no basis function"}
    foreach r $rows {
        numbers $r "a row"
        if {[llength $r] != $k} {error "fit: rows of unequal length"}
    }
    if {$n < $k} {error "fit: $n points for $k coefficients"}
    # normal equations M c = b, with M = A'A and b = A'y
    set m {}
    for {set i 0} {$i < $k} {incr i} {
        set row {}
        for {set j 0} {$j < $k} {incr j} {
            set s 0.0
            foreach r $rows {set s [expr {$s + [lindex $r $i] * [lindex $r $j]}]}
            lappend row $s
        }
        set s 0.0
        foreach r $rows y $ys {set s [expr {$s + [lindex $r $i] * $y}]}
        lappend row $s
        lappend m $row
    }
    # scale for the singularity test: the largest diagonal term
    set scale 0.0
    for {set i 0} {$i < $k} {incr i} {
        set scale [expr {max($scale, abs([lindex $m $i $i]))}]
    }
    if {$scale == 0} {error "fit: the basis is zero at every point"}
    for {set col 0} {$col < $k} {incr col} {
        set piv $col
        for {set i [expr {$col + 1}]} {$i < $k} {incr i} {
            if {abs([lindex $m $i $col]) > abs([lindex $m $piv $col])} {set piv $i}
        }
        if {abs([lindex $m $piv $col]) <= 1e-12 * $scale} {
            error "fit: singular fit (the points do not fix coefficient $col)"
        }
        if {$piv != $col} {
            set tmp [lindex $m $col]
            lset m $col [lindex $m $piv]
            lset m $piv $tmp
        }
        set p [lindex $m $col $col]
        for {set i 0} {$i < $k} {incr i} {
            if {$i == $col} continue
            set f [expr {[lindex $m $i $col] / $p}]
            if {$f == 0} continue
            for {set j $col} {$j <= $k} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] - $f * [lindex $m $col $j]}]
            }
        }
    }
    set c {}
    for {set i 0} {$i < $k} {incr i} {
        lappend c [expr {[lindex $m $i $k] / [lindex $m $i $i]}]
    }
    return $c
}

# linfit XS YS: {a b} of y = a + b x in least squares (two or more
# distinct x).
proc ::fit::linfit {xs ys} {
    numbers $xs abscissae
    if {[llength $xs] < 2} {error "fit: a line needs two points"}
    set rows [lmap x $xs {list 1.0 $x}]
    return [lsq $rows $ys]
}

# polyfit XS YS DEG: {c0 c1 ... cDEG} of y = sum ci x^i in least squares.
proc ::fit::polyfit {xs ys deg} {
    numbers $xs abscissae
    if {![string is integer -strict $deg] || $deg < 0} {
        error "fit: polynomial degree must be a whole number, not '$deg'"
    }
    set rows {}
    foreach x $xs {
        set r {}
        for {set i 0} {$i <= $deg} {incr i} {lappend r [expr {pow($x, $i)}]}
        lappend rows $r
    }
    return [lsq $rows $ys]
}

# eval_poly COEFFS X: sum ci x^i.
proc ::fit::eval_poly {coeffs x} {
    numbers $coeffs coefficients
    numbers [list $x] abscissa
    set s 0.0
    set i 0
    foreach c $coeffs {
        set s [expr {$s + $c * pow($x, $i)}]
        incr i
    }
    return $s
}

# cross A B Y: the x at which the line y = A + B x reaches Y.
proc ::fit::cross {a b y} {
    numbers [list $a $b $y] "a line or its level"
    if {$b == 0} {error "fit: a flat line reaches no level"}
    return [expr {double($y - $a) / $b}]
}

# max_residual ROWS YS COEFFS: the largest |y - A c| over the points, signed.
proc ::fit::max_residual {rows ys coeffs} {
    if {[llength $rows] != [llength $ys] || ![llength $ys]} {
        error "fit: residual needs as many values as rows"
    }
    set worst 0.0
    foreach r $rows y $ys {
        if {[llength $r] != [llength $coeffs]} {error "fit: a row does not match the coefficients"}
        set s 0.0
        foreach a $r c $coeffs {set s [expr {$s + $a * $c}]}
        set e [expr {$y - $s}]
        if {abs($e) > abs($worst)} {set worst $e}
    }
    return $worst
}

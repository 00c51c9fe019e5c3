# meas/clock.tcl: measurements of a clock waveform written by ngspice's
# wrdata (columns: time value, one pair per saved vector), in Tcl.
# Each proc fails with an error, never a zero, on missing or garbled input.
package provide tupclk::meas 0.1

namespace eval ::meas {
    namespace export read_wrdata crossings periods duty freq_mhz \
        settled_after worst_dev deviation_pct count_expected \
        period_dev_pct extremes
}

# read_wrdata FILE ?COLUMN?: two lists {times values} from a wrdata file;
# COLUMN counts the saved vectors from 0 (wrdata writes time value pairs).
proc ::meas::read_wrdata {file {column 0}} {
    variable cache
    if {![file readable $file]} {
        error "meas: no waveform file $file"
    }
    # The key holds the file's last 256 bytes too: a session that rewrites
    # the file within one second at the same size (ngspice's fixed-width
    # lines) must not get the old waveform back.
    set fh [open $file rb]
    seek $fh [expr {max(0, [file size $file] - 256)}]
    set tail [read $fh]
    close $fh
    set key [list $file [file mtime $file] [file size $file] $tail]
    if {![info exists cache] || [lindex $cache 0] ne $key} {
        set cache [list $key [ReadColumns $file]]
    }
    set columns [lindex $cache 1]
    set need [expr {2 * $column + 2}]
    if {[llength $columns] < $need} {
        error "meas: $file has [llength $columns] columns, needs $need"
    }
    return [list [lindex $columns [expr {2 * $column}]] [lindex $columns [expr {2 * $column + 1}]]]
}

# ReadColumns FILE: every column of a wrdata file, checked: numeric, the same
# count on every line, time (the first column) never running backwards.
proc ::meas::ReadColumns {file} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set columns {}
    set width -1
    set n 0
    set last -1e99
    foreach line [split $text \n] {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {$width < 0} {
            set width [llength $words]
            for {set i 0} {$i < $width} {incr i} {lappend columns {}}
        } elseif {[llength $words] != $width} {
            error "meas: $file line $n has [llength $words] columns, not $width"
        }
        set i 0
        foreach w $words {
            if {![string is double -strict $w]} {
                error "meas: $file line $n is not numeric: [string trim $line]"
            }
            lset columns $i end+1 $w
            incr i
        }
        set t [lindex $words 0]
        if {$t < $last} {
            error "meas: $file line $n: time runs backwards"
        }
        set last $t
    }
    if {$width < 0 || [llength [lindex $columns 0]] < 2} {
        error "meas: $file holds fewer than two points"
    }
    return $columns
}

# crossings TIMES VALUES LEVEL DIR ?FROM?: linearly interpolated times where
# the waveform crosses LEVEL, DIR rise or fall, at or after FROM.
proc ::meas::crossings {times values level dir {from -1e99}} {
    if {$dir ni {rise fall}} {
        error "meas: crossing direction must be rise or fall, not $dir"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "meas: times and values differ in length or are too short"
    }
    set out {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v1 >= $level}]
        set down [expr {$v0 > $level && $v1 <= $level}]
        if {($dir eq "rise" && $up) || ($dir eq "fall" && $down)} {
            set tc [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$tc >= $from} {lappend out $tc}
        }
        set t0 $t1
        set v0 $v1
    }
    return $out
}

# periods TIMES VALUES LEVEL ?FROM?: the period of every whole cycle, rising
# edge to rising edge, at or after FROM.
proc ::meas::periods {times values level {from -1e99}} {
    set rises [crossings $times $values $level rise $from]
    if {[llength $rises] < 2} {
        error "meas: fewer than two rising edges after $from"
    }
    set out {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend out [expr {$b - $a}]
    }
    return $out
}

# duty TIMES VALUES LEVEL ?FROM?: high time over period, in percent, for
# every whole cycle (rise, fall, next rise) at or after FROM.
proc ::meas::duty {times values level {from -1e99}} {
    set rises [crossings $times $values $level rise $from]
    set falls [crossings $times $values $level fall $from]
    set out {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        set k [lsearch -sorted -real -bisect $falls $a]
        set f [lindex $falls [expr {$k + 1}]]
        if {$f eq "" || $f >= $b} {
            error "meas: no falling edge between rising edges at $a and $b"
        }
        lappend out [expr {100.0 * ($f - $a) / ($b - $a)}]
    }
    if {![llength $out]} {
        error "meas: no whole cycle after $from"
    }
    return $out
}

# freq_mhz TIMES VALUES LEVEL FROM ?TO?: mean frequency over the whole cycles
# between FROM and TO, in MHz.
proc ::meas::freq_mhz {times values level from {to 1e99}} {
    set rises {}
    foreach t [crossings $times $values $level rise $from] {
        if {$t <= $to} {lappend rises $t}
    }
    if {[llength $rises] < 2} {
        error "meas: fewer than two rising edges between $from and $to"
    }
    set n [expr {[llength $rises] - 1}]
    return [expr {$n / ([lindex $rises end] - [lindex $rises 0]) / 1e6}]
}

# settled_after TIMES VALUES TOL WINDOW: the earliest time after which the
# waveform stays within TOL of its final value for the rest of the record,
# and the record holds at least WINDOW of time after it; an error if not.
proc ::meas::settled_after {times values tol window} {
    set final [lindex $values end]
    set when [lindex $times 0]
    set out 0
    foreach t $times v $values {
        if {$out} {set when $t}
        set out [expr {abs($v - $final) > $tol}]
    }
    if {$out} {set when [lindex $times end]}
    if {[lindex $times end] - $when < $window} {
        error "meas: not settled within $tol for $window before the record ends"
    }
    return $when
}

# deviation_pct VALUE REF: percent deviation of VALUE from REF.
proc ::meas::deviation_pct {value ref} {
    if {![string is double -strict $value] || ![string is double -strict $ref] || $ref == 0} {
        error "meas: deviation needs two numbers and a non-zero reference"
    }
    return [expr {100.0 * ($value - $ref) / $ref}]
}

# worst_dev VALUES REF: the value of VALUES farthest from REF (signed).
proc ::meas::worst_dev {values ref} {
    if {![llength $values]} {
        error "meas: no values to pick a worst from"
    }
    set worst [lindex $values 0]
    foreach v $values {
        if {abs($v - $ref) > abs($worst - $ref)} {set worst $v}
    }
    return $worst
}

# period_dev_pct TIMES VALUES LEVEL FREF FROM ?TO?: the frequency of every
# whole cycle (rising edge to rising edge, both between FROM and TO) against
# FREF in MHz, in percent; a short period reads positive.
proc ::meas::period_dev_pct {times values level fref from {to 1e99}} {
    if {![string is double -strict $fref] || !($fref > 0)} {
        error "meas: period deviation needs a positive reference frequency, not $fref"
    }
    set rises {}
    foreach t [crossings $times $values $level rise $from] {
        if {$t <= $to} {lappend rises $t}
    }
    if {[llength $rises] < 2} {
        error "meas: fewer than two rising edges between $from and $to"
    }
    set out {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend out [expr {100.0 * (1e-6 / ($b - $a) - $fref) / $fref}]
    }
    return $out
}

# extremes VALUES: {lowest highest} of VALUES.
proc ::meas::extremes {values} {
    if {![llength $values]} {
        error "meas: no values to pick extremes from"
    }
    foreach v $values {
        if {![string is double -strict $v]} {
            error "meas: extremes of a non-number ($v)"
        }
    }
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# count_expected F_HZ GATE_CYCLES TCLK_HZ: the counter's expected code.
proc ::meas::count_expected {f_hz cycles tclk_hz} {
    if {$f_hz <= 0 || $cycles <= 0 || $tclk_hz <= 0} {
        error "meas: expected count needs positive frequency, gate and tester clock"
    }
    return [expr {$f_hz * $cycles / double($tclk_hz)}]
}

# average TIMES VALUES FROM TO: the time average of VALUES between FROM and
# TO (trapezoids, interpolated at both ends).
proc ::meas::average {times values from to} {
    if {$to <= $from} {
        error "meas: average needs an interval, not $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "meas: average from $from to $to lies outside the record"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [expr {$sum / ($to - $from)}]
}

# cycle_means TIMES VALUES EDGES: the mean of VALUES over each interval
# between successive EDGES (whole clock periods), as two lists {mids means}.
# A supply or bias node that ripples at the clock is judged settled on these.
# One pass builds the running integral; each interval then costs a search.
proc ::meas::cycle_means {times values edges} {
    if {[llength $edges] < 2} {
        error "meas: fewer than two edges to average between"
    }
    if {[lindex $edges 0] < [lindex $times 0] || [lindex $edges end] > [lindex $times end]} {
        error "meas: edges lie outside the record"
    }
    set cum [list 0.0]
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        lappend cum $sum
    }
    set mids {}
    set means {}
    set prev [Integral $times $values $cum [lindex $edges 0]]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        set next [Integral $times $values $cum $b]
        lappend mids [expr {0.5 * ($a + $b)}]
        lappend means [expr {($next - $prev) / ($b - $a)}]
        set prev $next
    }
    return [list $mids $means]
}

# Integral TIMES VALUES CUM T: the running integral at time T, from the
# running integral CUM at the samples and a trapezoid to T.
proc ::meas::Integral {times values cum t} {
    set i [lsearch -sorted -real -bisect $times $t]
    if {$i < 0} {set i 0}
    if {$i >= [llength $times] - 1} {return [lindex $cum end]}
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    set vt [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0) : $v0}]
    return [expr {[lindex $cum $i] + 0.5 * ($v0 + $vt) * ($t - $t0)}]
}

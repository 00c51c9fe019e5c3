# trimsearch.tcl: the trim search of the trim bench. It finds the code that
# a successive-approximation trim toward the target finds (the highest code
# whose frequency is at or below the target, then the nearer of it and the
# next code up; code 0 and code 1 compared when every code is above), with
# fewer points: it brackets the target between a code at or below it and a
# code above it, each new code predicted from the nearest measured ones on a
# log-frequency line (the design's step, about 0.64 % a code, until two
# points give their own slope), until the bracket is one code wide.
# Frequency must rise with code (rows trim_step, trim_up, trim_down).
namespace eval ::trimsearch {
    # ln f per code assumed before two points are measured (0.64 %)
    variable step [expr {log(1.0064)}]
}

# search FCMD TARGET ?START?: FCMD is a command prefix called with one code
# (0-63) that returns that code's frequency. Returns a dict: code, the chosen
# code; f, its frequency; measured, a dict code -> frequency of every code
# it asked for (each asked once).
proc ::trimsearch::search {fcmd target {start 32}} {
    variable step
    if {!($target > 0)} {error "trimsearch: target $target is not a positive frequency"}
    set meas [dict create]
    set lo -1     ;# highest measured code at or below the target
    set hi 64     ;# lowest measured code above it
    set c $start
    while {$hi - $lo > 1} {
        set f [{*}$fcmd $c]
        if {![string is double -strict $f] || !($f > 0)} {
            error "trimsearch: code $c gave no frequency ($f)"
        }
        dict for {k v} $meas {
            if {($k < $c && !($v < $f)) || ($k > $c && !($v > $f))} {
                error "trimsearch: frequency does not rise with code (codes $k and $c)"
            }
        }
        dict set meas $c $f
        if {$f <= $target} {set lo $c} else {set hi $c}
        if {$hi - $lo <= 1} break
        # slope from the two measured codes nearest the target, else the design's
        set s $step
        if {$lo >= 0 && $hi <= 63} {
            set s [expr {(log([dict get $meas $hi]) - log([dict get $meas $lo])) / ($hi - $lo)}]
        }
        if {!($s > 0)} {error "trimsearch: frequency does not rise with code ($lo, $hi)"}
        set n [expr {$c + round(log($target / $f) / $s)}]
        # inside the bracket, at least one code away from the ends
        set n [expr {max($lo + 1, min($hi - 1, $n))}]
        if {$n == $c} {set n [expr {$f <= $target ? $c + 1 : $c - 1}]}
        set c $n
    }
    # the nearer of the bracket's two codes (as the SAR's last comparison)
    if {$lo < 0} {
        set a 0
    } else {
        set a $lo
    }
    if {![dict exists $meas $a]} {dict set meas $a [{*}$fcmd $a]}
    set code $a
    set f [dict get $meas $a]
    if {$a < 63} {
        set b [expr {$a + 1}]
        if {![dict exists $meas $b]} {dict set meas $b [{*}$fcmd $b]}
        set fb [dict get $meas $b]
        if {abs($fb - $target) < abs($f - $target)} {
            set code $b
            set f $fb
        }
    }
    return [dict create code $code f $f measured $meas]
}

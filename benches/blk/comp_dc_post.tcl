# comp_dc_post.tcl LOG ?LOG...?: derived figures of the comp_dc block run
# (benches/blk/comp_dc.sp), one log per corner (make blk ... writes
# build/blk/comp_dc-CORNER/run.log). For each log and temperature: R201's
# one-code steps ln(R(c)/R(c+1)) in % (min, max, all positive = monotonic),
# the frequency steps they give at n = |dln f/dln R201| 0.58/0.62/0.72, the
# span R(0)/R(63); at codes 0/32/63 R201's TC (ppm/K, -40..85 C) and V_COMP's
# slope (mV/K, -40..27 and 27..85 C); the lowest switched node (T63 at code 0).
#   tclsh benches/blk/comp_dc_post.tcl build/blk/comp_dc-tt/run.log ...
foreach log $argv {
    set fh [open $log]
    set fig [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) *= *(\S+)} $line - k val]} {dict set fig $k $val}
    }
    close $fh
    set run [file tail [file dirname $log]]
    foreach tg {m40 t27 p85} {
        set steps {}
        for {set c 0} {$c < 63} {incr c} {
            set ra [dict get $fig r201_c${c}_$tg]
            set rb [dict get $fig r201_c[expr {$c + 1}]_$tg]
            lappend steps [expr {100 * log($ra / $rb)}]
        }
        set s [lsort -real $steps]
        set lo [lindex $s 0]
        set hi [lindex $s end]
        set span [expr {[dict get $fig r201_c0_$tg] / [dict get $fig r201_c63_$tg]}]
        set fs {}
        foreach n {0.58 0.62 0.72} {
            lappend fs [format "n %.2f: %.3f-%.3f%%" $n [expr {$n * $lo}] [expr {$n * $hi}]]
        }
        puts [format "%s %s: R201 steps %.3f-%.3f%% (%s), span %.4f; f steps %s" $run $tg $lo $hi \
            [expr {$lo > 0 ? "monotonic" : "NOT monotonic"}] $span [join $fs ", "]]
        puts [format "%s %s: lowest switched node (T63, code 0) %.4f V" $run $tg [dict get $fig lowest_node_c0_$tg]]
    }
    foreach c {0 32 63} {
        set r(m) [dict get $fig r201_c${c}_m40]
        set r(t) [dict get $fig r201_c${c}_t27]
        set r(p) [dict get $fig r201_c${c}_p85]
        set vc(m) [dict get $fig vcomp_c${c}_m40]
        set vc(t) [dict get $fig vcomp_c${c}_t27]
        set vc(p) [dict get $fig vcomp_c${c}_p85]
        puts [format "%s code %2d: R201 %.3f/%.3f/%.3f kohm, TC %.0f ppm/K (-40..27 %.0f, 27..85 %.0f); V_COMP %.4f/%.4f/%.4f V, slope %.4f / %.4f mV/K, I_CO %.2f uA at 27 C" \
            $run $c $r(m) $r(t) $r(p) \
            [expr {1e6 * ($r(p) - $r(m)) / $r(t) / 125}] \
            [expr {1e6 * ($r(t) - $r(m)) / $r(t) / 67}] [expr {1e6 * ($r(p) - $r(t)) / $r(t) / 58}] \
            $vc(m) $vc(t) $vc(p) [expr {1e3 * ($vc(t) - $vc(m)) / 67}] [expr {1e3 * ($vc(p) - $vc(t)) / 58}] \
            [dict get $fig ico_c${c}_t27]]
    }
}

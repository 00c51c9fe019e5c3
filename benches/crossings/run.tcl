# run.tcl: the crossings of the specification's ranges (`make crossings`,
# outside CI). Each block's shortest bench once at each crossing corner:
#   reference          refstart (1 us and 100 us ramps)
#   regulator          ldo_ac (loop gain with the IP's own load, code 32)
#   replica            rep_ac (loop gain)
#   core and converter clk (whole IP: frequency, duty, current)
#   ring's crossing    benches/blk/core_cross.sp (tail VSD, R5)
#   converter          benches/blk/outmux_d2s.sp (duty alone)
#   test mux           benches/blk/outmux_ron.sp (TG Ron, R10)
# The sign-off decks run through `signoff sim` on the crossings
# configuration beside this script; the block decks through `make blk`.
# Every figure line goes to build/crossings/results.txt with its bench and
# corner; a bench that fails is written as FAILED with its log's path, and
# the script exits 1 at the end if any did (results are kept either way).
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set cfg benches/crossings/tupclk_crossings.toml
set corners {ss_cold_lv ff_hot_lv ss_rlow ff_rhigh fs_cold_lv sf_cold_lv}
set decks {refstart ldo_ac rep_ac clk}
set blocks {core_cross outmux_d2s outmux_ron}
file mkdir build/crossings
set out [open build/crossings/results.txt w]
set failed 0
proc note {text} {
    global out
    puts $text
    puts $out $text
    flush $out
}
foreach corner $corners {
    foreach b $decks {
        set rc [catch {exec signoff sim $cfg $b --corner $corner 2>@1} log]
        set lines [lsearch -all -inline -regexp [split $log \n] "^$b $corner: "]
        if {$rc || [llength $lines] == 0} {
            note "$corner $b FAILED (signoff sim exit $rc)"
            set fh [open build/crossings/$b-$corner.log w]; puts $fh $log; close $fh
            incr failed
        } else {
            foreach l $lines {note "$corner $l"}
        }
    }
    foreach b $blocks {
        set rc [catch {exec make -s blk DECK=benches/blk/$b.sp CORNER=$corner 2>@1} log]
        set lines [lsearch -all -inline -regexp [split $log \n] {^[A-Za-z_][A-Za-z0-9_]* *= }]
        if {$rc || [llength $lines] == 0} {
            note "$corner $b FAILED (make blk exit $rc)"
            incr failed
        } else {
            note "$corner $b: [join [lmap l $lines {regsub -all { +} [string trim $l] {}}] {, }]"
        }
    }
}
close $out
exit [expr {$failed > 0}]

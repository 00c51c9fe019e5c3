# tests/all.tcl: runs every tests/*.test file in its own interpreter and
# ends with one line 'N passed, N failed' over all of them. Exits 1 if any
# case failed or a file could not run.
package require tcltest
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken 0
foreach file [lsort [glob -directory $here *.test]] {
    set code [catch {exec [info nameofexecutable] $file 2>@1} log]
    puts $log
    if {[regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> t p s f]} {
        incr passed $p
        incr failed $f
    } else {
        puts "[file tail $file]: no tcltest summary (exit $code)"
        incr broken
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

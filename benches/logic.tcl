# logic.tcl: the logic bench (row logic_bench; no_corners). Compiles and
# runs, in Icarus, the counter's two benches in $SIGNOFF_DIR/logic
# (build/logic without signoff):
#   tb/tupclk_counter_tb.sv        self-checking bench around the model
#                                  (model/tupclk_model.sv, its default tt
#                                  constants) and rtl/tupclk_counter.sv
#   tb/tupclk_counter_reset_tb.sv  the reset test (any X or Z fails)
# with iverilog -g2012 and vvp -n, fixed seed +seed=1. Each bench prints
# PASS or FAIL a check, and ends with "NAME: N checks, M failures".
# Prints failures = the failed checks of both. A bench that can't run fails
# the whole bench with a non-zero exit and no figure: a compile error, a
# crash or non-zero exit, no summary line or a second one, a summary line
# that does not parse, or a summary that disagrees with the PASS and FAIL
# lines counted.
#   tclsh benches/logic.tcl [-model FILE]   (FILE in place of the model)
set root [pwd]
set model [file join $root model tupclk_model.sv]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-model"} {
    set model [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh benches/logic.tcl \[-model FILE\]"
    exit 2
}
if {[info exists env(SIGNOFF_DIR)]} {
    set work [file join $env(SIGNOFF_DIR) logic]
} else {
    set work [file join $root build logic]
}
file mkdir $work
set rtl [file join $root rtl tupclk_counter.sv]
set seed 1

proc fail {msg} {
    puts stderr "logic: $msg"
    exit 1
}

# compile and run one bench; returns its failed checks
proc run_bench {name sources} {
    global work seed
    foreach f $sources {
        if {![file isfile $f]} {fail "$name: no $f"}
    }
    set vvp [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $vvp
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources >& [file join $work $name.compile.log]}] \
            || ![file isfile $vvp]} {
        fail "$name: iverilog failed; see [file join $work $name.compile.log]"
    }
    if {[catch {exec vvp -n $vvp +seed=$seed >& $log} err]} {
        fail "$name: vvp failed ($err); see $log"
    }
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set pass 0
    set failed 0
    set summaries 0
    foreach line [split $text \n] {
        if {[string match "PASS *" $line]} {
            incr pass
        } elseif {[string match "FAIL *" $line]} {
            incr failed
            puts "logic: $name: $line"
        } elseif {[string match "$name:*" $line]} {
            incr summaries
            if {![regexp "^$name: (\[0-9\]+) checks, (\[0-9\]+) failures\$" $line -> n m]} {
                fail "$name: summary line does not parse: $line"
            }
        }
    }
    if {$summaries != 1} {fail "$name: $summaries summary lines (one expected); see $log"}
    if {$n != $pass + $failed || $m != $failed} {
        fail "$name: summary says $n checks, $m failures; the log has $pass PASS and $failed FAIL lines"
    }
    if {$n == 0} {fail "$name: no checks"}
    puts "logic: $name: $n checks, $m failures"
    return $m
}

set total 0
incr total [run_bench tupclk_counter_tb [list \
    [file join $root tb tupclk_counter_tb.sv] $rtl $model]]
incr total [run_bench tupclk_counter_reset_tb [list \
    [file join $root tb tupclk_counter_reset_tb.sv] $rtl]]
puts "failures = $total"

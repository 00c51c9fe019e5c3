# tcltest cases for benches/lib/ngpipe.tcl: which ngspice lines void a run.
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. benches lib ngpipe.tcl]

proc fails {line} {regexp -nocase $::ngpipe::failure $line}

test ngpipe-1 {ngspice's error lines void the run} -body {
    lmap line {
        "Error: there aren't any circuits loaded."
        "Error: no such vector clk"
        "ERROR: unknown subckt"
        "  fatal: out of memory"
        "doAnalyses: TRAN:  Timestep too small; time = 1e-07"
        "tran simulation(s) aborted"
        "no such command available in ngspice: trann"
        "Transient op failed!"
    } {fails $line}
} -result {1 1 1 1 1 1 1 1}

test ngpipe-2 {ordinary lines do not} -body {
    lmap line {
        "Warning: xdut.xbm.xr1n.xd1:ndiode: IKR too small - model effect disabled!"
        "errors = 0"
        "xdut.xerror_amp.n1       0.75"
        "Initial Transient Solution"
        "tran simulation interrupted"
    } {fails $line}
} -result {0 0 0 0 0}

cleanupTests

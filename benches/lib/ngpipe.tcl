# ngpipe.tcl: one interactive ngspice session driven through a pipe, for the
# command benches and block scripts that run many points in one session
# (benches/lib/ipsweep.tcl, benches/blk/core_score.tcl). One session at a
# time; every line ngspice prints goes to the session's log. A command's
# output is returned as a list of lines; an ngspice error, a time step too
# small, an aborted simulation or an unknown command raises an error that
# names the command (a check that cannot run fails).
namespace eval ::ngpipe {
    variable ng ""
    variable log ""
    variable who ngpipe
    # lines that void a run (\y is a word boundary in Tcl; \b is a backspace)
    variable failure {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such command|failed!}
}

# open_session DECK LOGFILE ?WHO?: start ngspice -p on DECK; WHO prefixes errors.
proc ::ngpipe::open_session {deck logfile {who ngpipe}} {
    variable ng
    variable log
    set ::ngpipe::who $who
    set log [open $logfile w]
    set ng [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $ng -buffering line
    cmd "echo session open"
}

# cmd TEXT: send one command, return its output lines.
proc ::ngpipe::cmd {text} {
    variable ng
    variable log
    variable who
    puts $ng $text
    puts $ng "echo @@end@@"
    set out {}
    while {1} {
        if {[gets $ng line] < 0} {
            error "$who: ngspice ended during '$text'"
        }
        puts $log $line
        if {[string trim $line] eq "@@end@@"} break
        lappend out $line
        if {[regexp -nocase $::ngpipe::failure $line]} {
            flush $log
            error "$who: ngspice: [string trim $line] (during '$text')"
        }
    }
    return $out
}

proc ::ngpipe::close_session {} {
    variable ng
    variable log
    catch {puts $ng "quit"; flush $ng}
    catch {close $ng}
    close $log
}

# benches/ds/lib.tcl: deck assembly and sessions for the datasheet runs
# outside sign-off (scripts/ds_plots.tcl, scripts/jitter.tcl). Decks take the
# corner's model cards the way `make blk` does (scripts/kit_header.tcl
# CORNER TEMP VDD) with signoff's own option (reltol 1e-4), then the leaves
# build/xschem/*.spice except the core's own (comp, replica, dcell), then the
# drawn core's reduced extraction build/layout/tupclk_core.sim.spice. Project
# .include lines are inlined (paths relative to the including file), so a
# deck runs from any folder. One ngspice thread a run.
source [file join [file dirname [info script]] .. lib ngpipe.tcl]

namespace eval ::ds {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable core_leaves {tupclk_comp tupclk_replica tupclk_dcell}
    variable extracted build/layout/tupclk_core.sim.spice
    # the corners of the locked file: process, supply, temperature
    variable corners {
        tt      {process tt vdd 1.8  temp 27  rescap "typical"}
        ss_cold {process ss vdd 1.62 temp -40 rescap "high"}
        ff_hot  {process ff vdd 1.98 temp 85  rescap "low"}
    }
}

# ds::path REL: a path under the project's root.
proc ::ds::path {rel} {
    variable root
    return [file join $root $rel]
}

# ds::read FILE / ds::write FILE TEXT
proc ::ds::read {file} {
    set fh [open $file]
    set text [::read $fh]
    close $fh
    return $text
}
proc ::ds::write {file text} {
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts -nonewline $fh $text
    close $fh
}

# ds::header CORNER ?TEMP? ?VDD?: the corner's model cards, .temp and
# .param vdd (scripts/kit_header.tcl), and signoff's reltol.
proc ::ds::header {corner {temp -} {vdd -}} {
    variable root
    set text [exec tclsh [file join $root scripts kit_header.tcl] $corner $temp $vdd]
    return "$text\n.option reltol=1e-4\n"
}

# ds::cells ?CORE?: the leaf netlists of the whole IP with the core as its
# extraction (CORE: another core file, e.g. a rewired copy of it).
proc ::ds::cells {{core ""}} {
    variable root
    variable core_leaves
    variable extracted
    if {$core eq ""} {set core [file join $root $extracted]}
    if {![file exists $core]} {
        error "ds: no extracted core $core (make all)"
    }
    set text ""
    foreach f [lsort [glob -nocomplain [file join $root build xschem *.spice]]] {
        if {[file rootname [file tail $f]] in $core_leaves} continue
        append text [read $f] \n
    }
    if {![regexp {tupclk_ldo} $text]} {
        error "ds: no leaf netlists in build/xschem (make netlist)"
    }
    append text [read $core] \n
    return $text
}

# ds::inline FILE: the file's text with every .include of a project file
# replaced by that file's text (recursively); kit includes stay as they are.
proc ::ds::inline {file} {
    variable root
    set dir [file dirname [file normalize $file]]
    set out ""
    foreach line [split [read $file] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> inc]} {
            set full [file normalize [file join $dir $inc]]
            if {[string match $root/* $full]} {
                append out "* ---- $inc (inlined)\n" [inline $full] "\n"
                continue
            }
        }
        append out $line \n
    }
    return $out
}

# ds::workdir NAME: build/ds/NAME with the run's .spiceinit (one thread).
proc ::ds::workdir {name} {
    global env
    set dir [path [file join build ds $name]]
    file mkdir $dir
    write [file join $dir .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
    set env(SPICE_USERINIT_DIR) $dir
    set env(SIGNOFF_DIR) $dir
    return $dir
}

# ds::cpu_s: CPU seconds (user + system) of the open ngpipe session so far.
proc ::ds::cpu_s {} {
    set pid [lindex [pid $::ngpipe::ng] 0]
    set stat [read /proc/$pid/stat]
    # fields after the command name in parentheses: state is field 3
    set rest [string range $stat [expr {[string last ")" $stat] + 2}] end]
    set f [split $rest " "]
    return [expr {([lindex $f 11] + [lindex $f 12]) / 100.0}]
}

# ds::finish: CPU seconds of the session, then close it.
proc ::ds::finish {} {
    set cpu [cpu_s]
    ::ngpipe::close_session
    return $cpu
}

# ds::values LINES: a dict of every "name = number" line ngspice printed.
proc ::ds::values {lines} {
    set d {}
    foreach line $lines {
        if {[regexp {^\s*([\w.()\[\]@:]+)\s*=\s*(\S+)\s*$} $line -> n v] && [string is double -strict $v]} {
            dict set d [string tolower $n] $v
        }
    }
    return $d
}

# ds::getv NAMES...: print ngspice vectors (or expressions of one scalar)
# and return their values as a list, in order; an error if one is missing.
proc ::ds::getv {args} {
    set out {}
    foreach n $args {
        set lines [::ngpipe::cmd "print $n"]
        set v ""
        foreach line $lines {
            if {[regexp {=\s*(\S+?),?\s*$} $line -> x] && [string is double -strict $x]} {
                set v $x
            }
        }
        if {$v eq ""} {error "ds: no value for $n: [join $lines { }]"}
        lappend out $v
    }
    return $out
}

# ds::stamp: the date of the run, for the tables' first lines.
proc ::ds::stamp {} {
    return [clock format [clock seconds] -format "%Y-%m-%d %H:%M %Z"]
}

# ds::core_id: which core netlist a run used, for the tables' first lines.
proc ::ds::core_id {} {
    variable extracted
    set f [path $extracted]
    return "extracted core $extracted ([clock format [file mtime $f] -format %Y-%m-%d])"
}

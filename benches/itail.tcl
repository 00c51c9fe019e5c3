# itail.tcl: the itail bench (project row itail; design review R14, R20), a
# command bench because the core is drawn: its extraction is one flat
# subcircuit whose devices are renumbered, so the three currents that the
# row compares are found here by their nets and written into the deck
# benches/itail.sp (which says what is measured):
#   @IT@   stage 1's tail: the pfet_01v8_lvt devices with gate VBP and a
#          terminal on stage 1's tail node (xring/x1/cs)
#   @IR@   the replica's tail: gate VBP, a terminal on xrep/rcs
#   @ICO@  M218: the nfet_01v8 devices with gate and a terminal on VCOMP
# Each is the sum of |id| over the devices found (a drawn device may be
# several in parallel). With --schematic the netlist is hierarchical and
# the devices are the schematic's own (xring.x1.xmt, xrep.xmrt, xcomp.xm218).
# Runs in $SIGNOFF_DIR; prints the deck's figures; exits non-zero when a
# device group is missing, ngspice fails or the deck reports an error.
set here [file dirname [file normalize [info script]]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        puts stderr "itail: $name is not set; run the bench through signoff"
        exit 2
    }
}

# the lines of subcircuit NAME in FILE, continuation lines joined
proc subckt_lines {file name} {
    set fh [open $file r]
    set text [read $fh]
    close $fh
    set text [regsub -all {\n\+} $text { }]
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $line]} {set in 1; continue}
        if {$in && [regexp -nocase {^\s*\.ends} $line]} {return $out}
        if {$in} {lappend out $line}
    }
    if {!$in} {error "itail: no subcircuit $name in $file"}
    error "itail: subcircuit $name in $file has no .ends"
}

# current expression for devices {name model} in instance xcore
proc isum {devs} {
    set terms {}
    foreach d $devs {
        lassign $d n m
        lappend terms "abs(@m.xcore.[string tolower $n].m$m\[id\])"
    }
    return [join $terms " + "]
}

set lines [subckt_lines $env(SIGNOFF_NETLIST) tupclk_core]
set hier 0
foreach line $lines {
    if {[regexp -nocase {^\s*x\S+\s.*\stupclk_ring\s*$} $line]} {set hier 1}
}
if {$hier} {
    set it [isum {{xring.x1.xmt sky130_fd_pr__pfet_01v8_lvt}}]
    set ir [isum {{xrep.xmrt sky130_fd_pr__pfet_01v8_lvt}}]
    set ico [isum {{xcomp.xm218 sky130_fd_pr__nfet_01v8}}]
    set cs xcore.xring.x1.cs
} else {
    set tail {}
    set rtail {}
    set m218 {}
    set csnet ""
    foreach line $lines {
        if {![regexp -nocase {^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\w+)} \
                $line -> n d g s b model]} continue
        set model [string tolower $model]
        set ds [list [string tolower $d] [string tolower $s]]
        set g [string tolower $g]
        if {$model eq "sky130_fd_pr__pfet_01v8_lvt" && $g eq "vbp"} {
            foreach t $ds {
                if {[regexp {^xring[._/]x1[._/]cs$} $t]} {lappend tail [list $n $model]; set csnet $t}
                if {[regexp {^xrep[._/]rcs$} $t]} {lappend rtail [list $n $model]}
            }
        }
        if {$model eq "sky130_fd_pr__nfet_01v8" && $g eq "vcomp" && "vcomp" in $ds} {
            lappend m218 [list $n $model]
        }
    }
    foreach {v what} {tail "stage 1's tail" rtail "the replica's tail" m218 M218} {
        if {[llength [set $v]] == 0} {
            puts stderr "itail: $what not found in the netlist's tupclk_core"
            exit 1
        }
    }
    puts "itail: stage 1's tail [llength $tail] device(s), the replica's [llength $rtail], M218 [llength $m218] (extracted)"
    set it [isum $tail]
    set ir [isum $rtail]
    set ico [isum $m218]
    set cs xcore.$csnet
}
set save {}
foreach e [list $it $ir $ico] {
    foreach t [regexp -all -inline {@[^\[\]]+\[id\]} $e] {lappend save $t}
}

set fh [open [file join $here itail.sp] r]
set deck [read $fh]
close $fh
set deck [string map [list @IT@ $it @IR@ $ir @ICO@ $ico @CS@ $cs @SAVE@ [join $save " "]] $deck]
# the deck's title line, then the corner's models and the netlist
set nl [string first \n $deck]
set deck "[string range $deck 0 $nl].include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n[string range $deck [expr {$nl + 1}] end]"
set run [file join $env(SIGNOFF_DIR) itail_run.sp]
set fh [open $run w]
puts -nonewline $fh $deck
close $fh
set log [file join $env(SIGNOFF_DIR) itail_run.log]
cd $env(SIGNOFF_DIR)
set rc [catch {exec ngspice -b $run >$log 2>@1}]
set fh [open $log r]
set out [read $fh]
close $fh
set bad [regexp -nocase -line {^\s*(error|fatal)\y.*$|timestep too small|simulation\(s\) aborted} $out what]
foreach line [split $out \n] {
    if {[regexp {^itail at } $line] || [regexp {^\s*(ratio_co_27|ratio_dev_pct)\s*=\s*\S+\s*$} $line]} {
        puts [string trim $line]
    }
}
if {$rc || $bad} {
    puts stderr "itail: ngspice failed ([string trim [expr {$bad ? $what : "exit status"}]]); log $log"
    exit 1
}
exit 0

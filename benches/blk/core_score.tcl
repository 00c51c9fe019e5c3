#!/usr/bin/env tclsh
# core_score.tcl: the ring/cell co-design score (architecture, "Ring law and
# compensation"; design review R18). Usage, from the project's root:
#   tclsh benches/blk/core_score.tcl CAND [CORNERS]
# CAND is a candidate file under build/sweep/ (a Tcl file that sets `cand`,
# a dict of benches/blk/core_cand.tcl's keys), or `product` for the product
# leaves (build/xschem dcell and replica, spice/tupclk_ring.spice) with
# M218 from the environment: K218 (units, default 4), M218_W, M218_L (1, 1).
# VSEL_GUESS (default 0.78 V) starts the 50 MHz search; SCORE_RELTOL and
# SCORE_STEP (default ngspice's 1e-3 and 0.1n) for the convergence check.
#
# For each corner (tt; ss_cold = ss, res/cap high, 1.62 V; ff_hot = ff,
# res/cap low, 1.98 V), one ngspice session of the ring and replica alone:
# VSEL forced through 1 kOhm, V_ref 1.30 V through 10 Ohm (0.1 Ohm in bench mode), both ramped in
# 1 us with VDD (the ring starts from the ramp, no kick or .ic), IB from VDD
# through 260 kOhm, ring outputs loaded by kit MOS gates as the converter.
# Each point is a 3 us transient (0.1 ns step); V_CTRL's means over 2.6-2.8
# and 2.8-3.0 us agree within 0.1 mV or the point fails; f from 30 periods
# of OUTP-OUTN from 1.6 us. In bench mode a point is 1.6 us from the
# operating point (see ring_deck): V_CTRL's halves 1.0-1.3 and 1.3-1.6 us,
# and f from 20 periods from 1.0 us, inside that settled window. At 27 C a
# secant search finds VSEL0, the value
# that gives 50 MHz (the die after trim), and two points 30 mV either side;
# at -40 and 85 C the same search finds the V_CTRL that gives f(VSEL0, 27 C).
# needed slope = (V_CTRL(27) - V_CTRL(-40))/67 K and (V_CTRL(85) -
# V_CTRL(27))/58 K, that is -(dln f/dT)/(dln f/dV_CTRL) over each span.
# The corners run in parallel (3 ngspice at most), then one short DC session
# per corner: M218 (K218 units, diode) against one res_high_po W=0.69 from
# 1.30 V, its length solved for V_COMP = VSEL0 at 27 C; the cell's slope over
# the same spans; n = |dln f/dln R201| at 27 C; and f at the code-32 length
# (tt's trimmed length) at each corner (untrimmed spread).
# Prints the table and score_mv_per_k = worst |need - cell| of the six pairs.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $here core_cand.tcl]
source [file join $here .. lib ngpipe.tcl]

namespace eval ::score {
    variable corners {
        tt      {tt 1.8}
        ss_cold {ss 1.62}
        ff_hot  {ff 1.98}
    }
    variable target 50.0
    variable ftol 0.0015
    variable npoint 0
    variable root $::root
}

# ---------------------------------------------------------------- session
proc ::score::open_session {deck logfile} {
    ::ngpipe::open_session $deck $logfile score
}
interp alias {} ::score::cmd {} ::ngpipe::cmd
interp alias {} ::score::close_session {} ::ngpipe::close_session

# values LINES NAMES: a dict of "name = value" lines printed by ngspice.
proc ::score::values {lines names} {
    set d {}
    foreach line $lines {
        if {[regexp {^\s*([\w()]+)\s*=\s*(\S+)} $line -> n v]} {
            foreach m $names {
                if {[string equal -nocase $n $m]} {dict set d $m $v}
            }
        }
    }
    foreach n $names {
        if {![dict exists $d $n]} {error "score: no value for $n"}
    }
    return $d
}

proc ::score::header {corner temp} {
    variable root
    variable corners
    global env
    if {[info exists ::score::bench]} {return ".include $env(SIGNOFF_HEADER)"}
    lassign [dict get $corners $corner] proc vdd
    return [exec tclsh [file join $root scripts kit_header.tcl] $corner $temp $vdd]
}

# ------------------------------------------------------------ ring session
proc ::score::ring_deck {file corner incl} {
    set fh [open $file w]
    puts $fh "core_score ring and replica, VSEL forced ($corner)"
    puts $fh [header $corner 27]
    foreach f $incl {puts $fh ".include $f"}
    global env
    if {[info exists env(SCORE_RELTOL)]} {puts $fh ".options reltol=$env(SCORE_RELTOL)"}
    if {[info exists ::score::bench]} {
        # the drawn core as one block (its extraction): VSEL forced, V_COMP
        # left to the cell at code 32, which only shares V_ref; KLU for the
        # ladder's many nodes (as the whole-IP decks). Each point starts
        # from the operating point with a small offset on OUTP (as the clk
        # bench): a point then costs 1.6 us, not 3 us from a ramp, since the
        # whole core is simulated (start-up from the ramp is the startup
        # bench's). V_ref through 0.1 Ohm: the whole core's 0.2 mA drops
        # 20 uV (10 Ohm put V_ref 2 mV low, about 0.3 mV of V_COMP).
        puts $fh {.param vs=0.88
Vdd vdd 0 {vdd}
Vrs vrefs 0 1.30
Rref vrefs vref 0.1
Rib vdd ib 260k
Vsel vsels 0 {vs}
Rsel vsels vsel 1k
.ic v(op)=0.2
.options klu
.param code=32
Xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ib op on vctrl vbp vdd tupclk_core}
        puts $fh ".include [file join $::score::root benches trim_pins.spice]"
    } else {
        puts $fh {.param vs=0.88
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrs vrefs 0 pwl(0 0 1u 1.30)
Rref vrefs vref 10
Rib vdd ib 260k
Vsel vsels 0 pwl(0 0 1u {vs})
Rsel vsels vsel 1k
Xrep vref 0 vsel vctrl vbp ib tupclk_replica
Xring vref 0 op on vctrl vbp tupclk_ring
* the core's estimated wire loads on V_CTRL and VBP
C2 vctrl 0 15f
C3 vbp 0 15f}
    }
    puts $fh {* converter input stand-in: kit MOS gates, about 8 fF on each output
XLN1 0 op 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1 vdd op vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2 0 on 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 vdd on vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.save v(op) v(on) v(vctrl) v(vsel) i(Vrs)
.end}
    close $fh
}

# point TEMP VSEL: one settled transient; dict f vctrl vsel lo hi duty iua,
# or f 0 when the ring did not run or did not settle.
proc ::score::point {temp vsel} {
    variable npoint
    variable cache
    set key [format "%g %.5f" $temp $vsel]
    if {[info exists cache($key)]} {return $cache($key)}
    set t0 [clock milliseconds]
    cmd "alterparam vs=$vsel"
    cmd "reset"
    cmd "option temp=$temp"
    global env
    set st [expr {[info exists env(SCORE_STEP)] ? $env(SCORE_STEP) : "0.1n"}]
    # windows (us): end of run, start of the period count, the two V_CTRL
    # halves, the swing window, and the periods counted. In bench mode (from
    # the operating point) the count starts with the settled window: 20
    # periods from 1.0 us end by 1.47 us at 43 MHz, inside the run, which
    # V_CTRL's halves (1.0-1.3, 1.3-1.6 us) judge settled. Outside bench
    # mode (from a ramp, the design records) 30 periods from 1.6 us.
    if {[info exists ::score::bench]} {
        lassign {1.6 1.0 1.0 1.3 1.0 20} te tc t1 t2 tw np
    } else {
        lassign {3 1.6 2.6 2.8 2.4 30} te tc t1 t2 tw np
    }
    cmd "tran $st ${te}u 0 $st"
    set m {ta tb tf va vb lo hi vsm iv}
    foreach n $m {cmd "let $n = -1"}
    cmd "meas tran ta when v(op)=v(on) rise=1 from=${tc}u"
    cmd "meas tran tb when v(op)=v(on) rise=[expr {$np + 1}] from=${tc}u"
    cmd "meas tran tf when v(op)=v(on) fall=1 from=${tc}u"
    cmd "meas tran va avg v(vctrl) from=${t1}u to=${t2}u"
    cmd "meas tran vb avg v(vctrl) from=${t2}u to=${te}u"
    cmd "meas tran lo min v(op) from=${tw}u to=${te}u"
    cmd "meas tran hi max v(op) from=${tw}u to=${te}u"
    cmd "meas tran vsm avg v(vsel) from=${tw}u to=${te}u"
    cmd "meas tran iv avg i(Vrs) from=${tw}u to=${te}u"
    set v [values [cmd "print [join $m { }]"] $m]
    cmd "destroy all"
    dict with v {}
    incr npoint
    set cost [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {$ta > 0 && $tb > $ta && abs($vb - $va) < 1e-4} {
        set per [expr {($tb - $ta) / double($np)}]
        set f [expr {1e-6 / $per}]
        # differential duty of the first period: OUTP above OUTN
        if {$tf > $ta} {
            set duty [expr {($tf - $ta) / $per}]
        } else {
            set duty [expr {1 - ($ta - $tf) / $per}]
        }
        set r [dict create f $f vctrl $vb vsel $vsm lo $lo hi $hi duty $duty iua [expr {-$iv * 1e6}]]
    } else {
        set r [dict create f 0 vctrl $vb vsel $vsm lo $lo hi $hi duty 0 iua [expr {-$iv * 1e6}]]
    }
    puts [format "  point %d: %g C VSEL %.4f: f %.4f MHz V_CTRL %.5f low %.3f high %.3f (%.1f s)" \
        $npoint $temp $vsel [dict get $r f] $vb $lo $hi $cost]
    flush stdout
    set cache($key) $r
    return $r
}

# solve TEMP FTARGET V0 G: VSEL (secant on ln f) that gives FTARGET at TEMP;
# G is a first guess of dln f/dVSEL. Returns the list of points visited,
# the last one nearest.
proc ::score::solve {temp ftarget v0 g} {
    variable ftol
    set pts {}
    set v $v0
    for {set it 0} {$it < 7} {incr it} {
        set p [point $temp $v]
        if {[dict get $p f] <= 0} {error "score: no oscillation at $temp C, VSEL $v"}
        lappend pts [dict set p vs $v]
        set e [expr {log($ftarget / [dict get $p f])}]
        if {abs($e) < $ftol && $it > 0} break
        if {[llength $pts] >= 2} {
            set a [lindex $pts end-1]
            set dl [expr {log([dict get $p f] / [dict get $a f])}]
            set dv [expr {$v - [dict get $a vs]}]
            if {abs($dl) > 1e-6} {set g [expr {$dl / $dv}]}
        }
        set step [expr {$e / $g}]
        # at least 8 mV so that the pair of points gives the slope
        if {$it == 0 && abs($step) < 0.008} {set step [expr {$step >= 0 ? 0.008 : -0.008}]}
        if {abs($step) > 0.06} {set step [expr {$step > 0 ? 0.06 : -0.06}]}
        set v [format %.5f [expr {$v + $step}]]
    }
    return $pts
}

# vneed PTS FT: the V_CTRL (and the VSEL) at which ln f = ln FT, from the
# two points bracketing or nearest it (linear in ln f).
proc ::score::vneed {pts ft} {
    set s [lsort -real -index 1 [lmap p $pts {list $p [expr {abs(log([dict get $p f] / $ft))}]}]]
    set a [lindex $s 0 0]
    set b [lindex $s 1 0]
    set la [expr {log([dict get $a f])}]
    set lb [expr {log([dict get $b f])}]
    set x [expr {(log($ft) - $la) / ($lb - $la)}]
    set vc [expr {[dict get $a vctrl] + $x * ([dict get $b vctrl] - [dict get $a vctrl])}]
    set vs [expr {[dict get $a vs] + $x * ([dict get $b vs] - [dict get $a vs])}]
    set g [expr {($lb - $la) / ([dict get $b vctrl] - [dict get $a vctrl])}]
    return [list $vc $vs $g]
}

proc ::score::ring_corner {corner incl dir} {
    variable target
    set deck [file join $dir ring_$corner.sp]
    ring_deck $deck $corner $incl
    open_session $deck [file join $dir ring_$corner.log]
    set t0 [clock seconds]
    global env
    set g0 [expr {[info exists env(VSEL_GUESS)] ? $env(VSEL_GUESS) : 0.78}]
    set pts27 [solve 27 $target $g0 8.0]
    set p0 [lindex $pts27 end]
    set v0 [dict get $p0 vs]
    set f27 [dict get $p0 f]
    # two points 30 mV either side (the f(VSEL) law at 27 C for the spread;
    # not in bench mode, whose figures do not use it: there the search's
    # own last two points give the slope)
    if {[info exists ::score::bench]} {
        set g27 [lindex [vneed $pts27 $f27] 2]
    } else {
        foreach dv {-0.03 0.03} {
            set vv [format %.5f [expr {$v0 + $dv}]]
            set p [point 27 $vv]
            dict set p vs $vv
            lappend pts27 $p
        }
        set g27 [lindex [vneed [lrange $pts27 end-1 end] $f27] 2]
    }
    set res [dict create corner $corner vsel0 $v0 f27 $f27 vc27 [dict get $p0 vctrl] \
        g27 $g27 p27 $p0 law27 [lmap p $pts27 {list [dict get $p vs] [dict get $p f] [dict get $p vctrl]}]]
    foreach temp {-40 85} {
        set pa [point $temp $v0]
        set g [expr {$g27 * 1.0}]
        set pts [solve $temp $f27 $v0 $g]
        lassign [vneed $pts $f27] vc vs gt
        dict set res at$temp [dict create f0 [dict get $pa f] vc $vc vs $vs g $gt p0 $pa]
    }
    dict set res seconds [expr {[clock seconds] - $t0}]
    dict set res points $::score::npoint
    close_session
    return $res
}

# ------------------------------------------------------------ cell session
proc ::score::cell_deck {file corner k w l} {
    set fh [open $file w]
    puts $fh "core_score cell: M218 against one res_high_po ($corner)"
    puts $fh [header $corner 27]
    puts $fh ".param rl=20"
    puts $fh "Vr vref 0 1.30"
    puts $fh "XR vref vcomp 0 sky130_fd_pr__res_high_po W=0.69 L={rl}"
    for {set i 1} {$i <= $k} {incr i} {
        puts $fh [::cand::mos M218_$i vcomp vcomp 0 0 nfet_01v8 $w $l 1]
    }
    puts $fh ".save v(vcomp) i(Vr)"
    puts $fh ".end"
    close $fh
}

proc ::score::vcomp {temp rl} {
    cmd "alterparam rl=$rl"
    cmd "reset"
    cmd "option temp=$temp"
    cmd "op"
    set v [values [cmd "print v(vcomp) i(Vr)"] {v(vcomp) i(Vr)}]
    cmd "destroy all"
    return [list [dict get $v v(vcomp)] [expr {-[dict get $v i(Vr)]}]]
}

# cell_corner: solve the length for V_COMP = VSEL0 at 27 C, then the slopes.
proc ::score::cell_corner {corner dir k w l vsel0 ltt} {
    set deck [file join $dir cell_$corner.sp]
    cell_deck $deck $corner $k $w $l
    open_session $deck [file join $dir cell_$corner.log]
    set la 20.0
    lassign [vcomp 27 $la] va
    set lb 30.0
    lassign [vcomp 27 $lb] vb
    for {set it 0} {$it < 30} {incr it} {
        if {abs($vb - $vsel0) < 2e-6} break
        set ln [expr {exp(log($lb) + (log($lb) - log($la)) * ($vsel0 - $vb) / ($vb - $va))}]
        if {$ln < 0.5} {set ln 0.5}
        set la $lb
        set va $vb
        set lb $ln
        lassign [vcomp 27 $lb] vb
    }
    set r [dict create len $lb]
    lassign [vcomp 27 $lb] v27 i27
    dict set r v27 $v27
    dict set r r201 [expr {(1.30 - $v27) / $i27}]
    dict set r ico $i27
    foreach t {-40 85} {
        lassign [vcomp $t $lb] vt
        dict set r v$t $vt
    }
    dict set r cold [expr {($v27 - [dict get $r v-40]) / 67.0 * 1000}]
    dict set r hot [expr {([dict get $r v85] - $v27) / 58.0 * 1000}]
    # n: V_COMP against ln R201 (length up 1%, the res_high_po end kept)
    lassign [vcomp 27 [expr {$lb * 1.01}]] vr
    dict set r dvdlnr [expr {($vr - $v27) / log(1.01)}]
    if {$ltt ne ""} {
        lassign [vcomp 27 $ltt] vtt itt
        dict set r vcomp32 $vtt
        dict set r r32 [expr {(1.30 - $vtt) / $itt}]
    }
    close_session
    return $r
}

# ---------------------------------------------------------- charge run
# node_caps FILES: the MOS capacitors of tupclk_dcell (gate on OUTP, drain
# tied to source), as {model w l nf to} read from the netlist itself.
proc ::score::node_caps {files} {
    set caps {}
    foreach f $files {
        set fh [open $f]
        set text [string map {"\n+" " "} [read $fh]]
        close $fh
        set in 0
        foreach line [split $text \n] {
            if {[regexp -nocase {^\.subckt\s+tupclk_dcell\s} $line]} {set in 1; continue}
            if {$in && [regexp -nocase {^\.ends} $line]} {set in 0}
            if {!$in} continue
            if {[regexp -nocase {^x\S+\s+(\S+)\s+OUTP\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+(.*)$} $line -> d s b model rest]
                && [string equal -nocase $d $s]} {
                regexp -nocase {\mW=([0-9.]+)} $rest -> w
                regexp -nocase {\mL=([0-9.]+)} $rest -> l
                regexp -nocase {\mnf=([0-9]+)} $rest -> nf
                lappend caps [list [string tolower $model] $w $l $nf [string tolower $d]]
            }
        }
    }
    return $caps
}

# charge_corner: each node-cap kind's charge over the ring's swing at
# -40/27/85 C (the swing of OUTP at VSEL0 at each temperature), from a
# transient of its gate ramped 0 to 1.0 V in 1 us (design review R13).
proc ::score::charge_corner {corner dir caps swings} {
    set deck [file join $dir charge_$corner.sp]
    set fh [open $deck w]
    puts $fh "core_score charge run ($corner)"
    puts $fh [header $corner 27]
    puts $fh "Vr vref 0 1.30"
    set k 0
    foreach cap $caps {
        lassign $cap model w l nf to
        incr k
        puts $fh "Vg$k g$k 0 pwl(0 0 1u 1.0)"
        set r [expr {$to eq "vref" ? "vref" : "0"}]
        puts $fh [::cand::mos MC$k $r g$k $r $r $model $w $l $nf]
    }
    puts $fh ".control"
    foreach t {-40 27 85} {
        lassign [dict get $swings $t] lo hi
        puts $fh "option temp=$t"
        puts $fh "tran 1n 1u 0 1n"
        for {set i 1} {$i <= $k} {incr i} {
            puts $fh "let q$i = integ(-i(Vg$i))"
            puts $fh "meas tran qa$i find q$i at=[expr {$lo * 1e-6}]"
            puts $fh "meas tran qb$i find q$i at=[expr {$hi * 1e-6}]"
            puts $fh "let dq$i = (qb$i - qa$i)*1e15"
            puts $fh "echo qres $t $i \$&dq$i"
            lassign [dict get $swings 27] lo hi
            puts $fh "meas tran qc$i find q$i at=[expr {$lo * 1e-6}]"
            puts $fh "meas tran qd$i find q$i at=[expr {$hi * 1e-6}]"
            puts $fh "let cf$i = (qd$i - qc$i)*1e15/[expr {$hi - $lo}]"
            puts $fh "echo cres $t $i \$&cf$i"
        }
        puts $fh "destroy all"
    }
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set text [exec ngspice -b $deck 2>@1]
    set q {}
    foreach line [split $text \n] {
        if {[regexp {^qres (\S+) (\d+) (\S+)} $line -> t i v]} {dict set q $t $i $v}
        if {[regexp {^cres (\S+) (\d+) (\S+)} $line -> t i v]} {dict set q c$t $i $v}
    }
    return $q
}

# ------------------------------------------------------------------- main
proc ::score::load_cand {arg} {
    global env
    variable root
    set k [expr {[info exists env(K218)] ? $env(K218) : 4}]
    set w [expr {[info exists env(M218_W)] ? $env(M218_W) : 1}]
    set l [expr {[info exists env(M218_L)] ? $env(M218_L) : 1}]
    if {$arg eq "product"} {
        set dir [file join $root build sweep product]
        file mkdir $dir
        set incl [list [file join $root build xschem tupclk_dcell.spice] \
            [file join $root build xschem tupclk_replica.spice] \
            [file join $root spice tupclk_ring.spice]]
        return [list product $dir $incl $k $w $l]
    }
    set cand {}
    source $arg
    set c [dict merge [::cand::defaults] $cand]
    set name [dict get $c name]
    set dir [file join $root build sweep $name]
    file mkdir $dir
    set f [file join $dir cand.spice]
    ::cand::write $c $f
    return [list $name $dir [list $f] [dict get $c k218] [dict get $c unit_w] [dict get $c unit_l]]
}

proc ::score::fmt {x {p 3}} {format %.${p}f $x}

# ------------------------------------------------------------ bench mode
# tclsh benches/blk/core_score.tcl -bench: the project row `score` through
# signoff (a command bench: $SIGNOFF_HEADER holds the corner's process,
# resistor and capacitor corner and supply, $SIGNOFF_NETLIST the leaf
# netlists: the drawn core, tupclk_core, as one block). The ring's need as
# above, on the core with VSEL forced (the cell runs beside it at code 32);
# the cell's slope on the real compensation cell (M218 and the trim
# ladder, selector and decoders, design review R24), read at the core's
# VCOMP port with VSEL held at 0.76 V: V_COMP at -40, 27
# and 85 C at the two codes whose 27 C V_COMP brackets VSEL0, interpolated
# to VSEL0. Prints need_*, cell_*, the trimmed code and diff_mv_per_k for
# each span; exits non-zero when a point fails or no code reaches VSEL0.
proc ::score::comp_deck {file} {
    global env
    set fh [open $file w]
    puts $fh "core_score bench: the compensation cell at forced codes"
    puts $fh ".include $env(SIGNOFF_HEADER)"
    puts $fh ".include $env(SIGNOFF_NETLIST)"
    puts $fh ".param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0"
    puts $fh "Vr vref 0 1.30"
    puts $fh "Vd vdd 0 {vdd}"
    foreach b {5 4 3 2 1 0} {puts $fh "Vt$b t$b 0 {vdd*b$b}"}
    # the drawn core as one block: V_COMP at the cell's port, VSEL held at
    # a mid value so that the replica and ring have an operating point
    puts $fh "Vsel vsel 0 0.76"
    puts $fh "Rib vdd ib 260k"
    puts $fh "XCORE vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ib op on vctrl vbp vdd tupclk_core"
    puts $fh ".save v(vcomp)"
    puts $fh ".end"
    close $fh
}

proc ::score::vcode {temp code} {
    variable vcache
    set key "$temp $code"
    if {[info exists vcache($key)]} {return $vcache($key)}
    # one parameter a command: alterparam takes only its first assignment
    foreach b {5 4 3 2 1 0} {cmd "alterparam b$b=[expr {($code >> $b) & 1}]"}
    cmd "reset"
    cmd "option temp=$temp"
    cmd "op"
    set v [dict get [values [cmd "print v(vcomp)"] {v(vcomp)}] v(vcomp)]
    cmd "destroy all"
    set vcache($key) $v
    return $v
}

if {[lindex $argv 0] eq "-bench"} {
    set ::score::bench 1
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            puts stderr "core_score: $name is not set; run the bench through signoff"
            exit 2
        }
    }
    set corner $env(SIGNOFF_CORNER)
    set dir $env(SIGNOFF_DIR)
    if {[catch {
        set r [::score::ring_corner $corner [list $env(SIGNOFF_NETLIST)] $dir]
        set v0 [dict get $r vsel0]
        ::score::comp_deck [file join $dir comp.sp]
        ::score::open_session [file join $dir comp.sp] [file join $dir comp.log]
        # V_COMP rises with the code: the highest code at or below VSEL0
        set lo 0
        set hi 63
        if {[::score::vcode 27 0] > $v0 || [::score::vcode 27 63] < $v0} {
            error "no code brings V_COMP to VSEL0 = $v0 V ([::score::vcode 27 0]-[::score::vcode 27 63] V)"
        }
        while {$hi - $lo > 1} {
            set m [expr {($lo + $hi) / 2}]
            if {[::score::vcode 27 $m] <= $v0} {set lo $m} else {set hi $m}
        }
        set va [::score::vcode 27 $lo]
        set vb [::score::vcode 27 $hi]
        set x [expr {($v0 - $va) / ($vb - $va)}]
        foreach c [list $lo $hi] {
            set cold($c) [expr {([::score::vcode 27 $c] - [::score::vcode -40 $c]) / 67.0 * 1000}]
            set hot($c) [expr {([::score::vcode 85 $c] - [::score::vcode 27 $c]) / 58.0 * 1000}]
        }
        ::score::close_session
        set cc [expr {$cold($lo) + $x * ($cold($hi) - $cold($lo))}]
        set ch [expr {$hot($lo) + $x * ($hot($hi) - $hot($lo))}]
        set vc27 [dict get $r vc27]
        set nc [expr {($vc27 - [dict get $r at-40 vc]) / 67.0 * 1000}]
        set nh [expr {([dict get $r at85 vc] - $vc27) / 58.0 * 1000}]
    } err]} {
        puts stderr "core_score: $corner: $err"
        exit 1
    }
    puts [format "vsel0_v = %.5f" $v0]
    puts [format "f27_mhz = %.4f" [dict get $r f27]]
    puts [format "code_lo = %d" $lo]
    puts [format "code_frac = %.3f" $x]
    puts [format "need_cold_mv_per_k = %.4f" $nc]
    puts [format "need_hot_mv_per_k = %.4f" $nh]
    puts [format "cell_cold_mv_per_k = %.4f" $cc]
    puts [format "cell_hot_mv_per_k = %.4f" $ch]
    puts [format "diff_mv_per_k = %.4f" [expr {$cc - $nc}]]
    puts [format "diff_mv_per_k = %.4f" [expr {$ch - $nh}]]
    exit 0
}

if {[lindex $argv 0] eq "-child"} {
    # one corner's ring session; the result dict goes to stdout's last line
    lassign $argv - corner arg
    lassign [::score::load_cand $arg] name dir incl
    set res [::score::ring_corner $corner $incl $dir]
    puts "@@result $res"
    exit 0
}

lassign $argv arg clist
if {$arg eq ""} {
    puts stderr "usage: tclsh benches/blk/core_score.tcl CAND|product \[corners\]"
    exit 2
}
if {$clist eq ""} {set clist {tt ss_cold ff_hot}}
lassign [::score::load_cand $arg] name dir incl k w l
set sp [file join $dir .spiceinit]
set fh [open $sp w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $fh
set env(SPICE_USERINIT_DIR) $dir
set t0 [clock seconds]
# corners in parallel: one child tclsh (one ngspice) each, 3 at most
# a corner whose ring results exist for the same netlists (key file) is
# read back, not re-run (REUSE=0 forces a run)
proc ::score::netkey {incl} {
    set key {}
    foreach f $incl {set fh [open $f]; append key [read $fh]; close $fh}
    return $key
}
set key [::score::netkey $incl]
set chans {}
set ring {}
foreach c $clist {
    set kf [file join $dir ring_$c.key]
    set tf [file join $dir ring_$c.txt]
    if {(![info exists env(REUSE)] || $env(REUSE)) && [file exists $kf] && [file exists $tf]} {
        set fh [open $kf]; set old [read $fh]; close $fh
        if {$old eq $key} {
            set fh [open $tf]; set text [read $fh]; close $fh
            foreach line [split $text \n] {
                if {[string match "@@result *" $line]} {dict set ring $c [string range $line 9 end]}
            }
            if {[dict exists $ring $c]} {puts "score: $c ring results reused ($tf)"; continue}
        }
    }
    set ch [open "|tclsh [list [info script]] -child $c [list $arg] 2>@1" r]
    dict set chans $c $ch
}
dict for {c ch} $chans {
    set text [read $ch]
    if {[catch {close $ch} err]} {
        puts $text
        puts stderr "score: corner $c failed: $err"
        exit 1
    }
    set fo [open [file join $dir ring_$c.txt] w]
    puts -nonewline $fo $text
    close $fo
    foreach line [split $text \n] {
        if {[string match "@@result *" $line]} {dict set ring $c [string range $line 9 end]}
    }
    set fo [open [file join $dir ring_$c.key] w]
    puts -nonewline $fo $key
    close $fo
}
set tring [expr {[clock seconds] - $t0}]
# cell sessions (DC, a second each): tt first for the code-32 length
set cell {}
set ltt ""
foreach c [concat [lsearch -all -inline $clist tt] [lsearch -all -inline -not $clist tt]] {
    set r [dict get $ring $c]
    dict set cell $c [::score::cell_corner $c $dir $k $w $l [dict get $r vsel0] $ltt]
    if {$c eq "tt"} {set ltt [dict get $cell tt len]}
}
set fo [open [file join $dir score.txt] w]
proc out {fo s} {puts $s; puts $fo $s}
out $fo "core_score $name: M218 $k x nfet_01v8 W/L $w/$l against one res_high_po W=0.69; ring points [join [lmap c $clist {dict get $ring $c points}] /] transients ([join [lmap c $clist {dict get $ring $c seconds}] /] s a corner), ring sessions $tring s wall"
out $fo [format "%-8s %-7s %-21s %-13s %-13s %-13s %-13s %-5s %-11s %s" corner VSEL0 "f -40/27/85 MHz" "need c/h" "cell c/h" "diff c/h" "drift -40/85%" g/V "R201 kOhm" "L um"]
set worst 0
foreach c $clist {
    set r [dict get $ring $c]
    set e [dict get $cell $c]
    set vc27 [dict get $r vc27]
    set nc [expr {($vc27 - [dict get $r at-40 vc]) / 67.0 * 1000}]
    set nh [expr {([dict get $r at85 vc] - $vc27) / 58.0 * 1000}]
    set dc [expr {[dict get $e cold] - $nc}]
    set dh [expr {[dict get $e hot] - $nh}]
    foreach d [list $dc $dh] {if {abs($d) > abs($worst)} {set worst $d}}
    set gc [dict get $r at-40 g]
    set gh [expr {[dict get $r at85 g]}]
    set dr40 [expr {-$dc * 67 * $gc / 10.0}]
    set dr85 [expr {$dh * 58 * $gh / 10.0}]
    dict set ring $c need [list $nc $nh]
    out $fo [format "%-8s %-7.4f %-21s %-13s %-13s %-13s %-13s %-5.2f %-11.2f %.2f" $c [dict get $r vsel0] \
        "[::score::fmt [dict get $r at-40 f0] 2]/[::score::fmt [dict get $r f27] 2]/[::score::fmt [dict get $r at85 f0] 2]" \
        "[::score::fmt $nc]/[::score::fmt $nh]" "[::score::fmt [dict get $e cold]]/[::score::fmt [dict get $e hot]]" \
        "[format %+.3f $dc]/[format %+.3f $dh]" "[format %+.2f $dr40]/[format %+.2f $dr85]" \
        [dict get $r g27] [expr {[dict get $e r201] / 1000}] [dict get $e len]]
}
out $fo "details (27 C point at VSEL0; swing of OUTP; V_CTRL - VSEL; ring+replica current from V_ref; n; untrimmed f at tt's length)"
foreach c $clist {
    set r [dict get $ring $c]
    set e [dict get $cell $c]
    set p [dict get $r p27]
    set sw {}
    foreach t {-40 27 85} {
        set q [expr {$t == 27 ? $p : [dict get $r at$t p0]}]
        lappend sw "[::score::fmt [dict get $q lo] 2]-[::score::fmt [dict get $q hi] 2]"
    }
    set ofs [expr {([dict get $p vctrl] - [dict get $p vsel]) * 1000}]
    set n [expr {abs([dict get $r g27] * [dict get $e dvdlnr])}]
    # f at the code-32 length from the 27 C law (ln f quadratic in VSEL)
    set law [lsort -real -index 0 [dict get $r law27]]
    set fu ""
    if {[dict exists $e vcomp32]} {
        set x [dict get $e vcomp32]
        set best [lindex [lsort -real -index 1 [lmap q $law {list $q [expr {abs([lindex $q 0] - $x)}]}]] 0 0]
        # linear in ln f between the two nearest law points
        set two [lrange [lsort -real -index 1 [lmap q $law {list $q [expr {abs([lindex $q 0] - $x)}]}]] 0 1]
        lassign [lindex $two 0 0] xa fa
        lassign [lindex $two 1 0] xb fb
        set fu [expr {exp(log($fa) + (log($fb) - log($fa)) * ($x - $xa) / ($xb - $xa))}]
        set ext [expr {$x < [lindex $law 0 0] || $x > [lindex $law end 0] ? " (extrapolated)" : ""}]
        set fu [format "V_COMP %.4f V (R201 %.2f kOhm) f %.2f MHz = %.3f x 50 MHz%s" $x [expr {[dict get $e r32]/1000}] $fu [expr {$fu / 50.0}] $ext]
    }
    out $fo [format "%-8s swing %s V; duty %.3f; V_CTRL-VSEL %+.2f mV; I %.1f uA; I_CO %.2f uA; n %.3f; code-32 length: %s" \
        $c [join $sw " / "] [dict get $p duty] $ofs [dict get $p iua] [expr {[dict get $e ico]*1e6}] $n $fu]
}
# node caps' charge over the swing (design review R13)
set caps [::score::node_caps $incl]
out $fo "node caps per output: charge over the swing of OUTP at -40/27/85 C (fC); C = charge per volt over the 27 C swing at -40/27/85 C (fF); the caps' share of the need = dlnC/dT / (dln f/dV_CTRL) (mV/K, cold/hot)"
foreach c $clist {
    set r [dict get $ring $c]
    set sw {}
    foreach t {-40 27 85} {
        set q [expr {$t == 27 ? [dict get $r p27] : [dict get $r at$t p0]}]
        dict set sw $t [list [dict get $q lo] [dict get $q hi]]
    }
    set q [::score::charge_corner $c $dir $caps $sw]
    set i 0
    set tot {-40 0 27 0 85 0}
    foreach cap $caps {
        incr i
        set v [lmap t {-40 27 85} {dict get $q $t $i}]
        set cf [lmap t {-40 27 85} {dict get $q c$t $i}]
        foreach t {-40 27 85} x $cf {dict set tot $t [expr {[dict get $tot $t] + $x}]}
        out $fo [format "%-8s %-26s Q %s fC; C %s fF" $c [join $cap " "] \
            [join [lmap x $v {format %.1f $x}] /] [join [lmap x $cf {format %.1f $x}] /]]
    }
    lassign [lmap t {-40 27 85} {dict get $tot $t}] qa qb qc
    set gc [dict get $r at-40 g]
    set gh [dict get $r at85 g]
    set sc [expr {log($qb / $qa) / 67.0 / $gc * 1000}]
    set sh [expr {log($qc / $qb) / 58.0 / $gh * 1000}]
    lassign [dict get $sw 27] lo hi
    out $fo [format "%-8s all node caps %.1f/%.1f/%.1f fF over %.2f-%.2f V; share of the need %+.3f/%+.3f mV/K" $c $qa $qb $qc $lo $hi $sc $sh]
}
out $fo [format "score_mv_per_k = %.4f" [expr {abs($worst)}]]
close $fo

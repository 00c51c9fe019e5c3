# ds_plots.tcl: the datasheet's plots (make datasheet-plots; outside CI).
#   tclsh scripts/ds_plots.tcl ?-jobs N? ?-only JOB,JOB? ?-redraw?
# Runs the sweeps below as separate jobs, N ngspice sessions at once
# (default 2, one thread each), then draws doc/ds_NAME.png (ImageMagick, an
# MVG file written here) and writes each plot's numbers to doc/ds_NAME.txt.
# -redraw draws from the results of the last run (build/ds/JOB/result.tcl).
#
# Every point is the whole IP (bmref, ldo, tmux, d2s as schematics with
# estimated wire loads; the core as its reduced extraction) in the sign-off
# fixture (benches/ip_fixture.spice), measured as the trim bench does
# (benches/lib/ipsweep.tcl: 0.45 us from the operating point at 200 ps
# steps, V_CTRL settled, mean frequency over the last 0.25 us), models from
# scripts/kit_header.tcl at the corner, reltol 1e-4 as signoff's.
#   corner_tt, corner_ss_cold, corner_ff_hot (plots drift and supply):
#       SAR trim at 27 C, 1.8 V (nearer of the last two codes: the code
#       that benches/trim.tcl's bracketing search also finds), then the trimmed code at six temperatures x 1.62/1.8/1.98 V
#       and at 27 C over seven supplies; at tt also the uncompensated case:
#       test mode force (TSEL 11) with ATEST driven through 1 kOhm at the
#       V_COMP that the trimmed code gives at 27 C, 1.8 V (so V_COMP no
#       longer follows temperature), 1.8 V, the six temperatures.
#   codes_tt_lo, codes_tt_hi (plot trim): codes 0-31 and 32-63 at tt,
#       27 C, 1.8 V; codes_ss, codes_ff: every eighth code and 63 at the ss
#       (res/cap high) and ff (res/cap low) processes, 27 C, 1.8 V.
#   startup_tt (plot startup): benches/ds/startup.sp, the circuit of the
#       sign-off's start-up bench (1 us supply ramp from 0 V, no kick, uic)
#       run to 15 us at 100 ps, at tt, code 32.
# doc/layout.png is `make layout-png`'s and is not touched here.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches ds lib.tcl]
source [file join $root benches lib ipsweep.tcl]

namespace eval ::dsp {
    variable temps {-40 -15 10 27 55 85}
    variable vdds {1.62 1.8 1.98}
    variable supply {1.62 1.68 1.74 1.8 1.86 1.92 1.98}
    variable target 50.0
    variable jobs {
        corner_tt     {corner tt}
        corner_ss_cold {corner ss_cold}
        corner_ff_hot {corner ff_hot}
        codes_tt_lo   {codes tt}
        codes_tt_hi   {codes tt}
        startup_tt    {startup tt}
        codes_ss      {codes ss_cold}
        codes_ff      {codes ff_hot}
    }
    variable codes {
        codes_tt_lo {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31}
        codes_tt_hi {32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63}
        codes_ss    {0 8 16 24 32 40 48 56 63}
        codes_ff    {0 8 16 24 32 40 48 56 63}
    }
    variable font DejaVu-Sans
}

# ======================================================================
# jobs (each runs in its own tclsh, one ngspice session)
# ======================================================================

# dsp::ip_deck CORNER FILE: the whole-IP sweep deck at CORNER: the fixture
# of the sign-off's whole-IP decks, plus the tester's forcing source on
# ATEST behind 1 kOhm (used in mode 11 only; in mode 00 ATEST is open).
proc ::dsp::ip_deck {corner file} {
    set text "tupclk whole IP, datasheet sweep at $corner (scripts/ds_plots.tcl)\n"
    append text ".options klu\n" [ds::header $corner] [ds::cells]
    append text ".param code=32 s1=0 s0=0\nvsup vdd_src 0 {vdd}\n"
    append text [ds::inline [ds::path benches/ip_fixture.spice]]
    append text "* tester's forcing source on ATEST through 1 kOhm (mode 11)\n"
    append text "vf vfs 0 0.8\nrf vfs atest 1k\n"
    append text ".ic v(xdut.op)=0.2\n.end\n"
    ds::write $file $text
}

# dsp::point TEMP VDD CODE ?S1 S0?: one ipsweep point; a failed point is
# kept as {failed REASON} so that the sweep goes on and the table says so.
proc ::dsp::point {temp vdd code {s1 0} {s0 0}} {
    if {[catch {ipsweep::point $temp $vdd $code $s1 $s0} p]} {
        puts "point failed: $temp C, $vdd V, code $code, mode $s1$s0: $p"
        return [dict create temp $temp vdd $vdd code $code failed $p]
    }
    return [dict remove $p duty]
}

proc ::dsp::f_of {p} {
    if {[dict exists $p failed]} {return ""}
    return [dict get $p f_mhz]
}

# dsp::trim: a successive-approximation trim at 27 C, 1.8 V (the code that
# the trim bench's bracketing search, benches/lib/trimsearch.tcl, finds):
# returns {code f points}.
proc ::dsp::trim {} {
    variable target
    set pts {}
    set code 0
    set f 0
    foreach bit {32 16 8 4 2 1} {
        set trial [expr {$code + $bit}]
        set p [point 27 1.8 $trial]
        lappend pts $p
        if {[f_of $p] eq ""} {error "trim point at code $trial failed"}
        if {[f_of $p] <= $target} {
            set code $trial
            set f [f_of $p]
        }
    }
    if {$f == 0} {
        set p [point 27 1.8 $code]
        lappend pts $p
        set f [f_of $p]
    }
    if {$code < 63} {
        set p [point 27 1.8 [expr {$code + 1}]]
        lappend pts $p
        set up [f_of $p]
        if {$up ne "" && abs($up - $target) < abs($f - $target)} {
            incr code
            set f $up
        }
    }
    return [list $code $f $pts]
}

proc ::dsp::job_corner {name corner} {
    variable temps
    variable vdds
    variable supply
    set dir [ds::workdir $name]
    ip_deck $corner [file join $dir sweep.sp]
    ipsweep::open_session [file join $dir sweep.sp] [file join $dir ngspice.log]
    lassign [trim] code ftrim trimpts
    puts [format "%s: trimmed code %d, %.4f MHz at 27 C, 1.8 V" $corner $code $ftrim]
    set pts {}
    foreach p $trimpts {lappend pts [dict merge $p {mode normal use trim}]}
    set have [dict create]
    foreach p $trimpts {
        if {[dict get $p code] == $code} {dict set have [list 27 1.8] $p}
    }
    foreach temp $temps {
        foreach vdd $vdds {
            if {[dict exists $have [list $temp $vdd]]} continue
            set p [point $temp $vdd $code]
            dict set have [list $temp $vdd] $p
        }
    }
    foreach vdd $supply {
        if {[dict exists $have [list 27 $vdd]]} continue
        dict set have [list 27 $vdd] [point 27 $vdd $code]
    }
    dict for {k p} $have {lappend pts [dict merge $p {mode normal use trimmed}]}
    set vcomp ""
    if {$corner eq "tt"} {
        set vcomp [dict get $have {27 1.8} vsel]
        ipsweep::cmd "alter vf dc=$vcomp"
        foreach temp $temps {
            lappend pts [dict merge [point $temp 1.8 $code 1 1] [list mode force vforce $vcomp]]
        }
    }
    set cpu [ds::finish]
    return [dict create corner $corner code $code f_trim $ftrim vcomp27 $vcomp points $pts cpu_s $cpu]
}

proc ::dsp::job_codes {name corner} {
    variable codes
    set dir [ds::workdir $name]
    ip_deck $corner [file join $dir sweep.sp]
    ipsweep::open_session [file join $dir sweep.sp] [file join $dir ngspice.log]
    set pts {}
    foreach code [dict get $codes $name] {
        lappend pts [point 27 1.8 $code]
    }
    set cpu [ds::finish]
    return [dict create corner $corner points $pts cpu_s $cpu]
}

# startup: benches/ds/startup.sp (the sign-off start-up bench's circuit,
# 15 us at 100 ps) at tt: its title line, the corner's header and the
# cells, then its body, in the job's folder.
proc ::dsp::job_startup {name corner} {
    set dir [ds::workdir $name]
    set bench [ds::path benches/ds/startup.sp]
    set lines [split [ds::inline $bench] \n]
    set text "[lindex $lines 0]\n[ds::header $corner][ds::cells]\n[join [lrange $lines 1 end] \n]"
    ds::write [file join $dir run.sp] $text
    file delete [file join $dir startup.txt]
    cd $dir
    ::ngpipe::open_session [file join $dir run.sp] [file join $dir ngspice.log] startup
    set cpu [ds::finish]
    set file [file join $dir startup.txt]
    lassign [meas::read_wrdata $file 0] t clk
    lassign [meas::read_wrdata $file 1] - vctrl
    lassign [meas::read_wrdata $file 2] - vref
    set half 0.9
    set rises [meas::crossings $t $clk $half rise]
    set tend [lindex $t end]
    set final [meas::freq_mhz $t $clk $half [expr {$tend - 3e-6}]]
    lassign [meas::cycle_means $t $vctrl $rises] mids means
    set settled [meas::settled_after $mids $means 0.1e-3 [expr {3e-6 - 40e-9}]]
    # each period: mid time and frequency
    set per {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend per [expr {0.5 * ($a + $b)}] [expr {1e-6 / ($b - $a)}]
    }
    # the waveforms sampled on a 50 ns grid
    set grid {}
    for {set i 0} {$i <= 300} {incr i} {
        set tg [expr {$i * 50e-9}]
        set k [lsearch -sorted -real -bisect $t $tg]
        if {$k < 0} {set k 0}
        lappend grid $tg [lindex $vref $k] [lindex $vctrl $k]
    }
    return [dict create corner $corner code 32 final $final settled $settled \
        first [lindex $rises 0] periods $per grid $grid cpu_s $cpu]
}

proc ::dsp::run_job {name} {
    variable jobs
    lassign [dict get $jobs $name] kind corner
    set t0 [clock seconds]
    set res [job_$kind $name $corner]
    dict set res wall_s [expr {[clock seconds] - $t0}]
    dict set res date [ds::stamp]
    dict set res netlist [ds::core_id]
    ds::write [ds::path build/ds/$name/result.tcl] [list set result $res]\n
    puts [format "%s done: %.1f CPU minutes" $name [expr {[dict get $res cpu_s] / 60.0}]]
}

# ======================================================================
# the driver: jobs two at a time, then the plots
# ======================================================================
proc ::dsp::start_job {name} {
    variable running
    global here
    set fh [open "|[list [info nameofexecutable] [file join $here ds_plots.tcl] -job $name] 2>@1" r]
    fconfigure $fh -blocking 0 -buffering line
    dict set running $name $fh
    set log [open [ds::path build/ds/$name.log] w]
    fileevent $fh readable [list ::dsp::job_line $name $fh $log]
    puts "started $name"
}

proc ::dsp::job_line {name fh log} {
    variable running
    variable failed
    if {[gets $fh line] >= 0} {
        puts $log $line
        flush $log
        puts "$name: $line"
        return
    }
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    if {[catch {close $fh} err]} {
        puts "$name FAILED: $err"
        lappend failed $name
    }
    close $log
    dict unset running $name
    set ::dsp::tick 1
}

proc ::dsp::run_all {names n} {
    variable running {}
    variable failed {}
    file mkdir [ds::path build/ds]
    set queue $names
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $n} {
            start_job [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::dsp::tick
    }
    return $failed
}

proc ::dsp::result {name} {
    set file [ds::path build/ds/$name/result.tcl]
    if {![file exists $file]} {error "no result for $name (run the sweep first)"}
    source $file
    return $result
}

# ======================================================================
# drawing: an MVG file for ImageMagick
# ======================================================================
namespace eval ::plot {
    variable W 640
    variable H 400
}

# plot::nice_ticks MIN MAX ?N?: round tick values covering MIN..MAX.
proc ::plot::nice_ticks {min max {n 6}} {
    if {$max < $min} {error "plot: axis range $min to $max runs backwards"}
    # (double: integer ends would divide as integers)
    set span [expr {double($max - $min)}]
    if {$span <= 0} {
        # one value: an axis around it
        set span [expr {abs($max) > 0 ? double(abs($max)) : 1.0}]
        set min [expr {$min - 0.5 * $span}]
        set max [expr {$max + 0.5 * $span}]
    }
    set raw [expr {$span / $n}]
    set mag [expr {pow(10, floor(log10($raw)))}]
    foreach m {1 2 2.5 5 10} {
        set step [expr {$m * $mag}]
        if {$step >= $raw} break
    }
    set lo [expr {floor($min / $step) * $step}]
    set hi [expr {ceil($max / $step) * $step}]
    set out {}
    for {set v $lo} {$v <= $hi + 0.5 * $step} {set v [expr {$v + $step}]} {
        lappend out [expr {abs($v) < 1e-12 * $step ? 0.0 : $v}]
    }
    return $out
}

proc ::plot::fmt {v step} {
    set d 0
    while {$d < 6 && abs($step * 10 ** $d - round($step * 10 ** $d)) > 1e-6 * $step * 10 ** $d} {
        incr d
    }
    return [format "%.${d}f" $v]
}

proc ::plot::esc {s} {
    return [string map {' \\'} $s]
}

# plot::panel MVGVAR BOX SPEC: one set of axes in BOX {x0 y0 x1 y1} pixels.
# SPEC keys: xlabel ylabel title xr yr (ranges), xticks yticks (optional),
# series: list of dicts {pts {x y ...} color C width W dash {a b} label L
# marker 0/1}, hbands: list of {y0 y1 color}, hlines: list of {y color dash},
# legend: list of {label color dash width marker}, legend_at: ne nw se sw,
# notes: list of {x y text} in data coordinates.
proc ::plot::panel {mvgvar box spec} {
    upvar 1 $mvgvar m
    lassign $box X0 Y0 X1 Y1
    lassign [dict get $spec xr] xmin xmax
    lassign [dict get $spec yr] ymin ymax
    set xt [expr {[dict exists $spec xticks] ? [dict get $spec xticks] : [nice_ticks $xmin $xmax]}]
    set yt [expr {[dict exists $spec yticks] ? [dict get $spec yticks] : [nice_ticks $ymin $ymax 5]}]
    set xmin [expr {min($xmin, [lindex $xt 0])}]
    set xmax [expr {max($xmax, [lindex $xt end])}]
    set ymin [expr {min($ymin, [lindex $yt 0])}]
    set ymax [expr {max($ymax, [lindex $yt end])}]
    set sx [expr {($X1 - $X0) / double($xmax - $xmin)}]
    set sy [expr {($Y1 - $Y0) / double($ymax - $ymin)}]
    set px [list apply {{X0 xmin sx x} {expr {$X0 + ($x - $xmin) * $sx}}} $X0 $xmin $sx]
    set py [list apply {{Y1 ymin sy y} {expr {$Y1 - ($y - $ymin) * $sy}}} $Y1 $ymin $sy]
    # a second y axis on the right (series with axis 2)
    set py2 $py
    if {[dict exists $spec y2r]} {
        lassign [dict get $spec y2r] y2min y2max
        set y2t [expr {[dict exists $spec y2ticks] ? [dict get $spec y2ticks] : [nice_ticks $y2min $y2max 5]}]
        set y2min [expr {min($y2min, [lindex $y2t 0])}]
        set y2max [expr {max($y2max, [lindex $y2t end])}]
        set sy2 [expr {($Y1 - $Y0) / double($y2max - $y2min)}]
        set py2 [list apply {{Y1 ymin sy y} {expr {$Y1 - ($y - $ymin) * $sy}}} $Y1 $y2min $sy2]
    }
    # bands, grid
    if {[dict exists $spec hbands]} {
        foreach b [dict get $spec hbands] {
            lassign $b a c col
            append m "fill '$col' stroke none rectangle $X0,[format %.1f [{*}$py $c]] $X1,[format %.1f [{*}$py $a]]\n"
        }
    }
    append m "stroke '#dddddd' stroke-width 1 fill none\n"
    foreach v $xt {
        set x [format %.1f [{*}$px $v]]
        append m "line $x,$Y0 $x,$Y1\n"
    }
    foreach v $yt {
        set y [format %.1f [{*}$py $v]]
        append m "line $X0,$y $X1,$y\n"
    }
    if {[dict exists $spec hlines]} {
        foreach h [dict get $spec hlines] {
            lassign $h v col dash
            set y [format %.1f [{*}$py $v]]
            append m "push graphic-context\nstroke '$col' stroke-width 1 fill none\n"
            if {$dash ne ""} {append m "stroke-dasharray $dash\n"}
            append m "line $X0,$y $X1,$y\npop graphic-context\n"
        }
    }
    # axes box and tick labels
    append m "stroke black stroke-width 1 fill none rectangle $X0,$Y0 $X1,$Y1\n"
    set xs [expr {[llength $xt] > 1 ? [lindex $xt 1] - [lindex $xt 0] : 1}]
    set ys [expr {[llength $yt] > 1 ? [lindex $yt 1] - [lindex $yt 0] : 1}]
    append m "fill black stroke none font-size 11 text-anchor middle\n"
    foreach v $xt {
        set x [format %.1f [{*}$px $v]]
        append m "text $x,[expr {$Y1 + 14}] '[fmt $v $xs]'\n"
    }
    append m "text-anchor end\n"
    foreach v $yt {
        set y [format %.1f [{*}$py $v]]
        append m "text [expr {$X0 - 5}],[format %.1f [expr {$y + 4}]] '[fmt $v $ys]'\n"
    }
    append m "font-size 12 text-anchor middle\n"
    append m "text [expr {($X0 + $X1) / 2}],[expr {$Y1 + 30}] '[esc [dict get $spec xlabel]]'\n"
    append m "push graphic-context\ntranslate [expr {$X0 - 42}],[expr {($Y0 + $Y1) / 2}]\nrotate -90\n"
    append m "text 0,0 '[esc [dict get $spec ylabel]]'\npop graphic-context\n"
    if {[dict exists $spec title]} {
        append m "font-size 13 text-anchor start text $X0,[expr {$Y0 - 8}] '[esc [dict get $spec title]]'\n"
    }
    if {[dict exists $spec y2r]} {
        set y2s [expr {[llength $y2t] > 1 ? [lindex $y2t 1] - [lindex $y2t 0] : 1}]
        append m "fill black stroke none font-size 11 text-anchor start\n"
        foreach v $y2t {
            set y [format %.1f [{*}$py2 $v]]
            append m "stroke black line $X1,$y [expr {$X1 + 4}],$y\nstroke none\n"
            append m "text [expr {$X1 + 6}],[format %.1f [expr {$y + 4}]] '[fmt $v $y2s]'\n"
        }
        append m "font-size 12 text-anchor middle\n"
        append m "push graphic-context\ntranslate [expr {$X1 + 40}],[expr {($Y0 + $Y1) / 2}]\nrotate -90\n"
        append m "text 0,0 '[esc [dict get $spec y2label]]'\npop graphic-context\n"
    }
    # series, clipped to the box
    append m "push graphic-context\nclip-path plotarea_$X0$Y0\n"
    foreach s [dict get $spec series] {
        set col [dict get $s color]
        set w [expr {[dict exists $s width] ? [dict get $s width] : 1.5}]
        set coords {}
        set pyy [expr {[dict exists $s axis] && [dict get $s axis] == 2 ? $py2 : $py}]
        foreach {x y} [dict get $s pts] {
            lappend coords "[format %.1f [{*}$px $x]],[format %.1f [{*}$pyy $y]]"
        }
        if {![llength $coords]} continue
        append m "push graphic-context\nstroke '$col' stroke-width $w\nfill none\n"
        if {[dict exists $s dash] && [dict get $s dash] ne ""} {
            append m "stroke-dasharray [dict get $s dash]\n"
        }
        if {[llength $coords] > 1 && !([dict exists $s line] && ![dict get $s line])} {
            append m "polyline [join $coords { }]\n"
        }
        append m "pop graphic-context\n"
        if {[dict exists $s marker] && [dict get $s marker]} {
            append m "push graphic-context\nstroke '$col' stroke-width 1 fill '$col'\n"
            foreach c $coords {
                lassign [split $c ,] cx cy
                append m "circle $cx,$cy [format %.1f [expr {$cx + 2.2}]],$cy\n"
            }
            append m "pop graphic-context\n"
        }
    }
    append m "pop graphic-context\n"
    # notes
    if {[dict exists $spec notes]} {
        append m "fill '#333333' stroke none font-size 10 text-anchor start\n"
        foreach n [dict get $spec notes] {
            lassign $n x y text
            append m "text [format %.1f [{*}$px $x]],[format %.1f [{*}$py $y]] '[esc $text]'\n"
        }
    }
    # legend
    if {[dict exists $spec legend]} {
        set items [dict get $spec legend]
        set at [expr {[dict exists $spec legend_at] ? [dict get $spec legend_at] : "ne"}]
        set lw 0
        foreach it $items {set lw [expr {max($lw, [string length [lindex $it 0]])}]}
        set bw [expr {int(36 + 5.6 * $lw)}]
        set bh [expr {6 + 14 * [llength $items]}]
        set lx [expr {[string match *e $at] ? $X1 - $bw - 6 : $X0 + 6}]
        set ly [expr {[string match n* $at] ? $Y0 + 6 : $Y1 - $bh - 6}]
        if {$at eq "out"} {
            # right of the axes (and of a second axis), top-aligned
            set lx [expr {$X1 + ([dict exists $spec y2r] ? 52 : 10)}]
            set ly $Y0
        }
        append m "fill white stroke '#999999' stroke-width 1 rectangle $lx,$ly [expr {$lx + $bw}],[expr {$ly + $bh}]\n"
        set y [expr {$ly + 12}]
        foreach it $items {
            lassign $it label col dash w marker
            if {$w eq ""} {set w 1.5}
            append m "push graphic-context\nstroke '$col' stroke-width $w fill none\n"
            if {$dash ne ""} {append m "stroke-dasharray $dash\n"}
            append m "line [expr {$lx + 5}],[expr {$y - 4}] [expr {$lx + 27}],[expr {$y - 4}]\npop graphic-context\n"
            if {$marker ne "" && $marker} {
                append m "fill '$col' stroke '$col' circle [expr {$lx + 16}],[expr {$y - 4}] [expr {$lx + 18.2}],[expr {$y - 4}]\n"
            }
            append m "fill black stroke none font-size 10 text-anchor start text [expr {$lx + 31}],$y '[esc $label]'\n"
            incr y 14
        }
    }
    # the clip path is defined before use in the file (see plot::render)
    return [list $X0 $Y0 $X1 $Y1]
}

# plot::render FILE PANELS: PANELS is a list of {box spec}; writes FILE.mvg
# beside the work files and FILE (PNG, 8-bit palette) with magick.
proc ::plot::render {png panels mvgfile} {
    variable W
    variable H
    set defs "viewbox 0 0 $W $H\n"
    set body "fill white stroke none rectangle 0,0 $W,$H\n"
    foreach p $panels {
        lassign $p box spec
        lassign $box X0 Y0 X1 Y1
        append defs "push defs\npush clip-path plotarea_$X0$Y0\npush graphic-context\n"
        append defs "rectangle $X0,$Y0 $X1,$Y1\npop graphic-context\npop clip-path\npop defs\n"
        panel body $box $spec
    }
    ds::write $mvgfile "$defs$body"
    exec magick -font $::dsp::font mvg:$mvgfile \
        -strip -define png:exclude-chunks=date,time PNG8:$png
}

# ======================================================================
# the plots and their tables
# ======================================================================
proc ::dsp::table_head {name what made cost} {
    set text "# doc/ds_$name.txt: $what (plot doc/ds_$name.png)\n"
    foreach line $made {append text "# $line\n"}
    append text "# cost: $cost\n"
    return $text
}

proc ::dsp::cpu_min {args} {
    set s 0.0
    foreach r $args {set s [expr {$s + [dict get $r cpu_s]}]}
    return [format "%.1f CPU minutes" [expr {$s / 60.0}]]
}

proc ::dsp::made_lines {res bench} {
    return [list \
        "made by: scripts/ds_plots.tcl (make datasheet-plots), $bench" \
        "netlist: [dict get $res netlist], reduced (scripts/reduce_extracted.tcl); bmref, ldo, tmux, d2s schematic (build/xschem) with the estimated wire loads of spice/tupclk.spice" \
        "models: scripts/kit_header.tcl at the corner's process (tt; ss, res/cap high; ff, res/cap low), reltol 1e-4" \
        "run: [dict get $res date]"]
}

variable ::dsp::colors {tt "#1f5fbf" ss_cold "#c0392b" ff_hot "#1e8449"}
variable ::dsp::dashes {1.62 "6 3" 1.8 "" 1.98 "2 2"}
variable ::dsp::names {tt "tt" ss_cold "ss, R/C high" ff_hot "ff, R/C low"}

proc ::dsp::points_where {res args} {
    set out {}
    foreach p [dict get $res points] {
        set ok 1
        foreach {k v} $args {
            if {![dict exists $p $k] || [dict get $p $k] != $v} {set ok 0; break}
        }
        if {$ok} {lappend out $p}
    }
    return $out
}

proc ::dsp::dev {f ref} {
    if {$f eq ""} {return ""}
    return [expr {100.0 * ($f - $ref) / $ref}]
}

proc ::dsp::plot_drift {} {
    variable temps
    variable vdds
    variable colors
    variable dashes
    variable names
    set rs {}
    foreach c {tt ss_cold ff_hot} {dict set rs $c [result corner_$c]}
    set series {}
    set legend {}
    set ymin 0
    set ymax 0
    set rows {}
    set summary {}
    set fails {}
    dict for {c r} $rs {
        set code [dict get $r code]
        set fref [dict get $r f_trim]
        set lo 1e9
        set hi -1e9
        foreach vdd $vdds {
            set pts {}
            foreach temp $temps {
                set p [lindex [points_where $r use trimmed mode normal temp $temp vdd $vdd] 0]
                set f [f_of $p]
                if {$f eq ""} {lappend fails "$c $temp C $vdd V"; continue}
                set d [dev $f $fref]
                lappend pts $temp $d
                lappend rows [format "%-8s %5d %5.2f %4d  normal %10.4f %+8.3f  %.4f" $c $temp $vdd $code $f $d [dict get $p vctrl]]
                set lo [expr {min($lo, $d)}]
                set hi [expr {max($hi, $d)}]
            }
            lappend series [dict create pts $pts color [dict get $colors $c] dash [dict get $dashes $vdd] width 1.5 marker 1]
        }
        set ymin [expr {min($ymin, $lo)}]
        set ymax [expr {max($ymax, $hi)}]
        lappend legend [list "[dict get $names $c], code $code" [dict get $colors $c] "" 2 ""]
        lappend summary [format "%s: code %d, %.4f MHz at 27 C, 1.8 V; drift %+.2f/%+.2f %%" \
            $c $code $fref $lo $hi]
    }
    # the uncompensated case at tt
    set r [dict get $rs tt]
    set fref [dict get $r f_trim]
    set pts {}
    set lo 1e9
    set hi -1e9
    foreach p [points_where $r mode force] {
        set f [f_of $p]
        set temp [dict get $p temp]
        if {$f eq ""} {lappend fails "tt force $temp C"; continue}
        set d [dev $f $fref]
        lappend pts $temp $d
        lappend rows [format "%-8s %5d %5.2f %4d  force  %10.4f %+8.3f  %.4f" tt $temp 1.8 [dict get $r code] $f $d [dict get $p vctrl]]
        set lo [expr {min($lo, $d)}]
        set hi [expr {max($hi, $d)}]
    }
    set y2min $lo
    set y2max $hi
    lappend series [dict create pts $pts color "#000000" width 2.0 marker 1 axis 2]
    lappend summary [format "tt uncompensated (force, ATEST at V_COMP(27 C) = %.4f V, 1.8 V): %+.2f/%+.2f %%" \
        [dict get $r vcomp27] $lo $hi]
    lappend legend [list "tt uncompensated" "#000000" "" 2.0 ""]
    lappend legend [list "(force, V_COMP held;" "#ffffff" "" 0 ""]
    lappend legend [list "right axis)" "#ffffff" "" 0 ""]
    foreach vdd $vdds {
        lappend legend [list "$vdd V" "#555555" [dict get $dashes $vdd] 1.5 ""]
    }
    set spec [dict create title "Frequency against temperature, trimmed at 27 C, 1.8 V" \
        xlabel "temperature (C)" ylabel "after trim: deviation from f(27 C, 1.8 V) (%)" \
        xr {-40 85} xticks {-40 -20 0 20 40 60 80} yr [list $ymin $ymax] \
        y2r [list $y2min $y2max] y2label "uncompensated: deviation (%)" \
        series $series legend $legend legend_at out \
        hlines {{0 "#888888" ""}}]
    plot::render [ds::path doc/ds_drift.png] [list [list {58 30 378 345} $spec]] [ds::path build/ds/ds_drift.mvg]
    set cost [cpu_min {*}[dict values $rs]]
    set text [table_head drift "frequency against temperature after trim, each corner trimmed at 27 C, 1.8 V (SAR; the code benches/trim.tcl finds), in % of that trimmed frequency" \
        [made_lines [dict get $rs tt] "one ngspice session per corner (jobs corner_tt, corner_ss_cold, corner_ff_hot: benches/lib/ipsweep.tcl points in benches/ip_fixture.spice, 0.45 us from the operating point at 200 ps, V_CTRL settled within 0.1 mV, mean f over the last 0.25 us); uncompensated: TSEL 11 with ATEST driven through 1 kOhm at V_COMP(27 C)"] \
        "[cpu_min {*}[dict values $rs]] for the three corner sessions (trim, these points and the supply points of doc/ds_supply.txt)"]
    foreach s $summary {append text "# $s\n"}
    if {[llength $fails]} {append text "# FAILED points: [join $fails {; }]\n"}
    append text "# corner  T(C) VDD(V) code mode   f(MHz)     dev(%)  V_CTRL(V)\n"
    append text [join $rows \n] \n
    ds::write [ds::path doc/ds_drift.txt] $text
    return [list $summary $fails]
}

proc ::dsp::plot_supply {} {
    variable supply
    variable colors
    variable names
    set series {}
    set legend {}
    set rows {}
    set summary {}
    set fails {}
    set ymin 0
    set ymax 0
    set rs {}
    foreach c {tt ss_cold ff_hot} {
        set r [result corner_$c]
        dict set rs $c $r
        set fref [dict get $r f_trim]
        set pts {}
        set xs {}
        set ys {}
        foreach vdd $supply {
            set p [lindex [points_where $r use trimmed mode normal temp 27 vdd $vdd] 0]
            set f [f_of $p]
            if {$f eq ""} {lappend fails "$c 27 C $vdd V"; continue}
            set d [dev $f $fref]
            lappend pts $vdd $d
            lappend xs $vdd
            lappend ys $d
            lappend rows [format "%-8s %5.2f %4d %10.4f %+8.4f  %.4f  %.4f" $c $vdd [dict get $r code] $f $d [dict get $p vref] [dict get $p vctrl]]
            set ymin [expr {min($ymin, $d)}]
            set ymax [expr {max($ymax, $d)}]
        }
        # least-squares slope, %/V, and the span
        set n [llength $xs]
        set mx [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
        set my [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
        set sxy 0.0
        set sxx 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
            set sxx [expr {$sxx + ($x - $mx) ** 2}]
        }
        set slope [expr {$sxy / $sxx}]
        set span [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        lappend summary [format "%s (code %d): slope %+.3f %%/V (%+.0f ppm/V), span %.3f %% over 1.62-1.98 V" \
            $c [dict get $r code] $slope [expr {$slope * 1e4}] $span]
        lappend series [dict create pts $pts color [dict get $colors $c] width 1.8 marker 1]
        lappend legend [list "[dict get $names $c], code [dict get $r code]" [dict get $colors $c] "" 2 1]
    }
    set pad [expr {max(0.05, 0.15 * ($ymax - $ymin))}]
    set spec [dict create title "Frequency against supply at 27 C, trimmed code" \
        xlabel "VDD (V)" ylabel "deviation from f(1.8 V) (%)" \
        xr {1.62 1.98} xticks {1.62 1.68 1.74 1.80 1.86 1.92 1.98} \
        yr [list [expr {$ymin - $pad}] [expr {$ymax + $pad}]] series $series legend $legend legend_at se \
        hlines {{0 "#888888" ""}}]
    plot::render [ds::path doc/ds_supply.png] [list [list {80 30 620 345} $spec]] [ds::path build/ds/ds_supply.mvg]
    set text [table_head supply "frequency against supply at 27 C at each corner's trimmed code, in % of the trimmed 27 C, 1.8 V frequency" \
        [made_lines [dict get $rs tt] "the corner sessions of doc/ds_drift.txt (jobs corner_*), the same points"] \
        "within the [cpu_min {*}[dict values $rs]] of the corner sessions (doc/ds_drift.txt): 4 of about 30 points a corner"]
    foreach s $summary {append text "# $s\n"}
    if {[llength $fails]} {append text "# FAILED points: [join $fails {; }]\n"}
    append text "# corner  VDD(V) code  f(MHz)     dev(%)   V_ref(V) V_CTRL(V)\n"
    append text [join $rows \n] \n
    ds::write [ds::path doc/ds_supply.txt] $text
    return [list $summary $fails]
}

proc ::dsp::plot_trim {} {
    variable colors
    variable names
    variable target
    set lo [result codes_tt_lo]
    set hi [result codes_tt_hi]
    set rows {}
    set fails {}
    set pts {}
    set fs {}
    foreach p [concat [dict get $lo points] [dict get $hi points]] {
        set f [f_of $p]
        if {$f eq ""} {lappend fails "tt code [dict get $p code]"; continue}
        lappend pts [dict get $p code] $f
        lappend fs [dict get $p code] $f
        lappend rows [format "%-8s %4d %10.4f" tt [dict get $p code] $f]
    }
    set steps {}
    foreach {c1 f1} [lrange $fs 0 end-2] {c2 f2} [lrange $fs 2 end] {
        if {$c2 == $c1 + 1} {lappend steps [expr {100.0 * ($f2 - $f1) / $f1}]}
    }
    set series [list [dict create pts $pts color [dict get $colors tt] width 1.5 marker 1]]
    set legend [list [list "[dict get $names tt] (every code)" [dict get $colors tt] "" 1.5 1]]
    set summary {}
    set fmin 1e9
    set fmax 0
    foreach {c f} $pts {set fmin [expr {min($fmin, $f)}]; set fmax [expr {max($fmax, $f)}]}
    lappend summary [format "tt: %.3f MHz (code %d) to %.3f MHz (code %d), %+.1f%%/%+.1f%% of 50 MHz; steps %.3f-%.3f %% (%d steps)" \
        [lindex $pts 1] [lindex $pts 0] [lindex $pts end] [lindex $pts end-1] [dev [lindex $pts 1] $target] [dev [lindex $pts end] $target] \
        [tcl::mathfunc::min {*}$steps] [tcl::mathfunc::max {*}$steps] [llength $steps]]
    set res [list $lo $hi]
    foreach {job c} {codes_ss ss_cold codes_ff ff_hot} {
        set r [result $job]
        lappend res $r
        set p2 {}
        foreach p [dict get $r points] {
            set f [f_of $p]
            if {$f eq ""} {lappend fails "$c code [dict get $p code]"; continue}
            lappend p2 [dict get $p code] $f
            lappend rows [format "%-8s %4d %10.4f" $c [dict get $p code] $f]
            set fmin [expr {min($fmin, $f)}]
            set fmax [expr {max($fmax, $f)}]
        }
        lappend series [dict create pts $p2 color [dict get $colors $c] width 1.5 dash "6 3" marker 1]
        lappend legend [list "[dict get $names $c] (every 8th code)" [dict get $colors $c] "6 3" 1.5 1]
        lappend summary [format "%s: %.3f MHz (code %d) to %.3f MHz (code %d), %+.1f%%/%+.1f%% of 50 MHz" \
            $c [lindex $p2 1] [lindex $p2 0] [lindex $p2 end] [lindex $p2 end-1] [dev [lindex $p2 1] $target] [dev [lindex $p2 end] $target]]
    }
    set spec [dict create title "Frequency against trim code, 27 C, 1.8 V" \
        xlabel "trim code" ylabel "frequency (MHz)" xr {0 63} xticks {0 8 16 24 32 40 48 56 64} \
        yr [list [expr {floor($fmin) - 1}] [expr {ceil($fmax) + 1}]] series $series legend $legend legend_at nw \
        hbands [list [list 49.5 50.5 "#e8e8e8"]] hlines {{50 "#888888" "4 3"}}]
    plot::render [ds::path doc/ds_trim.png] [list [list {70 30 620 345} $spec]] [ds::path build/ds/ds_trim.mvg]
    set text [table_head trim "frequency against trim code at 27 C, 1.8 V: every code at tt, every eighth code and 63 at the ss and ff processes (shaded: 50 MHz +-1%)" \
        [made_lines $lo "jobs codes_tt_lo, codes_tt_hi (two sessions in parallel), codes_ss, codes_ff: benches/lib/ipsweep.tcl points as the tstep bench's"] \
        "[cpu_min {*}$res] (82 points)"]
    foreach s $summary {append text "# $s\n"}
    if {[llength $fails]} {append text "# FAILED points: [join $fails {; }]\n"}
    append text "# corner code f(MHz)\n"
    append text [join $rows \n] \n
    ds::write [ds::path doc/ds_trim.txt] $text
    return [list $summary $fails]
}

proc ::dsp::plot_startup {} {
    set r [result startup_tt]
    set final [dict get $r final]
    set per [dict get $r periods]
    # start-up time to within 2 %: the start of the first period from which
    # every later period is within 2 % of the final frequency (periods are
    # kept as {middle f}: a period of f MHz starts 0.5/f us before its middle)
    set t2 ""
    set first ""
    foreach {tm f} $per {
        set ts [expr {$tm - 0.5e-6 / $f}]
        if {abs($f - $final) > 0.02 * $final} {set t2 ""} elseif {$t2 eq ""} {set t2 $ts}
    }
    set t2p ""
    foreach {tm f} $per {
        set ts [expr {$tm - 0.5e-6 / $f}]
        if {abs($f - $final) > 0.001 * $final} {set t2p ""} elseif {$t2p eq ""} {set t2p $ts}
    }
    set vref {}
    set vctrl {}
    set vdd {}
    foreach {t a b} [dict get $r grid] {
        lappend vref [expr {$t * 1e6}] $a
        lappend vctrl [expr {$t * 1e6}] $b
    }
    set vdd {0 0 1 1.8 15 1.8}
    set fp {}
    set fmax 0
    foreach {tm f} $per {
        lappend fp [expr {$tm * 1e6}] $f
        set fmax [expr {max($fmax, $f)}]
    }
    set top [dict create title "Start-up at tt, code 32: 1 us supply ramp from 0 V" \
        xlabel "" ylabel "voltage (V)" xr {0 15} xticks {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} \
        yr {0 2} yticks {0 0.5 1.0 1.5 2.0} \
        series [list [dict create pts $vdd color "#888888" width 1.2 dash "4 3"] \
                     [dict create pts $vref color "#1f5fbf" width 1.6] \
                     [dict create pts $vctrl color "#c0392b" width 1.6]] \
        legend [list {"VDD" "#888888" "4 3" 1.2 ""} {"V_ref" "#1f5fbf" "" 1.6 ""} {"V_CTRL" "#c0392b" "" 1.6 ""}] legend_at se]
    set fhi [expr {max(ceil($fmax / 5.0) * 5, $final * 1.1)}]
    set bot [dict create xlabel "time (us)" ylabel "f per period (MHz)" \
        xr {0 15} xticks {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} yr [list 0 $fhi] \
        hbands [list [list [expr {0.98 * $final}] [expr {1.02 * $final}] "#d8ecd8"]] \
        series [list [dict create pts $fp color "#1e8449" width 1.2 marker 0]] \
        legend [list [list [format "final %.3f MHz, band +-2%%" $final] "#1e8449" "" 1.2 ""]] legend_at se]
    plot::render [ds::path doc/ds_startup.png] [list [list {70 28 620 178} $top] [list {70 205 620 355} $bot]] \
        [ds::path build/ds/ds_startup.mvg]
    foreach v {t2 t2p} {
        set $v [expr {[set $v] eq "" ? "never" : [format "%.3f us" [expr {[set $v] * 1e6}]]}]
    }
    set summary [list [format "first CLK_OUT rising edge at %.3f us; every later period within 2%% of final from %s (within 0.1%% from %s); final %.4f MHz (mean over the last 3 us, V_CTRL settled from %.3f us)" \
        [expr {[dict get $r first] * 1e6}] $t2 $t2p $final [expr {[dict get $r settled] * 1e6}]]]
    set text [table_head startup "start-up at tt, code 32: V_ref, V_CTRL on a 50 ns grid and the frequency of the period around each grid time" \
        [made_lines $r "deck benches/ds/startup.sp (the circuit of the sign-off's start-up bench benches/startup.sp: supply ramp 0-1.8 V in 1 us through 0.5 Ohm, uic; here 15 us at 100 ps) at tt, 27 C, job startup_tt"] \
        "[cpu_min $r] (one 15 us transient)"]
    foreach s $summary {append text "# $s\n"}
    append text "# t(us)  V_ref(V) V_CTRL(V) f(MHz, the period around t; - before the first edge)\n"
    # the period that t falls in: the last one that starts at or before t
    set starts [lmap {tm f} $per {expr {$tm - 0.5e-6 / $f}}]
    set k -1
    set n [llength $starts]
    foreach {t a b} [dict get $r grid] {
        while {$k + 1 < $n && [lindex $starts [expr {$k + 1}]] <= $t} {incr k}
        set f "-"
        if {$k >= 0} {set f [format %.3f [lindex $per [expr {2 * $k + 1}]]]}
        append text [format "%6.2f  %.4f  %.4f  %s\n" [expr {$t * 1e6}] $a $b $f]
    }
    ds::write [ds::path doc/ds_startup.txt] $text
    return [list $summary {}]
}

# ======================================================================
# main
# ======================================================================
proc ::dsp::main {argv} {
    variable jobs
    set n 2
    set only {}
    set redraw 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -job {
                run_job [lindex $argv [incr i]]
                return 0
            }
            -jobs {set n [lindex $argv [incr i]]}
            -only {set only [split [lindex $argv [incr i]] ,]}
            -redraw {set redraw 1}
            default {
                puts stderr "usage: tclsh scripts/ds_plots.tcl ?-jobs N? ?-only JOB,JOB? ?-redraw?"
                return 2
            }
        }
    }
    if {$n < 1 || $n > 2} {
        puts stderr "ds_plots: at most 2 ngspice sessions at once"
        return 2
    }
    set failed {}
    if {!$redraw} {
        set names [dict keys $jobs]
        if {[llength $only]} {
            foreach j $only {
                if {![dict exists $jobs $j]} {puts stderr "no job $j"; return 2}
            }
            set names $only
        }
        set t0 [clock seconds]
        set failed [run_all $names $n]
        puts [format "sweeps: %.1f minutes of wall time" [expr {([clock seconds] - $t0) / 60.0}]]
    }
    set bad [llength $failed]
    foreach plot {drift supply trim startup} {
        if {[catch {plot_$plot} out]} {
            puts "plot $plot not drawn: $out"
            incr bad
            continue
        }
        lassign $out summary fails
        puts "doc/ds_$plot.png:"
        foreach s $summary {puts "  $s"}
        if {[llength $fails]} {
            puts "  FAILED points: [join $fails {; }]"
            incr bad
        }
    }
    return [expr {$bad ? 1 : 0}]
}

# run only as a script (tests/ds.test sources the procs without running)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::dsp::main $argv]
}

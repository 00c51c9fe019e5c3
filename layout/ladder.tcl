# ladder.tcl: the trim ladder R201 and its 8x8 selector, cell tupclk_core_ladder
# (schematic: xschem/tupclk_comp.sch, written by scripts/gen_comp.tcl; every
# XR*, XMC* and XMT* of it, nothing else). `draw_ladder` draws the cell and
# leaves it loaded, with its ports in ::pin (it reads the unit table
# layout/r201_units.tcl beside this file); the caller labels the ports and
# writes the GDS.
#
# Layout intent (design review R15, R24, R25):
# - R201 is ONE array of identical res_high_po units (W 0.69 L 3, the kit's
#   generator, guard 0), all in the same orientation at one pitch, inside one
#   p-tap (VSS) guard ring, with a dummy unit (both ends on VSS) at both ends
#   of every row and a whole dummy row below and above the array. Every
#   piece of R201 is whole units, so the ratio of two codes' resistances is a
#   ratio of unit counts; a segment's units sit side by side, so a gradient
#   moves each segment by its value at the segment's centre.
# - Units sit in ladder order, as listed in layout/r201_units.tcl (written by
#   scripts/gen_comp.tcl -layout, never read from a netlist here): row j holds
#   the segments of group j (taps T8j..T8j+7), from the right (the VREF end)
#   leftwards; row 7 starts with RFIX at VCOMP. Rows are padded on the left
#   with dummies to one length.
# - Under each resistor row j sits its selector row: the 8 tap switches of
#   group j (pfet_01v8_lvt W 24 = 4 x 6, L 0.35), tap switch k of every group
#   in the same column, its gate on the vertical met3 line FG<k> that runs
#   across all rows; the group line G<j> (met2) along the row; the coarse
#   switch XMC<j> (W 40 = 4 x 10) at the row's right (VREF) end in a column of
#   its own, gate on met3 line CG<j>. Both kinds keep their wells on VREF
#   (the lowest switched node is about 1.0 V, review R1).
# - Wiring inside a segment: unit ends of one net on the same side and next
#   to each other are joined by met1 straps; others by met2 tracks in the
#   channels below and above the row (a short per-row track assignment,
#   ladder::plan), with met1 stubs down/up from the ends and a met1 link in a
#   gap between two units where a net has ends on both sides. No metal
#   crosses a unit's body except the straps on its contact heads. Each tap
#   goes by its track to its switch's drain riser (met1).
# Ports: VREF, VSS, VCOMP met3 stubs on the right edge; CG0..7, FG0..7 met2
# stubs on the bottom edge; all in ::pin(ladder,NAME), size in ::pin(ladder,bbox).

namespace eval ladder {
    variable P 1.41       ;# unit pitch in x: the kit generator's own array pitch
    variable NC 72        ;# columns: end dummy, 70 units or padding, end dummy
    variable TP 0.6       ;# channel track pitch (met2 0.3 wide)
    variable HS 11.6      ;# selector row (nwell) height
    variable X0 2.05      ;# column 0's unit centre (guard ring band at 0.125..0.625)
    variable dir [file dirname [file normalize [info script]]]
}
proc ladder::cx {c} {variable X0; variable P; expr {$X0 + $c * $P}}

# ---- small drawing helpers (um) ----
proc ladder::g {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}
proc ladder::rect {layer x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# via1 (met1-met2) and via2 (met2-met3) centred at x y
# (met1 reaches 0.085 past the cut above and below, met2 left and right)
proc ladder::v1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc ladder::v2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# vertical / horizontal wires of width w on layer
proc ladder::vw {layer x y1 y2 {w 0.26}} {rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2)}] [expr {$x + $w / 2}] [expr {max($y1, $y2)}]}
proc ladder::hw {layer y x1 x2 {w 0.3}} {rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2}] [expr {max($x1, $x2)}] [expr {$y + $w / 2}]}
# a tap ring: diffusion band 0.5 wide (type dtype, contact ctype) with li and,
# if m1, mcon and met1 over it; inner edges x1 y1 x2 y2 are the band's outside
proc ladder::ring {dtype ctype x1 y1 x2 y2 {m1 0}} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.5}]  $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.5}] $y2  [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $dtype $a $b $c $d
        rect li [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
        rect $ctype [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
        if {$m1} {
            rect m1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
            rect mcon [expr {$a + 0.165}] [expr {$b + 0.165}] [expr {$c - 0.165}] [expr {$d - 0.165}]
        }
    }
}
# one instance of a generated cell (the kit's generator, made once) with its
# lower-left (as magic places it) at x y
proc ladder::place {cell x y} {
    box values [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell
}

# ---- the plan: rows, unit orientation, straps, links and tracks ----
# Fills ladder::R(j,col) = {top bottom} nets for col 0..NC-1 of row j,
# ladder::L(j) links {net gap track_at_top track_at_bottom}, ladder::T(j,side)
# tracks {net track x1 x2 groups} (x in columns), ladder::NT(side) the most
# tracks of any row, ladder::GAPK(k) the gap of tap switch k's drain riser.
proc ladder::plan {} {
    variable NC; variable R; variable L; variable T; variable NT; variable GAPK
    array unset R; array unset L; array unset T
    foreach u $::r201_units {
        lassign $u el seg a b
        lappend units([expr {$seg == 63 ? 7 : $seg / 8}]) [list $a $b]
    }
    # orientation: keep a net on the side where the previous unit has it,
    # so that series chains zig-zag and parallel units share both sides
    for {set j 0} {$j < 8} {incr j} {
        for {set c 0} {$c < $NC} {incr c} {set R($j,$c) {VSS VSS}}
        set c [expr {$NC - 2}]
        set prev {"" ""}
        foreach u $units($j) {
            lassign $u a b
            lassign $prev pt pb
            if {$b eq $pt || $a eq $pb} {set u [list $b $a]}
            set R($j,$c) $u
            set prev $u
            incr c -1
        }
    }
    # switch columns: tap switch k under the mean position of taps T(8j+k);
    # its drain riser (at x = switch centre + 0.64) falls in a gap between
    # two units (gap index GAPK(k): between column g and g+1)
    for {set k 0} {$k < 8} {incr k} {
        set s 0; set n 0
        for {set j 0} {$j < 8} {incr j} {
            for {set c 1} {$c < $NC - 1} {incr c} {
                if {"T[expr {8 * $j + $k}]" in $R($j,$c)} {set s [expr {$s + $c}]; incr n}
            }
        }
        set GAPK($k) [expr {int(floor(double($s) / $n))}]
    }
    # keep switches at least 4 columns apart (the pfet is 3.2 um wide)
    for {set k 6} {$k >= 0} {incr k -1} {
        if {$GAPK($k) > $GAPK([expr {$k + 1}]) - 4} {set GAPK($k) [expr {$GAPK([expr {$k + 1}]) - 4}]}
    }
    if {$GAPK(0) < 3 || $GAPK(7) > $NC - 3} {error "ladder: tap switch columns off the array"}
    # per row: ports, groups, links, tracks
    foreach side {top bot} {set NT($side) 0}
    for {set j 0} {$j < 8} {incr j} {
        set L($j) {}
        set nets {}
        for {set c 1} {$c < $NC - 1} {incr c} {
            foreach n $R($j,$c) {if {$n ne "VSS" && $n ni $nets} {lappend nets $n}}
        }
        # external connections: {side gap}
        array unset port
        for {set k 0} {$k < 8} {incr k} {lappend port(T[expr {8 * $j + $k}]) [list bot $GAPK($k)]}
        if {$j < 7} {lappend port(T[expr {8 * $j + 8}]) [list top $GAPK(0)]}
        if {$j == 7} {lappend port(VCOMP) [list top $NC]}
        set used {}
        foreach k [array names GAPK] {lappend used $GAPK($k)}
        set need(top) {}; set need(bot) {}
        foreach n $nets {
            foreach side {top bot} i {0 1} {
                set grp($side) {}
                set open 0
                for {set c 0} {$c < $NC} {incr c} {
                    if {[lindex $R($j,$c) $i] eq $n} {
                        if {!$open} {lappend grp($side) [list $c $c]; set open 1} else {
                            lset grp($side) end 1 $c
                        }
                    } else {set open 0}
                }
                set prt($side) {}
                if {[info exists port($n)]} {
                    foreach p $port($n) {if {[lindex $p 0] eq $side} {lappend prt($side) [lindex $p 1]}}
                }
                set items($side) [expr {[llength $grp($side)] + [llength $prt($side)]}]
            }
            set link [expr {$items(top) > 0 && $items(bot) > 0}]
            foreach side {top bot} {
                set track($side) [expr {$items($side) > 1 || ($link && [llength $prt($side)] > 0)}]
            }
            # a link: a gap next to the net's own ends on a side without track
            # (so that it can jog into them), free of other nets' straps at
            # both unit ends and of risers and other links
            set xs(top) {}; set xs(bot) {}
            if {$link} {
                # first try jogging into the ends; failing that, tracks on both sides
                foreach try {1 2} {
                    set cand {}
                    for {set gp 0} {$gp < $NC - 1} {incr gp} {
                        if {$gp in $used} continue
                        set ok 1
                        foreach side {top bot} i {0 1} {
                            set l [lindex $R($j,$gp) $i]
                            set r [lindex $R($j,[expr {$gp + 1}]) $i]
                            if {$l eq $r && $l ne $n} {set ok 0}
                            if {!$track($side) && $l ne $n && $r ne $n} {set ok 0}
                        }
                        if {$ok} {lappend cand $gp}
                    }
                    if {$cand ne ""} break
                    set track(top) 1; set track(bot) 1
                }
                if {$cand eq ""} {error "ladder: no gap for the link of $n in row $j"}
                # the gap nearest the net's middle
                set mid 0; set m 0
                foreach side {top bot} {foreach gr $grp($side) {set mid [expr {$mid + [lindex $gr 0] + [lindex $gr 1]}]; incr m 2}}
                set mid [expr {double($mid) / $m}]
                set best [lindex $cand 0]
                foreach gp $cand {if {abs($gp + 0.5 - $mid) < abs($best + 0.5 - $mid)} {set best $gp}}
                lappend used $best
                lappend L($j) [list $n $best $track(top) $track(bot)]
                foreach side {top bot} {if {$track($side)} {lappend xs($side) [expr {$best + 0.5}]}}
            }
            foreach side {top bot} {
                if {!$track($side)} continue
                foreach gr $grp($side) {lappend xs($side) [expr {([lindex $gr 0] + [lindex $gr 1]) / 2}]}
                foreach p $prt($side) {lappend xs($side) [expr {$p + 0.5}]}
                set xs($side) [lsort -real $xs($side)]
                lappend need($side) [list $n [lindex $xs($side) 0] [lindex $xs($side) end] $grp($side)]
            }
        }
        # greedy interval colouring, left to right
        foreach side {top bot} {
            set T($j,$side) {}
            set last {}
            foreach iv [lsort -real -index 1 $need($side)] {
                lassign $iv n x1 x2 grps
                set t 0
                while {$t < [llength $last] && [lindex $last $t] > $x1 - 1.0} {incr t}
                if {$t == [llength $last]} {lappend last $x2} else {lset last $t $x2}
                lappend T($j,$side) [list $n $t $x1 $x2 $grps]
            }
            if {[llength $last] > $NT($side)} {set NT($side) [llength $last]}
        }
    }
}

# ---- drawing ----
# one kit-generated cell of the given parameters; its first instance is
# removed, the cell is then placed by ladder::place
proc ladder::make {dev params} {
    set inst [magic::gencell_create $dev sky130 [dict merge [sky130::${dev}_defaults] $params]]
    set cell [instance list celldef $inst]
    select cell $inst
    delete
    select clear
    return $cell
}
proc draw_ladder {} {
    source [file join $ladder::dir r201_units.tcl]
    load tupclk_core_ladder -force
    box values 0 0 0 0      ;# in batch mode the generators need a box to exist
    ladder::plan
    set cres [ladder::make sky130_fd_pr__res_high_po_0p69 {w 0.69 l 3 guard 0}]
    set ctap [ladder::make sky130_fd_pr__pfet_01v8_lvt {w 6 l 0.35 nf 4 guard 0 botc 0}]
    set ccrs [ladder::make sky130_fd_pr__pfet_01v8_lvt {w 10 l 0.35 nf 4 guard 0 botc 0}]
    ladder::draw_all $cres $ctap $ccrs
}

proc ladder::draw_all {cres ctap ccrs} {
    variable P; variable NC; variable TP; variable HS; variable R; variable L
    variable T; variable NT; variable GAPK
    global pin
    set xr [expr {[cx [expr {$NC - 1}]] + 0.635}]   ;# array's right edge (implant)
    # vertical budget of a resistor row: bottom channel, unit (7.56), top channel
    set hb [expr {0.4 + $NT(bot) * $TP + 0.3}]
    set ht [expr {0.3 + $NT(top) * $TP + 0.4}]
    set hr [expr {$hb + 7.56 + $ht}]
    # ---- rows from the bottom: ring, dummy row, then selector row j and
    # resistor row j for j = 0..7, dummy row, ring
    set yring 1.5
    set y [expr {$yring + 0.6 + 0.6}]
    set ydum0 [expr {$y + 3.78}]                  ;# dummy row's unit centre
    set y [expr {$ydum0 + 3.78 + 0.8}]
    for {set j 0} {$j < 8} {incr j} {
        set ys($j) $y
        set yr($j) [expr {$y + $HS + 0.4}]
        set cy($j) [expr {$yr($j) + $hb + 3.78}]
        set y [expr {$yr($j) + $hr + 0.5}]
    }
    set ydum1 [expr {$y + 3.78}]
    set ytop [expr {$ydum1 + 3.78 + 0.6 + 0.6}]   ;# ring's outer top edge
    # x on the right: VSS strip, coarse switch column, CG lines, VREF bus, ring
    set xvss [expr {$xr + 0.8}]                   ;# VSS strip x1 (0.6 wide)
    set xcn [expr {$xvss + 0.6 + 1.4}]            ;# coarse column nwell x1
    set xc [expr {$xcn + 2.8}]                    ;# coarse switch centre
    set xcg0 [expr {$xcn + 7.4}]                  ;# CG0's line; CG lines 2.4 um apart
    set xvb [expr {$xcg0 + 7 * 2.4 + 1.5}]        ;# VREF bus x1 (0.8 wide)
    set xw [expr {$xvb + 0.8 + 1.5 + 0.6}]        ;# ring's outer right edge
    set pin(ladder,bbox) [list 0 0 [g $xw] [g $ytop]]

    # ---- guard ring (p-tap, VSS) around everything, met1 on it
    # (inset 0.125 so that its p+ implant ends on the cell's edge)
    ring psd psc 0.125 $yring [expr {$xw - 0.125}] [expr {$ytop - 0.125}] 1

    # ---- resistor units: dummy rows, then the eight rows
    foreach yc [list $ydum0 $ydum1] {
        for {set c 0} {$c < $NC} {incr c} {place $cres [expr {[cx $c] - 0.345}] [expr {$yc - 3.58}]}
        # every end on VSS: straps along both sides, to the ring and VSS strip
        foreach s {1 -1} {
            rect m1 0.3 [expr {$yc + $s * 1.6}] [expr {$xvss + 0.3}] [expr {$yc + $s * 3.4}]
        }
    }
    for {set j 0} {$j < 8} {incr j} {
        set yc $cy($j)
        for {set c 0} {$c < $NC} {incr c} {place $cres [expr {[cx $c] - 0.345}] [expr {$yc - 3.58}]}
        # straps: neighbours with the same net on the same side; the left
        # end dummy and padding go to the ring, the right end dummy to the strip
        foreach s {1 -1} i {0 1} {
            set ya [expr {$yc + $s * 1.6}]; set yb [expr {$yc + $s * 3.4}]
            for {set c 0} {$c < $NC - 1} {incr c} {
                if {[lindex $R($j,$c) $i] eq [lindex $R($j,[expr {$c + 1}]) $i]} {
                    rect m1 [cx $c] $ya [cx [expr {$c + 1}]] $yb
                }
            }
            rect m1 0.3 $ya [cx 0] $yb
            rect m1 [cx [expr {$NC - 1}]] $ya [expr {$xvss + 0.3}] $yb
        }
        # tracks: bottom channel (track 0 lowest), top channel (track 0 lowest)
        set ytr(bot) [expr {$yr($j) + 0.55}]
        set ytr(top) [expr {$yc + 3.78 + 0.45}]
        foreach side {top bot} s {1 -1} {
            foreach tr $T($j,$side) {
                lassign $tr n t x1 x2 grps
                set yt [expr {$ytr($side) + $t * $TP}]
                set xa [expr {[cx $x1] - 0.3}]
                set xb [expr {$n eq "VCOMP" ? $xw - 2.0 : [cx $x2] + 0.3}]
                hw m2 $yt $xa $xb
                set trk($j,$side,$n) $yt
                # one stub from each group of ends to the track
                foreach gr $grps {
                    set c [expr {([lindex $gr 0] + [lindex $gr 1]) / 2}]
                    vw m1 [cx $c] [expr {$yc + $s * 2.5}] $yt
                    v1 [cx $c] $yt
                }
            }
        }
        # links: met1 in the gap between two units, from side to side
        foreach lk $L($j) {
            lassign $lk n gp ttop tbot
            set xg [expr {[cx $gp] + $P / 2}]
            set ya [expr {$ttop ? $trk($j,top,$n) : $yc + 2.5}]
            set yb [expr {$tbot ? $trk($j,bot,$n) : $yc - 2.5}]
            vw m1 $xg $ya $yb
            foreach yy [list $ya $yb] t [list $ttop $tbot] s {1 -1} {
                if {$t} {v1 $xg $yy} else {
                    # jog into the own end beside the gap at the unit end
                    set c [expr {[lindex $R($j,$gp) [expr {$s > 0 ? 0 : 1}]] eq $n ? $gp : $gp + 1}]
                    rect m1 [expr {min([cx $c], $xg)}] [expr {$yy - 0.4}] [expr {max([cx $c], $xg)}] [expr {$yy + 0.4}]
                }
            }
        }
    }

    # ---- selector rows
    for {set k 0} {$k < 8} {incr k} {
        set xk($k) [expr {[cx $GAPK($k)] + $P / 2 - 0.64}]   ;# switch centre; riser at +0.64
        set xfg($k) [expr {$xk($k) + 0.64 + $P}]              ;# FG<k>, the next gap
    }
    set xnl [expr {$xk(0) - 3.0}]
    set xnr [expr {$xk(7) + 3.4}]
    for {set j 0} {$j < 8} {incr j} {
        set y0 $ys($j)
        # nwell of the 8 tap switches with its n-tap ring on VREF (li), tied
        # under each switch and at the right end to a met2 line along the
        # ring's bottom band that runs on to the VREF bus
        rect nwell $xnl $y0 $xnr [expr {$y0 + $HS}]
        ring nsd nsc [expr {$xnl + 0.35}] [expr {$y0 + 0.35}] [expr {$xnr - 0.35}] [expr {$y0 + $HS - 0.35}]
        set yv [expr {$y0 + 0.6}]
        set ties [list [expr {$xnr - 0.6}]]
        for {set k 0} {$k < 8} {incr k} {lappend ties $xk($k)}
        foreach xt $ties {
            rect mcon [expr {$xt - 0.085}] [expr {$yv - 0.085}] [expr {$xt + 0.085}] [expr {$yv + 0.085}]
            rect m1 [expr {$xt - 0.13}] [expr {$yv - 0.2}] [expr {$xt + 0.13}] [expr {$yv + 0.2}]
            v1 $xt $yv
        }
        hw m2 $yv [expr {$xk(0) - 0.3}] [expr {$xvb + 0.4}]
        # group line G<j> along the row to the coarse switch's drains
        set yg [expr {$y0 + 1.45}]
        hw m2 $yg [expr {$xk(0) - 1.5}] [expr {$xc + 1.0}]
        # tap switches: centre y0 + 5.2 (bars y0+2.02..8.02, gate pads above)
        for {set k 0} {$k < 8} {incr k} {
            set x $xk($k)
            set yc [expr {$y0 + 5.2}]
            place $ctap [expr {$x - 1.605}] [expr {$yc - 3.49}]
            # sources (outer and centre bars) down to G<j>
            foreach dx {-1.28 0 1.28} {
                rect via1 [expr {$x + $dx - 0.13}] [expr {$y0 + 2.1}] [expr {$x + $dx + 0.13}] [expr {$y0 + 2.9}]
                vw m2 [expr {$x + $dx}] $yg [expr {$y0 + 3.0}]
            }
            # drains up to a met2 bar, riser (met1) at x + 0.64
            foreach dx {-0.64 0.64} {
                rect via1 [expr {$x + $dx - 0.13}] [expr {$y0 + 6.8}] [expr {$x + $dx + 0.13}] [expr {$y0 + 7.9}]
                vw m2 [expr {$x + $dx}] [expr {$y0 + 6.7}] [expr {$y0 + 9.2}]
            }
            rect m2 [expr {$x - 0.77}] [expr {$y0 + 8.9}] [expr {$x + 0.77}] [expr {$y0 + 9.2}]
            set xrz [expr {$x + 0.64}]
            v1 $xrz [expr {$y0 + 9.05}]
            set tap T[expr {8 * $j + $k}]
            vw m1 $xrz [expr {$y0 + 8.9}] $trk($j,bot,$tap)
            v1 $xrz $trk($j,bot,$tap)
            if {$k == 0 && $j > 0} {
                # T(8j) is also the top end of row j-1: riser down from the drain bar
                vw m1 $xrz [expr {$y0 + 2.3}] $trk([expr {$j - 1}],top,$tap)
                v1 $xrz $trk([expr {$j - 1}],top,$tap)
            }
            # gate: the four top pads joined and out to the right, via stack
            # to FG<k> (its line runs over a gap between units, not a body)
            rect m1 [expr {$x - 1.115}] [expr {$y0 + 8.225}] [expr {$x + 2.3}] [expr {$y0 + 8.6}]
            v1 $xfg($k) [expr {$y0 + 8.41}]
            v2 $xfg($k) [expr {$y0 + 8.41}]
        }
        # coarse switch XMC<j>: drains (inner bars) down to G<j>, sources up
        # to a met2 bar on the VREF bus, gate pads joined and out to CG<j>
        set yc [expr {$y0 + 7.2}]
        place $ccrs [expr {$xc - 1.605}] [expr {$yc - 5.49}]
        foreach dx {-0.64 0.64} {
            rect via1 [expr {$xc + $dx - 0.13}] [expr {$y0 + 2.1}] [expr {$xc + $dx + 0.13}] [expr {$y0 + 2.9}]
            vw m2 [expr {$xc + $dx}] $yg [expr {$y0 + 3.0}]
        }
        foreach dx {-1.28 0 1.28} {
            rect via1 [expr {$xc + $dx - 0.13}] [expr {$y0 + 10.6}] [expr {$xc + $dx + 0.13}] [expr {$y0 + 11.8}]
            vw m2 [expr {$xc + $dx}] [expr {$y0 + 10.5}] [expr {$y0 + 13.3}]
        }
        rect m2 [expr {$xc - 1.41}] [expr {$y0 + 12.9}] [expr {$xvb + 0.4}] [expr {$y0 + 13.3}]
        rect m1 [expr {$xc - 1.115}] [expr {$y0 + 12.225}] [expr {$xc + 2.2}] [expr {$y0 + 12.6}]
        set xcg [expr {$xcg0 + 2.4 * $j}]
        v1 [expr {$xc + 1.93}] [expr {$y0 + 12.41}]
        hw m2 [expr {$y0 + 12.41}] [expr {$xc + 1.8}] [expr {$xcg + 0.2}] 0.36
        v2 $xcg [expr {$y0 + 12.41}]
        vw m3 $xcg 0.7 [expr {$y0 + 12.41}] 0.4
    }
    # coarse column: one nwell, n-tap ring on VREF, tied where each row's
    # VREF line crosses the ring's left and right bands
    set yc0 [expr {$ys(0) - 0.3}]
    set yc1 [expr {$ys(7) + 14.2}]
    rect nwell $xcn $yc0 [expr {$xcn + 6.6}] $yc1
    ring nsd nsc [expr {$xcn + 0.35}] [expr {$yc0 + 0.35}] [expr {$xcn + 6.25}] [expr {$yc1 - 0.35}]
    for {set j 0} {$j < 8} {incr j} {
        set yv [expr {$ys($j) + 0.6}]
        foreach xt [list [expr {$xcn + 0.6}] [expr {$xcn + 6.0}]] {
            rect mcon [expr {$xt - 0.085}] [expr {$yv - 0.085}] [expr {$xt + 0.085}] [expr {$yv + 0.085}]
            rect m1 [expr {$xt - 0.13}] [expr {$yv - 0.2}] [expr {$xt + 0.13}] [expr {$yv + 0.2}]
            v1 $xt $yv
        }
    }
    # VREF bus and VSS strip
    rect m2 $xvb $ys(0) [expr {$xvb + 0.8}] [expr {$ys(7) + 13.3}]
    rect m1 $xvss [expr {$yring + 0.3}] [expr {$xvss + 0.6}] [expr {$ytop - 0.3}]
    # FG<k> lines (met3) from the bottom edge up to row 7's gates
    for {set k 0} {$k < 8} {incr k} {
        vw m3 $xfg($k) 0.7 [expr {$ys(7) + 8.41}] 0.4
    }
    # ---- ports
    set ports {}
    for {set k 0} {$k < 8} {incr k} {lappend ports FG$k $xfg($k)}
    for {set j 0} {$j < 8} {incr j} {lappend ports CG$j [expr {$xcg0 + 2.4 * $j}]}
    foreach {name x} $ports {
        v2 $x 0.9
        rect m2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.1
        set pin(ladder,$name) [list met2 [g [expr {$x - 0.2}]] 0 [g [expr {$x + 0.2}]] 1.1]
    }
    # right edge: VREF from the bus, VSS from the ring, VCOMP from row 7's track
    set yvr [expr {$ys(3) + 13.1}]
    v2 [expr {$xvb + 0.4}] $yvr
    rect m3 [expr {$xvb + 0.2}] [expr {$yvr - 0.25}] $xw [expr {$yvr + 0.25}]
    set pin(ladder,VREF) [list met3 [g [expr {$xvb + 0.2}]] [g [expr {$yvr - 0.25}]] [g $xw] [g [expr {$yvr + 0.25}]]]
    set yss [expr {$ys(1) + 6.0}]
    set xs [expr {$xw - 0.375}]
    v1 $xs $yss
    v2 $xs $yss
    rect m3 [expr {$xs - 0.2}] [expr {$yss - 0.25}] $xw [expr {$yss + 0.25}]
    set pin(ladder,VSS) [list met3 [g [expr {$xs - 0.2}]] [g [expr {$yss - 0.25}]] [g $xw] [g [expr {$yss + 0.25}]]]
    set yvc $trk(7,top,VCOMP)
    set xvc [expr {$xw - 2.2}]
    v2 $xvc $yvc
    rect m3 [expr {$xvc - 0.2}] [expr {$yvc - 0.25}] $xw [expr {$yvc + 0.25}]
    set pin(ladder,VCOMP) [list met3 [g [expr {$xvc - 0.2}]] [g [expr {$yvc - 0.25}]] [g $xw] [g [expr {$yvc + 0.25}]]]
}

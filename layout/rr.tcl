# rr.tcl -- tupclk_core_rr, part "rr" of the drawn core: the replica bias
# (tupclk_replica), the ring's three delay cells (tupclk_ring: X1 INP/INN =
# OUTN/OUTP, X2 from A1P/A1N, X3 from A2P/A2N to OUTP/OUTN) and M218
# (tupclk_comp's diode, nfet_01v8 1/1, 4 units).  Magic Tcl; devices from
# the kit's generators only; defines procs and writes nothing.
#
# The ring is drawn compact: a first layout, with the nets along channels
# across the block, put 34-47 fF of wire on each ring node against the
# 5-7 fF estimated and took about 14 % of f.  Each inner ring node now
# extracts at 20.6-21.0 fF (OUTP 24.9, OUTN 23.0; node capacitors 33/1
# contacted along the whole finger), of which some 9 fF are tied to the
# devices themselves (six diode gates' poly heads 2.3 fF, the node
# capacitor's gate fringe about 2 and gate head 0.4, twelve drain contacts
# 2, the pair's drain 0.9 and the next pair's gate 0.4), the rest wire
# (about 90 um) and its coupling (VCTRL 2.4, CS 2.5, the stage's other net
# 1.3-1.8).
#
# Matching that the ring law needs (design review R14; each group
# is commented where it is drawn):
# - M218, the replica's loads and the ring's loads are one unit nfet_01v8
#   W1/L1 nf1, all in one orientation (vertical gate, source left, drain
#   right), with dummies at the ends of every row, inside p-tap guard
#   rings.  The replica's loads and M218 lie in one row, mirror-symmetric
#   (as in the first pass).  Each ring stage's 24 units are a 4 x 6 array,
#   2-D common-centroid: rows 0 and 3 hold the two devices of the stage's
#   left net (diode A, VCTRL-gated B), rows 1 and 2 those of its right net
#   (gated C, diode D), each row alternating and row 3 (row 2) the mirror
#   of row 0 (row 1), so all four devices' six units have their centroid
#   at the array's centre.  Rows 0 and 2 have their gate contact on top,
#   rows 1 and 3 below (mirrored about the row axis, gate direction and
#   source-drain direction unchanged), so each pair of rows shares one
#   VCTRL track, and each device has three units of each kind.  Why four
#   rows: a net's drain track then crosses only its own two rows (2 x 12
#   um) instead of a row of 24 units (48 um), and needs no gate track (the
#   diodes' gates tie to their drains in met1).
# - The pairs (ring XM1/XM2, replica XMR1/XMB1, pfet_01v8_lvt 3.5/0.35) side
#   by side, mirrored, a dummy at each outer side; XMA1/XMA2 and XMA3/XMA4
#   likewise.
# - The five tails (W96 L2 nf24, drawn as two nf12 halves of the same 4 um
#   finger) in two rows of one n-well, one orientation, the replica's
#   interleaved with the ring's, common-centroid, nf2 dummies at the ends.
# - Replica beside the ring, on the same VSS and the same VREF well.
# - The ring's nets: each stage is drawn mirror-symmetric about its centre
#   cx: node capacitors standing at cx -+ 10.4 (gate contact at the top,
#   level with the array's top row), net spines (met3) at cx -+ 2, the
#   pair's drains at cx -+ 1.3.  Stage 2 is the mirror image of stages 1
#   and 3 (its XM2 on the left): then each stage's left net feeds the next
#   stage's left gate and the right net its right gate, and the two
#   horizontal runs of a link differ by 2 um only.  The links run on their
#   own channel levels, no shields (1.2 um between stage 1's two, 2.4 um
#   between any others that run side by side); the N/P difference left is levelled
#   by short dead-end stubs (ext, per net, from the extraction), and the
#   one designed asymmetry is OUTP's start-up stub (lstub, about 2 fF more
#   on OUTP than OUTN; schematic C13 7 fF against C14 5 fF).
# - OUTP and OUTN leave on the right edge (met3), next to stage 3: the top
#   edge would add 35 um of wire (about 3 fF) to each across the VREF well.
#
# Floor plan (um; lower-left at 0,0; replica left, ring right, all y below
# are drawn oy higher, oy = the node capacitors' depth below the replica):
#   y  0.0 - 22.7  replica: p-tap guard ring, inside it XMA1/XMA2 (lying),
#       XMA5/XMB6, gate tracks g0-g3 and the replica/M218 load row, drain
#       tracks d0-d2; its top edge is the VSS rail.
#      -oy - 22.7  ring: its own p-tap guard ring (a tap column between
#       stages); per stage the 4 x 8 load array (y 11.0 - 22.7) between
#       its two standing node capacitors, which reach down to -oy.
#   y 23.2 - 31.4  the pairs, each half-circuit in its own n-well (body =
#       its tail node) with an n-tap ring.
#   y 32.1 - 39.3  the ring's channel (five levels), the replica's t0 (VSS).
#   y 49.6 - 52.4  tail channel: CS1 CS2 CS3 RCS BCS.
#   y 53.2 - 68.7  the VREF n-well with its n-tap ring: XMA3/XMA4 with
#       dummies and XMC on the left; the tails in rows A and B on the right:
#         row A: T1 RT T2 BT T3     row B: T3 BT T2 RT T1
#   Wiring: met1 inside the rows, met2 horizontal tracks, met3 vertical
#   spines; met4/met5 free for the assembly.

namespace eval rr {
    # node capacitor width (XMCP1/XMCN1, nfet_01v8 L 1, one finger), as in
    # xschem/tupclk_dcell.sch: 33 re-centres the extracted ring at the
    # frequency of the schematic with W 35 and estimated wire loads (49.96
    # against 49.93 MHz, core, tt, code 32); the drawing follows it
    variable wcap 33.0
    variable oy 0.0
    # ring rows, bottom to top (columns 1-6; 0 and 7 dummies): A = diode on
    # the left net, B = left net gated by VCTRL, C = right net gated, D =
    # diode on the right net (stage 1, 3: left = N (MDN, MGN), right = P
    # (MGP, MDP); stage 2 mirrored)
    variable ringrows {ABABAB CDCDCD DCDCDC BABABA}  ;# stage 2: rows 1 0 3 2
    # replica and M218 (24 + 4 units): A = MR3 (D,G = VR), B = MR4 (D = VR,
    # G = VCTRL), C = MB3, D = MB4 (D,G = VCTRL), E = M218 (D,G = VCOMP)
    variable reppat "ABCDEABCDABCDEEDCBADCBAEDCBA"
    # levelling stubs (um of met2, dead ends) on the ring's nets, from the
    # extraction: {L1 R1 L2 R2 L3 R3}, left/right net of stages 1-3
    variable ext {0 7.0 0 2.0 0 0}
    variable lstub 33.0             ;# OUTP's start-up stub (um)
}

# ---- drawing primitives (um) -----------------------------------------------
proc rr::R {layer x1 y1 x2 y2} {             ;# drawn oy higher (see oy)
    variable oy
    box values {*}[lmap v [list $x1 [expr {$y1+$oy}] $x2 [expr {$y2+$oy}]] {format %.3fum $v}]
    paint $layer
}
proc rr::v1 {x y} {                       ;# via1 with met1 and met2 pads
    R metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc rr::v2 {x y} {                       ;# via2 with met2 and met3 pads
    R metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc rr::v12 {x y} { v1 $x $y; v2 $x $y }
proc rr::h2 {x1 x2 y} { R metal2 $x1 [expr {$y-0.1}] $x2 [expr {$y+0.1}] }
proc rr::h2n {x1 x2 y} { R metal2 $x1 [expr {$y-0.07}] $x2 [expr {$y+0.07}] } ;# minimum width
proc rr::s3n {x y1 y2} { R metal3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2 }  ;# minimum width
proc rr::s3 {x y1 y2} { R metal3 [expr {$x-0.2}] $y1 [expr {$x+0.2}] $y2 }
proc rr::m1 {x1 y1 x2 y2} { R metal1 $x1 $y1 $x2 $y2 }
proc rr::mc {x y} {                       ;# mcon from li to a met1 strip
    R metal1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}]
    R mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# tap strip, kind p (VSS) or n (in an n-well); met1 over it when m1 is 1
proc rr::tap {kind x1 y1 x2 y2 {m1 1}} {
    R [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    R locali $x1 $y1 $x2 $y2
    set c [list [expr {$x1+0.165}] [expr {$y1+0.165}] [expr {$x2-0.165}] [expr {$y2-0.165}]]
    R [expr {$kind eq "p" ? "psc" : "nsc"}] {*}$c
    if {$m1} { R metal1 $x1 $y1 $x2 $y2; R mcon {*}$c }
}
proc rr::tapring {kind x1 y1 x2 y2 {m1 1}} {
    tap $kind $x1 $y1 $x2 [expr {$y1+0.5}] $m1
    tap $kind $x1 [expr {$y2-0.5}] $x2 $y2 $m1
    tap $kind $x1 $y1 [expr {$x1+0.5}] $y2 $m1
    tap $kind [expr {$x2-0.5}] $y1 $x2 $y2 $m1
}

# ---- devices ---------------------------------------------------------------
# Place a kit device with the lower-left of its drawn geometry at (x, y):
# gate "top" or "bot" (gate contact above or below, upright), or "lie"
# (gate contact top, then turned clockwise: lying, gate at the right end).
# Returns the terminals: upright, s = x-centres of the S/D strips, sy1 sy2
# their y range, g = gate bars' x ranges, gy1 gy2 their y range; lying,
# sb st = y-centres of the bottom and top strips, sx1 sx2 their x range,
# gx = the gate bar's x-centre, gy1 gy2 its y range.
proc rr::dev {name type x y w l nf {gate top} {extra {}}} {
    variable oy
    set p [dict merge [dict create w $w l $l nf $nf guard 0 topc [expr {$gate ne "bot"}] \
               botc [expr {$gate eq "bot"}]] $extra]
    set yo [expr {$y+$oy}]
    box values [format %.3fum $x] [format %.3fum $yo] [format %.3fum $x] [format %.3fum $yo]
    magic::gencell sky130::$type $name {*}[dict merge [sky130::${type}_defaults] $p]
    if {$gate eq "lie"} {
        clockwise 90
        return [dict create sb [expr {$y+0.145}] st [expr {$y+$l+0.435}] \
            sx1 [expr {$x+0.13}] sx2 [expr {$x+$w+0.13}] gx [expr {$x+$w+0.405}] \
            gy1 [expr {$y+0.31}] gy2 [expr {$y+$l+0.27}]]
    }
    set pitch [expr {$l + 0.29}]
    if {[string match *pfet* $type]} {
        set sx [expr {$x+0.325}]; set sy1 [expr {$y+0.31}]
        set gy1 [expr {$y+$w+0.515}]; set gx [expr {$x+0.49}]
    } else {
        set sx [expr {$x+0.145}]; set gx [expr {$x+0.31}]
        set sy1 [expr {$y + ($gate eq "top" ? 0.13 : 0.44)}]
        set gy1 [expr {$gate eq "top" ? $y+$w+0.29 : $y+0.05}]
    }
    set s {}; set g {}
    for {set j 0} {$j <= $nf} {incr j} { lappend s [expr {$sx + $j*$pitch}] }
    for {set i 0} {$i < $nf} {incr i} {
        set g1 [expr {$gx + $i*$pitch}]; lappend g [list $g1 [expr {$g1+$l-0.04}]]
    }
    return [dict create s $s sy1 $sy1 sy2 [expr {$sy1+$w}] g $g \
                gy1 $gy1 gy2 [expr {$gy1+0.23}]]
}
# extend upright strip j (met1, 0.23 wide) down or up to y; return its x
proc rr::strip {d j y} {
    set x [lindex [dict get $d s] $j]
    if {$y < [dict get $d sy1]} {
        m1 [expr {$x-0.115}] $y [expr {$x+0.115}] [dict get $d sy1]
    } else {
        m1 [expr {$x-0.115}] [dict get $d sy2] [expr {$x+0.115}] $y
    }
    return $x
}
# upright dummy: gate bars and strips tied by one met1 patch at the gate
proc rr::tiedummy {d} {
    set s [dict get $d s]
    set x1 [expr {[lindex $s 0]-0.115}]; set x2 [expr {[lindex $s end]+0.115}]
    if {[dict get $d gy1] > [dict get $d sy1]} {
        m1 $x1 [expr {[dict get $d sy2]-0.3}] $x2 [dict get $d gy2]
    } else {
        m1 $x1 [dict get $d gy1] $x2 [expr {[dict get $d sy1]+0.3}]
    }
}
# gate stub (met1, 0.28 wide) at x from an upright gate bar to track y
proc rr::gstub {d x y} {
    if {$y > [dict get $d gy2]} {
        m1 [expr {$x-0.14}] [dict get $d gy1] [expr {$x+0.14}] $y
    } else {
        m1 [expr {$x-0.14}] $y [expr {$x+0.14}] [dict get $d gy2]
    }
    v1 $x $y
}

# ---- the cell --------------------------------------------------------------
proc draw_rr {} {
    namespace eval rr {
    load tupclk_core_rr -force
    box values 0 0 0 0

    # -- fixed heights (um) --
    set W 225.6                       ;# block width (the tail rows)
    set yg {14.0 15.0 16.0 17.0}      ;# replica: g0 VR, g1 VCTRL, g2 VCOMP, g3 IB
    set YL 18.0                       ;# replica load row origin (gate contact below)
    set yd {19.9 20.5 21.1}           ;# replica: d0 VR, d1 VCTRL, d2 VCOMP
    set yr 22.2                       ;# VSS rail (the guard rings' top edge)
    set Yp 26.0                       ;# pairs' origin
    set ypd 24.7                      ;# pairs' drain via level
    set yps 25.35                     ;# pairs' source bridge level
    # ring load rows: rows 0 and 1 (2 and 3) face each other across one
    # VCTRL track (row 0, 2 gate contact on top, rows 1, 3 below: mirror
    # images, the gate direction is the same); VSS rails below row 0,
    # between rows 1 and 2, above row 3
    set yrow {11.4 14.3 16.4 19.3}
    set gside {top bot top bot}
    set yvct {13.635 18.635}          ;# the two VCTRL tracks, midway
    set ycl 21.2                      ;# ring: node capacitors' gate links
    set ytk {0.6 1.0 0.6 1.0}         ;# ring: each row's net track (on the drain strip)
    # ring channel levels: left/right net of each stage.  Stage 3's two
    # (the crossing, the longest) lowest and 2.4 um apart (also the edge
    # pins' spacing); above them the two links, 2.4 um from the crossing:
    # L1 and R2 share a level (they do not overlap), R1 and L2 above them
    set lev {36.9 38.1 39.3 36.9 32.1 34.5}  ;# L1 R1 L2 R2 L3 R3
    set yt0 32.1                      ;# replica: t0 VSS
    set yc {49.6 50.3 51.0 51.7 52.4} ;# CS1 CS2 CS3 RCS BCS
    set yw 53.2                       ;# VREF well's bottom
    set YA [expr {$yw+2.1}]; set YB [expr {$yw+9.4}] ;# tail rows' origins
    set ydA [expr {$yw+1.4}]; set ydB [expr {$yw+8.7}] ;# tail drain tracks
    set yS0 [expr {$yw+0.4}]          ;# row A's sources: the well ring's bottom
    set ypt [expr {$yw+15.75}]        ;# port via level
    set ytop [expr {$yw+16.2}]        ;# top edge
    # the node capacitors stand with their gate at ycl, so reach down to
    # ycl - 0.405 - wcap; everything is drawn oy higher so the block starts at 0
    set ycap [expr {$ycl-0.405-$wcap}]
    set oy [expr {max(0.0, 1.0-$ycap)}]
    set ybot [expr {-$oy}]

    # ========== replica: guard ring and load row ==========
    tapring p 0 0 68.0 [expr {$yr+0.5}]
    # replica and M218: units at XQ + 2i, i = 0..31 (0,1,30,31 dummies);
    # {gate track, drain track} per letter
    set XQ 2.0
    set cxq [expr {$XQ + 31.79}]
    set rmap {A {0 0} B {1 0} C {1 1} D {1 1} E {2 2}}
    for {set i 0} {$i < 32} {incr i} {
        set x [expr {$XQ + 2*$i}]
        set d [dev LQ$i sky130_fd_pr__nfet_01v8 $x $YL 1 1 1 bot]
        strip $d 0 [expr {$yr+0.1}]
        if {$i < 2 || $i > 29} { strip $d 1 [expr {$yr+0.1}]; tiedummy $d; continue }
        lassign [dict get $rmap [string index $reppat [expr {$i-2}]]] gt dt
        set xd [strip $d 1 [lindex $yd $dt]]; v1 $xd [lindex $yd $dt]
        gstub $d [expr {$x+0.79}] [lindex $yg $gt]
    }
    foreach y [concat $yd [lindex $yg 0]] { h2 5.7 63.7 $y }  ;# VR VCTRL VCOMP, VR
    h2 0.8 63.7 [lindex $yg 2]                                ;# VCOMP and its port

    # ========== lying devices under the replica's load row ==========
    # replica amplifier pair, lying and stacked: dummy, XMA1 (D = AM below,
    # S = ACS above), XMA2 (S = ACS below, D = VBP above), dummy; the
    # sources meet in the middle (mirror image about it)
    set xa 16.0
    foreach {n y} {XMAD1 1.2 XMA1 4.4 XMA2 7.6 XMAD2 10.8} {
        set a($n) [dev $n sky130_fd_pr__nfet_01v8_lvt $xa $y 32 2 1 lie]
    }
    foreach n {XMAD1 XMAD2} {                 ;# dummies: all to VSS
        set d $a($n)
        m1 47.9 [expr {[dict get $d sb]-0.115}] [expr {[dict get $d gx]+0.115}] [expr {[dict get $d st]+0.115}]
        foreach y [list [dict get $d sb] [dict get $d st]] {
            m1 14.5 [expr {$y-0.115}] 16.3 [expr {$y+0.115}]
        }
    }
    m1 14.5 0.2 14.8 [expr {[dict get $a(XMAD2) st]+0.115}]
    set yacs [expr {([dict get $a(XMA1) st]+[dict get $a(XMA2) sb])/2}]
    m1 16.13 [expr {[dict get $a(XMA1) st]-0.115}] 16.43 [expr {[dict get $a(XMA2) sb]+0.115}]
    v12 16.28 $yacs                            ;# ACS
    set xam 21.0; set xvbp 52.0
    v12 $xam [dict get $a(XMA1) sb]            ;# AM
    set yvb [dict get $a(XMA2) st]             ;# VBP
    v1 47.9 $yvb; h2 47.9 [expr {$xvbp+0.2}] $yvb; v2 $xvbp $yvb
    set yvr [expr {([dict get $a(XMA1) gy1]+[dict get $a(XMA1) gy2])/2}]
    set ysel [expr {([dict get $a(XMA2) gy1]+[dict get $a(XMA2) gy2])/2}]
    v1 [dict get $a(XMA1) gx] $yvr; h2 [expr {$cxq-2.88}] [dict get $a(XMA1) gx] $yvr
    v1 [dict get $a(XMA2) gx] $ysel; h2 11.8 [dict get $a(XMA2) gx] $ysel
    # the amplifier's tail mirror: XMA5 (D = ACS) and the diode XMB6 (IB)
    set a5 [dev XMA5 sky130_fd_pr__nfet_01v8 2.0 1.2 2 2 1]
    set b6 [dev XMB6 sky130_fd_pr__nfet_01v8 5.0 1.2 2 2 1]
    strip $a5 0 0.2; strip $b6 0 0.2
    set x [lindex [dict get $a5 s] 1]; v1 $x 2.3; h2 $x 16.48 2.3
    s3 16.28 2.1 [expr {$yacs+0.2}]; v2 16.28 2.3
    set x [lindex [dict get $b6 s] 1]
    m1 [expr {$x-0.115}] [expr {[dict get $b6 sy2]-0.3}] [expr {$x+0.115}] [dict get $b6 gy2]
    m1 [lindex [lindex [dict get $b6 g] 0] 1] [dict get $b6 gy1] [expr {$x+0.115}] [dict get $b6 gy2]
    gstub $a5 3.79 [lindex $yg 3]; gstub $b6 5.79 [lindex $yg 3]
    h2 3.6 16.2 [lindex $yg 3]                 ;# IB

    # ========== the ring's nfets: three stages side by side ==========
    # stage s centred at cx(s), 24 um apart, at the block's right end;
    # one p-tap guard ring round the three, a tap column between stages
    # (every diffusion within 15 um of a tap: the 33 um capacitors too)
    for {set s 0} {$s < 3} {incr s} { set cx($s) [expr {$W-13.0-24.0*(2-$s)}] }
    set gx1 [expr {$cx(0)-12.25}]; set gx2 [expr {$cx(2)+12.25}]
    tapring p $gx1 $ybot $gx2 [expr {$yr+0.5}]
    foreach s {0 1} {
        tap p [expr {$cx($s)+11.75}] $ybot [expr {$cx($s)+12.25}] [expr {$yr+0.5}]
    }
    # the two guard rings' top edges joined in met1 (VSS in metal, not
    # only through the substrate)
    m1 67.5 $yr $gx1 [expr {$yr+0.5}]
    # VCTRL: two tracks through the three stages, a met3 spine left of the
    # guard ring, joined to the replica's g1
    set xv [expr {$gx1-0.9}]
    h2 3.8 [expr {$xv+0.2}] [lindex $yg 1]; v2 $xv [lindex $yg 1]
    s3 $xv [expr {[lindex $yvct 0]-0.2}] [expr {[lindex $yvct 1]+0.2}]
    R metal2 [expr {$xv-0.2}] [expr {[lindex $yvct 0]-0.2}] [expr {$xv+0.2}] [expr {[lindex $yg 1]+0.2}]
    foreach y $yvct {
        h2n [expr {$xv-0.2}] [expr {$cx(2)+5.2}] $y; v2 $xv $y
    }
    for {set s 0} {$s < 3} {incr s} {
        set c $cx($s)
        set X0 [expr {$c-7.79}]                ;# column 0 (array centre c)
        # rows 0 and 3 hold the left net (stages 1, 3) or the right net
        # (stage 2): the net in the outer rows has the longer spine, and
        # stage 2's left net has the longer channel run
        if {$s == 1} {
            set rows [list [lindex $ringrows 1] [lindex $ringrows 0] [lindex $ringrows 3] [lindex $ringrows 2]]
            set rowsL {1 2}; set rowsR {0 3}
        } else {
            set rows $ringrows; set rowsL {0 3}; set rowsR {1 2}
        }
        # the load array: row k at yrow(k), columns j = 0..7 at X0 + 2j;
        # each unit's source to its row's VSS rail, drain to the row's net
        # track (a via on the drain strip itself), gates: diodes tied to
        # their drain in met1, gated units to the VCTRL track between the
        # row and its mirror, midway between them; each net track has one
        # VCTRL track beside it, 1.6 um away (a VCTRL track under each of
        # the four rows coupled 0.4 fF more to each net)
        for {set k 0} {$k < 4} {incr k} {
            set y [lindex $yrow $k]
            set yn [expr {$y+[lindex $ytk $k]}]
            set gs [lindex $gside $k]
            set yv [lindex $yvct [expr {$k/2}]]
            set ysrc [expr {$gs eq "top" ? $y-0.3 : $y+1.7}]
            set xk {}
            for {set j 0} {$j < 8} {incr j} {
                set x [expr {$X0+2*$j}]
                set d [dev LR${s}_${k}_$j sky130_fd_pr__nfet_01v8 $x $y 1 1 1 $gs]
                strip $d 0 $ysrc
                if {$j == 0 || $j == 7} { tiedummy $d; continue }
                set xd [lindex [dict get $d s] 1]
                v1 $xd $yn; lappend xk $xd
                if {[string index [lindex $rows $k] [expr {$j-1}]] in {A D}} {
                    m1 [expr {$x+0.31}] [dict get $d gy1] [expr {$xd+0.115}] [dict get $d gy2]
                    if {$gs eq "top"} {
                        m1 [expr {$xd-0.115}] [dict get $d sy2] [expr {$xd+0.115}] [dict get $d gy2]
                    } else {
                        m1 [expr {$xd-0.115}] [dict get $d gy1] [expr {$xd+0.115}] [dict get $d sy1]
                    }
                } else {
                    gstub $d [expr {$x+0.79}] $yv
                }
            }
            h2n [expr {[lindex $xk 0]-0.16}] [expr {[lindex $xk end]+0.16}] $yn
        }
        # VSS rails, from tap column to tap column: below row 0, between
        # rows 1 and 2; above row 3 into the guard ring's top edge (short
        # of the capacitors' gate vias)
        m1 [expr {$c-12.0}] [expr {[lindex $yrow 0]-0.45}] [expr {$c+12.0}] [expr {[lindex $yrow 0]-0.15}]
        m1 [expr {$c-12.0}] [expr {[lindex $yrow 1]+1.58}] [expr {$c+12.0}] [expr {[lindex $yrow 2]-0.15}]
        m1 [expr {$c-9.7}] [expr {[lindex $yrow 3]+1.58}] [expr {$c+9.7}] [expr {$yr+0.25}]
        # node capacitors standing either side of the array, mirrored: the
        # left net's (XMCN1; stage 2: XMCP1) at c - 10.4, the right net's at
        # c + 10.4.  Source and drain contacted in li only (no met1), over
        # the whole finger: the channel's inversion charge then reaches VSS
        # within half a micron wherever it forms (a contact over part of the
        # finger only saves about 3 fF of gate fringe but leaves up to
        # 14 um of bare diffusion in series, an RC that the capacitance-only
        # extraction would not show and that moves with temperature).
        # One li bar across at mid-height joins source, drain and the tap
        # column.  The gate, level with row 3, by a met2 link to its net's
        # spine
        foreach sg {-1 1} {
            set xg [expr {$c+$sg*10.4}]
            set d [dev XMC${sg}_$s sky130_fd_pr__nfet_01v8 [expr {$xg-0.79}] $ycap $wcap 1 1 top \
                       {viasrc 0 viadrn 0 diffcov 100}]
            set ym [expr {([dict get $d sy1]+[dict get $d sy2])/2}]
            R locali [expr {min($c+$sg*12.0,$c+$sg*9.6)}] [expr {$ym-0.25}] \
                     [expr {max($c+$sg*12.0,$c+$sg*9.6)}] [expr {$ym+0.25}]
            v1 $xg $ycl
            h2n [expr {min($xg,$c+$sg*2.0)}] [expr {max($xg,$c+$sg*2.0)}] $ycl
        }
        # the nets' spines (met3) at c -+ 2, from the net's lower row track
        # up to the channel
        set yl [lindex $lev [expr {2*$s}]]; set yrt [lindex $lev [expr {2*$s+1}]]
        set xl [expr {$c-2.0}]; set xr [expr {$c+2.0}]
        foreach x [list $xl $xr] rk [list $rowsL $rowsR] yt [list $yl $yrt] {
            lassign $rk k1 k2
            set y1 [expr {[lindex $yrow $k1]+[lindex $ytk $k1]}]
            set y2 [expr {[lindex $yrow $k2]+[lindex $ytk $k2]}]
            s3n $x [expr {$y1-0.2}] [expr {$yt+0.2}]
            foreach y [list $y1 $y2 $ycl $ypd $yt] { v2 $x $y }
        }
    }

    # ========== pairs ==========
    # ring stage s: left device (drain = left net) | right device at cx -+ 1
    # (stages 1, 3: XM1 | XM2; stage 2 mirrored: XM2 | XM1), dummies at
    # cx -+ 3 tied to the well; n-well = CS by its ring
    set ymc [expr {$yr+1.43}]                  ;# mcon level on the wells' rings
    for {set s 0} {$s < 3} {incr s} {
        set c $cx($s)
        R nwell [expr {$c-4.8}] [expr {$yr+1.0}] [expr {$c+4.8}] [expr {$yr+9.2}]
        tapring n [expr {$c-4.62}] [expr {$yr+1.18}] [expr {$c+4.62}] [expr {$yr+9.02}] 0
        set p1 [dev XPL_$s sky130_fd_pr__pfet_01v8_lvt [expr {$c-1.645}] $Yp 3.5 0.35 1]
        set p2 [dev XPR_$s sky130_fd_pr__pfet_01v8_lvt [expr {$c+0.355}] $Yp 3.5 0.35 1]
        set pair($s) [list $p1 $p2]
        foreach o {-3.645 2.355} k {0 1} {
            set d [dev XMD${s}_$k sky130_fd_pr__pfet_01v8_lvt [expr {$c+$o}] $Yp 3.5 0.35 1]
            foreach j {0 1} { mc [strip $d $j [expr {$ymc-0.18}]] $ymc }
            tiedummy $d
        }
        # drains to the spines at c -+ 2 (short met2 at ypd)
        set x [strip $p1 0 [expr {$ypd-0.16}]]; v1 $x $ypd; h2n [expr {$c-2.0}] $x $ypd
        set x [strip $p2 1 [expr {$ypd-0.16}]]; v1 $x $ypd; h2n $x [expr {$c+2.0}] $ypd
        strip $p1 1 [expr {$yps-0.15}]; strip $p2 0 [expr {$yps-0.15}]
        m1 [expr {$c-0.795}] [expr {$yps-0.15}] [expr {$c+0.795}] [expr {$yps+0.15}]
        m1 [expr {$c-0.15}] [expr {$ymc-0.18}] [expr {$c+0.15}] $yps
        mc $c $ymc; v12 $c $yps
        # CS(s): from the tail channel down to the pair's sources
        s3 $c $yps [lindex $yc $s]; v2 $c [lindex $yc $s]
    }
    # replica: XMR1 (S left = RCS, D right = VR) and XMB1 (D left = VCTRL,
    # S right = BCS) mirrored about cxq, each in its own well, dummy outside
    foreach {side o od lo hi} {R -3.645 -6.645 -8.6 -1.0 B 2.355 5.355 1.0 8.6} {
        R nwell [expr {$cxq+$lo}] [expr {$yr+1.0}] [expr {$cxq+$hi}] [expr {$yr+9.2}]
        tapring n [expr {$cxq+$lo+0.18}] [expr {$yr+1.18}] [expr {$cxq+$hi-0.18}] [expr {$yr+9.02}] 0
        set m [dev XM${side}1 sky130_fd_pr__pfet_01v8_lvt [expr {$cxq+$o}] $Yp 3.5 0.35 1]
        set d [dev XM${side}D sky130_fd_pr__pfet_01v8_lvt [expr {$cxq+$od}] $Yp 3.5 0.35 1]
        foreach j {0 1} { mc [strip $d $j [expr {$ymc-0.18}]] $ymc }
        tiedummy $d
        set js [expr {$side eq "R" ? 0 : 1}]
        set x [strip $m $js [expr {$ymc-0.18}]]; mc $x $ymc; v1 $x $ypd; set xs($side) $x
        set x [strip $m [expr {1-$js}] [expr {$ypd-0.16}]]; v12 $x $ypd; set xdr($side) $x
        gstub $m [expr {$cxq+$o+0.645}] $yt0
    }
    set xrcs [expr {$cxq-4.5}]; set xbcs [expr {$cxq+4.5}]
    h2 [expr {$xrcs-0.2}] $xs(R) $ypd; v2 $xrcs $ypd
    h2 $xs(B) [expr {$xbcs+0.2}] $ypd; v2 $xbcs $ypd
    # replica pair gates to VSS: t0, then a spine down to the VSS rail
    set xvss [expr {$cxq-9.0}]
    h2 [expr {$xvss-0.2}] [expr {$cxq+3.2}] $yt0
    v2 $xvss $yt0; s3 $xvss [expr {$yr+0.25}] $yt0; v12 $xvss [expr {$yr+0.25}]

    # ========== the ring's channel ==========
    # stage s's left (right) net runs on its level from its spine at
    # cx(s) -+ 2 to the left (right) gate of the next stage at cx -+ 1;
    # stage 3's two run back to stage 1 and on to the right edge (the
    # ports), OUTP's on past stage 1's gate by lstub (start-up asymmetry)
    for {set s 0} {$s < 3} {incr s} {
        set n [expr {($s+1)%3}]
        foreach sg {-1 1} i {0 1} {
            set y [lindex $lev [expr {2*$s+$i}]]
            set xa [expr {$cx($s)+2.0*$sg}]; set xb [expr {$cx($n)+1.0*$sg}]
            set e [lindex $ext [expr {2*$s+$i}]]
            gstub [lindex $pair($n) $i] $xb $y
            if {$s < 2} {
                h2n [expr {$xa-0.16}] [expr {$xb+0.16+$e}] $y
            } else {
                set e2 [expr {$i ? $lstub : 0.0}]
                h2n [expr {$xb-0.16-$e-$e2}] [expr {$W-0.5}] $y
                v2 [expr {$W-0.7}] $y
                R metal3 [expr {$W-0.9}] [expr {$y-0.2}] $W [expr {$y+0.2}]
            }
        }
    }
    # replica: VR (XMA1 gate, g0, d0, XMR1 drain), VCTRL (g1, d1, XMB1
    # drain, port), VCOMP (g2, d2), VSEL (XMA2 gate, port), IB (g3, port),
    # RCS, BCS
    set x $xdr(R); s3 $x [expr {$yvr-0.2}] $ypd
    foreach y [list $yvr [lindex $yg 0] [lindex $yd 0]] { v2 $x $y }
    set xvc $xdr(B); s3 $xvc [lindex $yg 1] $ypt
    v2 $xvc [lindex $yg 1]; v2 $xvc [lindex $yd 1]
    s3 6.0 [lindex $yg 2] [lindex $yd 2]; v2 6.0 [lindex $yg 2]; v2 6.0 [lindex $yd 2]
    s3 12.0 [expr {$ysel-0.2}] $ypt; v2 12.0 $ysel
    s3 16.0 [lindex $yg 3] $ypt; v2 16.0 [lindex $yg 3]
    s3 $xrcs $ypd [lindex $yc 3]; v2 $xrcs [lindex $yc 3]
    s3 $xbcs $ypd [lindex $yc 4]; v2 $xbcs [lindex $yc 4]

    # ========== VREF well: amplifier mirror, XMC, tails ==========
    R nwell 0 $yw $W [expr {$yw+15.48}]
    tapring n 0.18 [expr {$yw+0.18}] [expr {$W-0.18}] [expr {$yw+15.3}]
    # mirror XMA3 (D left = AM, S right) | XMA4 (S left, D right = VBP)
    set a3 [dev XMA3 sky130_fd_pr__pfet_01v8_lvt 30.5 $YA 8 4 1]
    set a4 [dev XMA4 sky130_fd_pr__pfet_01v8_lvt 36.0 $YA 8 4 1]
    foreach {n x0} {XMAD3 25.0 XMAD4 41.5} {
        set d [dev $n sky130_fd_pr__pfet_01v8_lvt $x0 $YA 8 4 1]
        strip $d 0 $yS0; strip $d 1 $yS0; tiedummy $d
    }
    strip $a3 1 $yS0; strip $a4 0 $yS0
    set x [strip $a3 0 [expr {$ydA-0.16}]]; v1 $x $ydA; h2 [expr {$xam-0.2}] $x $ydA
    set x [strip $a4 1 [expr {$ydA-0.16}]]; v1 $x $ydA; h2 $x [expr {$xvbp+0.2}] $ydA
    set g3 [lindex [dict get $a3 g] 0]; set g4 [lindex [dict get $a4 g] 0]
    m1 [lindex $g3 0] [dict get $a3 gy1] [lindex $g4 1] [dict get $a3 gy2]
    set yg3 [expr {[dict get $a3 gy1]+0.115}]
    v1 [expr {[lindex $g3 0]+0.16}] $yg3; h2 [expr {$xam-0.2}] [expr {[lindex $g3 0]+0.16}] $yg3
    s3 $xam [dict get $a(XMA1) sb] [expr {$yg3+0.2}]
    v2 $xam $ydA; v2 $xam $yg3
    # XMC: VBP gate over VREF
    set xmc [dev XMC sky130_fd_pr__pfet_01v8_lvt 47.5 $YA 10 2 1]
    strip $xmc 0 $yS0; strip $xmc 1 $yS0
    set ygc [expr {[dict get $xmc gy1]+0.115}]; set xgc [lindex [lindex [dict get $xmc g] 0] 1]
    v1 [expr {$xgc-0.16}] $ygc; h2 [expr {$xgc-0.3}] [expr {$xvbp+0.2}] $ygc
    # tails: halves at 72.3 + 29.13 p in rows A and B, nf2 dummies at the
    # ends; row B's sources on an n-tap strip (VREF) between the rows
    set rowA {CS1 RCS CS2 BCS CS3}; set rowB {CS3 BCS CS2 RCS CS1}
    set cidx {CS1 0 CS2 1 CS3 2 RCS 3 BCS 4}
    tap n 65.5 [expr {$yw+7.5}] [expr {$W-0.68}] [expr {$yw+8.0}]
    foreach row {A B} Y [list $YA $YB] yD [list $ydA $ydB] \
            yS [list $yS0 [expr {$yw+7.7}]] sp {6.0 22.0} {
        foreach x0 {66.0 218.0} {
            set d [dev TD$row$x0 sky130_fd_pr__pfet_01v8_lvt $x0 $Y 4 2 2]
            foreach j {0 1 2} { strip $d $j $yS }
            tiedummy $d
        }
        for {set p 0} {$p < 5} {incr p} {
            set x0 [expr {72.3 + 29.13*$p}]
            set d [dev T$row$p sky130_fd_pr__pfet_01v8_lvt $x0 $Y 4 2 12]
            for {set j 0} {$j <= 12} {incr j} {
                if {$j % 2 == 0} { strip $d $j $yS } \
                else { v1 [strip $d $j [expr {$yD-0.16}]] $yD }
            }
            set s [dict get $d s]
            h2 [expr {[lindex $s 1]-0.16}] [expr {[lindex $s 11]+0.16}] $yD
            set yct [lindex $yc [dict get $cidx [lindex [set row$row] $p]]]
            s3 [expr {$x0+$sp}] $yct $yD; v2 [expr {$x0+$sp}] $yct; v2 [expr {$x0+$sp}] $yD
            if {$p == 0} { set gA [dict get $d g]; set gyA [dict get $d gy1] }
            if {$p == 4} { set gB [dict get $d g] }
        }
        # VBP: one met1 bar over the ten halves' gates, met2 to the spine
        set xg0 [lindex [lindex $gA 0] 0]
        m1 $xg0 $gyA [lindex [lindex $gB end] 1] [expr {$gyA+0.23}]
        set yv [expr {$gyA+0.115}]
        v1 [expr {$xg0+0.16}] $yv; h2 [expr {$xvbp-0.2}] [expr {$xg0+0.16}] $yv; v2 $xvbp $yv
    }
    # tail channel (each CS track from its tails to its stage's spine)
    h2 78.1 211.02 [lindex $yc 0]
    h2 136.36 [expr {max(152.76, $cx(1)+0.2)}] [lindex $yc 1]
    h2 94.1 [expr {max(194.82, $cx(2))+0.2}] [lindex $yc 2]
    h2 [expr {$xrcs-0.2}] 181.89 [lindex $yc 3]
    h2 [expr {$xbcs-0.2}] 165.89 [lindex $yc 4]
    # VBP spine: XMA2's drain, XMA4's drain, XMC's gate, the tails, the port
    s3 $xvbp [expr {$yvb-0.2}] $ypt
    v2 $xvbp $ydA; v2 $xvbp $ygc

    # ========== ports (::pin in drawn coordinates, oy added) ==========
    foreach {name x} [list VSEL 12.0 IB 16.0 VCTRL $xvc VBP $xvbp] {
        v2 $x $ypt
        R metal2 [expr {$x-0.2}] $ypt [expr {$x+0.2}] $ytop
        set ::pin(rr,$name) [list metal2 [expr {$x-0.2}] [expr {$ytop-0.4+$oy}] [expr {$x+0.2}] [expr {$ytop+$oy}]]
    }
    # right edge: OUTN, OUTP (stage 3's left and right nets, met3 stubs)
    foreach {name y} [list OUTN [lindex $lev 4] OUTP [lindex $lev 5]] {
        set ::pin(rr,$name) [list metal3 [expr {$W-0.6}] [expr {$y-0.2+$oy}] $W [expr {$y+0.2+$oy}]]
    }
    # left edge: VSS from the p-tap ring, VREF from the n-tap ring, VCOMP g2
    set yvs 10.0; set yvp [expr {$yw+7.75}]; set yvc [lindex $yg 2]
    v12 0.25 $yvs; v12 0.43 $yvp; v2 1.0 $yvc
    foreach {name y} [list VSS $yvs VREF $yvp VCOMP $yvc] {
        R metal3 0 [expr {$y-0.2}] 1.2 [expr {$y+0.2}]
        set ::pin(rr,$name) [list metal3 0 [expr {$y-0.2+$oy}] 0.6 [expr {$y+0.2+$oy}]]
    }
    set ::pin(rr,bbox) [list 0 0 $W [expr {$ytop+$oy}]]
    foreach key [array names ::pin rr,*] {      ;# on the 0.005 um grid
        set ::pin($key) [lmap v $::pin($key) {
            expr {[string is double -strict $v] ? [format %.3f $v] : $v}}]
    }
    }
}

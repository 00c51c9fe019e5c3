# tupclk_core.tcl: the oscillator core drawn in Magic (compensation cell,
# replica bias and ring), for `make layout`, which runs it in batch in
# build/layout/ and keeps only the GDS (build/layout/tupclk_core.gds).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/tupclk_core.tcl
#
# Schematic: spice/tupclk_core.spice with its leaves (build/core/
# tupclk_core.spice, `make core-netlist`), which LVS compares the layout
# with. Every device comes from the kit's own Magic generators at the
# schematic's W, L and fingers; the script places and wires them by hand, in
# rows. Three blocks, each a cell of its own:
#   tupclk_core_ladder  R201 (one array of unit res_high_po 0.69/3 with
#                       dummies) and its 8x8 selector (XMC*, XMT*)
#   tupclk_core_dec     the trim decoders (six inverters, sixteen NAND3) on VDD
#   tupclk_core_rr      the replica bias, the ring's three delay cells and
#                       M218, which sits with the loads it mirrors
# and the top cell, tupclk_core, which places them and joins them:
#
#        +--------------------------+ +----------------------------------+
#        |  ladder: R201 array,     | |  rr: pairs, tails (VREF well),   |
#        |  tap rows, coarse column | |  loads and M218 (VSS ring)        |
#        +--------------------------+ +----------------------------------+
#          | CG0..7, FG0..7 (channel: one met3 track each)  ^ VREF VSS VCOMP:
#        +-------------+                                    | met4 columns in
#        |  dec        |  TRIM5..0, VDD down to the edge    | the gap between
#        +-------------+  VSS: met3 bus along the bottom    | ladder and rr
#
# Top-cell wiring uses met2 (verticals), met3 (tracks and buses) and met4
# (the three columns); the blocks keep met4 and met5 free. Ports are
# labelled on metal in the top cell: TRIM5..0, VDD and VSS on the bottom
# edge, VREF and VCOMP at the top of their columns, the rest on the rr
# block's top edge.
set here [file dirname [file normalize [info script]]]
foreach part {ladder dec rr} {source [file join $here $part.tcl]}

namespace eval top {
    variable yd 3.0     ;# dec's lower edge (below it: the VSS bus)
    variable xd 6.0     ;# dec's left edge
    variable tp 0.7     ;# channel track pitch (met3 0.3 wide, 0.4 apart)
    variable gap 14.0   ;# ladder to rr: the three met4 columns
}

# the ladder block's drawing helpers serve the top cell too: g (the 5 nm
# grid) and rect (paint a box in um)
foreach p {g rect} {interp alias {} top::$p {} ladder::$p}
# via2 (met2-met3) and via3 (met3-met4) pads centred at x y; the via2 pads
# are the channel tracks' width (0.4), closer than the ladder's own
proc top::v2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc top::v3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# a block's pin moved into the top cell's coordinates: {layer x1 y1 x2 y2}
proc top::pin {part name} {
    variable org
    lassign $::pin($part,$name) layer x1 y1 x2 y2
    lassign $org($part) ox oy
    list $layer [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
}
proc top::cx {p} {lassign $p l x1 y1 x2 y2; expr {($x1 + $x2) / 2.0}}
proc top::cy {p} {lassign $p l x1 y1 x2 y2; expr {($y1 + $y2) / 2.0}}
proc top::label {name p} {
    lassign $p layer x1 y1 x2 y2
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    magic::label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

proc draw_core {} {
    draw_ladder
    draw_dec
    draw_rr
    namespace eval top {
        load tupclk_core -force
        box values 0 0 0 0
        lassign $::pin(dec,bbox) - - dw dh
        lassign $::pin(ladder,bbox) - - lw lh
        lassign $::pin(rr,bbox) - - rw rh
        # the 16 gate lines in the channel between dec and ladder: one met3
        # track each, dec's stub up to it, the ladder's stub down to it
        set nets {CG0 CG1 CG2 CG3 CG4 CG5 CG6 CG7 FG0 FG1 FG2 FG3 FG4 FG5 FG6 FG7}
        set ych [expr {$yd + $dh + 1.0}]
        set yl [expr {$ych + [llength $nets] * $tp + 1.0}]
        set org(dec) [list $xd $yd]
        set org(ladder) [list 0 $yl]
        set xr [expr {$lw + $gap}]
        set org(rr) [list $xr $yl]
        foreach {part cell} {dec tupclk_core_dec ladder tupclk_core_ladder rr tupclk_core_rr} {
            lassign $org($part) ox oy
            box values [g $ox]um [g $oy]um [g $ox]um [g $oy]um
            getcell $cell child 0 0 parent [g $ox]um [g $oy]um
        }
        set k 0
        foreach n $nets {
            set y [expr {$ych + $k * $tp + 0.2}]
            set pd [pin dec $n]
            set pl [pin ladder $n]
            set xa [cx $pd]
            set xb [cx $pl]
            lassign $pd - - - - ya
            lassign $pl - - yb - -
            rect m2 [expr {$xa - 0.15}] [expr {$ya - 0.2}] [expr {$xa + 0.15}] $y
            rect m2 [expr {$xb - 0.15}] $y [expr {$xb + 0.15}] [expr {$yb + 0.2}]
            v2 $xa $y
            v2 $xb $y
            rect m3 [expr {min($xa, $xb) - 0.2}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.2}] [expr {$y + 0.15}]
            incr k
        }
        # VREF, VSS and VCOMP: a met4 column each in the gap; met3 from each
        # block's stub to it. VSS also runs down to the met3 bus under dec.
        set ybus 1.2
        set ytop [expr {$yl + max($lh, $rh)}]
        set i 0
        foreach n {VCOMP VREF VSS} {
            set xc [expr {$lw + 3.0 + 4.0 * $i}]
            set pl [pin ladder $n]
            set pr [pin rr $n]
            set ys [list [cy $pl] [cy $pr]]
            if {$n eq "VSS"} {lappend ys $ybus}
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            if {$n ne "VSS"} {set y2 $ytop}
            set w [expr {$n eq "VCOMP" ? 0.6 : 1.6}]
            rect m4 [expr {$xc - $w / 2}] [expr {$y1 - 0.5}] [expr {$xc + $w / 2}] [expr {$y2 + ($n eq "VSS" ? 0.5 : 0)}]
            foreach p [list $pl $pr] side {left right} {
                lassign $p - x1 y1p x2 y2p
                set yy [cy $p]
                set xe [expr {$side eq "left" ? $x1 : $x2}]
                rect m3 [expr {min($xe, $xc) - 0.3}] [expr {$yy - 0.2}] [expr {max($xe, $xc) + 0.3}] [expr {$yy + 0.2}]
                v3 $xc $yy
            }
            set col($n) $xc
            incr i
        }
        # VSS bus under dec: from dec's VSS stub to the VSS column
        set pv [pin dec VSS]
        rect m3 [expr {[cx $pv] - 0.3}] [expr {$ybus - 0.5}] [expr {$col(VSS) + 0.8}] [expr {$ybus + 0.5}]
        rect m2 [expr {[cx $pv] - 0.25}] [expr {$ybus - 0.5}] [expr {[cx $pv] + 0.25}] [expr {[cy $pv]}]
        v2 [cx $pv] $ybus
        v3 $col(VSS) $ybus
        # the dec's bottom stubs down to the core's lower edge (TRIM5..0, VDD)
        foreach n {TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD} {
            lassign [pin dec $n] layer x1 y1 x2 y2
            rect m2 $x1 0 $x2 [expr {$y1 + 0.3}]
            label $n [list m2 $x1 0 $x2 0.4]
        }
        label VSS [list m3 [expr {[cx $pv] + 1.0}] [expr {$ybus - 0.5}] [expr {[cx $pv] + 1.6}] [expr {$ybus + 0.5}]]
        foreach n {VCOMP VREF} {
            set w [expr {$n eq "VCOMP" ? 0.6 : 1.6}]
            label $n [list m4 [expr {$col($n) - $w / 2}] [expr {$ytop - 0.5}] [expr {$col($n) + $w / 2}] $ytop]
        }
        foreach n {VSEL IB OUTP OUTN VCTRL VBP} {
            label $n [pin rr $n]
        }
    }
}

if {[catch {draw_core} err]} {
    puts "tupclk_core: drawing failed: $err\n$::errorInfo"
    quit -noprompt
}
load tupclk_core
select top cell
gds write tupclk_core.gds
puts "tupclk_core: written tupclk_core.gds"
quit -noprompt

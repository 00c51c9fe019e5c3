# tupclk_core_dec: the trim decoders of tupclk_comp (xschem/tupclk_comp.sch),
# drawn for the core's assembly. Magic Tcl; `draw_dec` creates and draws the
# cell, records its ports in ::pin(dec,*) and leaves it loaded; the driver
# labels the ports and writes the GDS.
#
# Contents, all pfet_01v8 / nfet_01v8 W 0.42 L 0.15 nf 1 as in the schematic
# (minimum logic: the decoders only hold the gates of the XMC*/XMT* switches):
#   XMIP/XMIN k   six inverters TRIMk -> TRIMkB
#   XMPCG/XMNCG   eight NAND3 CG0..7 from TRIM5..3 (column 0 = bit 5)
#   XMPFG/XMNFG   eight NAND3 FG0..7 from TRIM2..0 (column 0 = bit 2)
# The nfet stack keeps the netlist's order: OUT - bit 5/2 - _a - bit 4/1 - _b
# - bit 3/0 - VSS.
#
# Floor plan (um, block origin lower left; gates in one row):
#   y 0 .. 4.4    six met3 tracks, TRIM/TRIMB of the group above them; the
#                 CG half carries TRIM5..3, the FG half TRIM2..0, so six
#                 tracks serve twelve lines
#   y 4.0 .. 7.8  the gate row (base dec_B): VSS rail + p-tap, nfets,
#                 pfets in one nwell, VDD rail + n-tap
#   bottom edge   met2 stubs VSS, VDD, TRIM5..3 (under their inverters),
#                 TRIM2..0; top edge: met2 stubs CG0..7, FG0..7
#   x             VSS/VDD stubs | INV5 INV4 INV3 | CG0..CG7 | INV2 INV1 INV0 |
#                 FG0..FG7
# Gate-row heights (cell y, rail bottom = 0): nfet diffusion centred at
# dec_yN, pfet at dec_yP; every gate input lands on a via1 at y 1.75 on the
# met1 strap that joins the nfet's top gate contact to the pfet's bottom one.

set dec_B   4.0   ;# gate row base above the track field
set dec_yN  1.0   ;# nfet diffusion centre (0.41 um clear of the p-tap)
set dec_yP  2.7   ;# pfet diffusion centre (poly pads 0.35 um apart)
set dec_yG  1.75  ;# gate input via1 (clear of the nfet S/D bars)
set dec_H   3.8   ;# row height: nwell top, 0.18 um over the n-tap
set dec_tr0 0.7   ;# lowest track centre
set dec_trp 0.7   ;# track pitch: met3 0.4 wide, 0.3 apart

proc dec_f {v} { return [format %.3fum $v] }

# paint LAYER on the rectangle x1 y1 x2 y2 (um, edit cell coordinates)
proc dec_box {layer x1 y1 x2 y2} {
    box [dec_f $x1] [dec_f $y1] [dec_f $x2] [dec_f $y2]
    paint $layer
}

# via1 with met1 and met2 pads 0.32 square (via.4a + the directional 0.03)
proc dec_via1 {x y} {
    dec_box metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    dec_box metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    dec_box via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via2 with a 0.38 met2 pad and a 0.4 met3 pad (a track's width)
proc dec_via2 {x y} {
    dec_box metal2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    dec_box metal3 [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    dec_box via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# The kit's generated devices at the schematic's size. The nfet has its gate
# contact on top only, the pfet at the bottom only: both face the gap where
# the strap joins them. Cell origins: the device's centre line in x; the
# diffusion's centre is 0.155 below (nfet) or 0.18 above (pfet) the origin.
proc dec_devcells {} {
    set ::dec_N [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}[dict merge \
        [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}]]
    set ::dec_P [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 {*}[dict merge \
        [sky130::sky130_fd_pr__pfet_01v8_defaults] {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1}]]
}
proc dec_nfet {x y} { getcell $::dec_N child 0 0 parent [dec_f $x] [dec_f [expr {$y+0.155}]] }
proc dec_pfet {x y} { getcell $::dec_P child 0 0 parent [dec_f $x] [dec_f [expr {$y-0.18}]] }

# A gate column at x: the nfet/pfet pair sharing one input, the met1 strap
# between their gate contacts and the input via1 on it.
proc dec_column {x} {
    dec_nfet $x $::dec_yN
    dec_pfet $x $::dec_yP
    dec_box metal1 [expr {$x-0.145}] [expr {$::dec_yN+0.37}] [expr {$x+0.145}] [expr {$::dec_yP-0.415}]
    dec_via1 $x $::dec_yG
}

# S/D bars of a device at column x: left bar -0.335..-0.105, right +0.105..+0.335
# (met1, 0.42 tall). Helpers: join a bar to a rail, bridge two columns' bars.
proc dec_to_vss {xc} { dec_box metal1 [expr {$xc-0.115}] 0.3 [expr {$xc+0.115}] $::dec_yN }
proc dec_to_vdd {xc} { dec_box metal1 [expr {$xc-0.115}] $::dec_yP [expr {$xc+0.115}] 3.4 }
proc dec_bridge {x1 x2 y} { dec_box metal1 [expr {$x1+0.105}] [expr {$y-0.21}] [expr {$x2-0.105}] [expr {$y+0.21}] }

# The output's left bar (nfet column 0) cannot go straight up past its own
# gate contact: a met1 jog 0.6 to the left carries it to a via1 at x -0.6.
proc dec_out_jog {} {
    dec_box metal1 -0.76 [expr {$::dec_yN-0.21}] -0.105 [expr {$::dec_yN+0.21}]
    dec_via1 -0.6 [expr {$::dec_yN-0.05}]
}

# Inverter TRIMk -> TRIMkB (XMIPk/XMINk): one column; output = both left bars,
# joined in met1 around the gate (jog, riser at x -0.6, pfet-level return);
# the via1 at (-0.6, yN-0.05) takes TRIMkB down to its track.
proc dec_inv_cell {} {
    load tupclk_core_dec_inv -force
    box values 0 0 0 0
    dec_column 0
    dec_to_vss 0.22
    dec_to_vdd 0.22
    dec_out_jog
    dec_box metal1 -0.74 [expr {$::dec_yN-0.21}] -0.46 [expr {$::dec_yP+0.21}]
    dec_box metal1 -0.74 [expr {$::dec_yP-0.21}] -0.105 [expr {$::dec_yP+0.21}]
}

# NAND3 (XMP*1..3 in parallel to VDD, XMN*1..3 in series to VSS), columns at
# x 0, 1, 2 (pitch 1.0: diffusions 0.27 apart, bars bridged in met1).
#   nfets: col0 left = OUT, col0-col1 = _a, col1-col2 = _b, col2 right = VSS
#   pfets: col0 left = VDD, col0-col1 = OUT, col1-col2 = VDD, col2 right = OUT
# OUT is gathered in met2: riser at x -0.6 from the nfet jog, then along the
# pfet row (y = yP) to via1s on the pfet OUT bars at x 0.5 and 2.22.
proc dec_nand3_cell {} {
    load tupclk_core_dec_nand3 -force
    box values 0 0 0 0
    set yN $::dec_yN ; set yP $::dec_yP
    foreach c {0 1 2} { dec_column $c }
    dec_bridge 0 1 $yN
    dec_bridge 1 2 $yN
    dec_to_vss 2.22
    dec_to_vdd -0.22
    dec_bridge 0 1 $yP
    dec_bridge 1 2 $yP
    dec_box metal1 1.105 $yP 1.895 3.4
    dec_out_jog
    dec_via1 0.5 $yP
    dec_via1 2.22 $yP
    dec_box metal2 -0.7 [expr {$yN-0.05}] -0.5 [expr {$yP+0.1}]
    dec_box metal2 -0.7 [expr {$yP-0.1}] 2.3 [expr {$yP+0.1}]
}

# A met3 track from x1 to x2 at track number i; met2 riser at x from the
# track (via2) up to cell height yc above the row base.
proc dec_track_y {i} { expr {$::dec_tr0 + $i*$::dec_trp} }
proc dec_track {i x1 x2} {
    set y [dec_track_y $i]
    dec_box metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}
proc dec_riser {x i yc} {
    set y [dec_track_y $i]
    dec_via2 $x $y
    dec_box metal2 [expr {$x-0.1}] $y [expr {$x+0.1}] [expr {$::dec_B+$yc}]
}

# A port's met2 stub, recorded in ::pin(dec,NAME) (the driver labels it).
proc dec_pin {name x1 y1 x2 y2} {
    dec_box metal2 $x1 $y1 $x2 $y2
    set r {}
    foreach v [list $x1 $y1 $x2 $y2] { lappend r [expr {round($v*1000)/1000.0}] }
    set ::pin(dec,$name) [list met2 {*}$r]
}

proc draw_dec {} {
    # a second call starts afresh (load -force keeps a cell that is in memory)
    foreach c {tupclk_core_dec tupclk_core_dec_nand3 tupclk_core_dec_inv} {
        if {[cellname list exists $c] ne "0"} { cellname delete $c -noprompt }
    }
    dec_devcells
    dec_inv_cell
    dec_nand3_cell

    load tupclk_core_dec -force
    box values 0 0 0 0
    set B $::dec_B
    set H [expr {$B + $::dec_H}]

    # x plan: power stubs, three inverters at 2.4 um (bottom pins 2 um apart
    # edge to edge), eight NAND3 at 3.4 um (a cell is 3.25 wide with its jog)
    set xVSS 0.5 ; set xVDD 3.0
    set xinvC {5.45 7.85 10.25}     ;# TRIM5 TRIM4 TRIM3
    set x0C 12.25
    set xinvF {39.6 42.0 44.4}      ;# TRIM2 TRIM1 TRIM0
    set x0F 46.4
    set W [expr {$x0F + 7*3.4 + 2.8}]

    # rails, taps and the one nwell, across the whole row. Substrate and
    # p-taps are VSS; the nwell is tied to VDD by its n-tap under the VDD rail.
    dec_box metal1 0 $B $W [expr {$B+0.48}]
    dec_box psubdiff 0.3 [expr {$B+0.1}] [expr {$W-0.3}] [expr {$B+0.38}]
    dec_box locali   0.3 [expr {$B+0.1}] [expr {$W-0.3}] [expr {$B+0.38}]
    dec_box psubdiffcont 0.45 [expr {$B+0.155}] [expr {$W-0.45}] [expr {$B+0.325}]
    dec_box mcon         0.45 [expr {$B+0.155}] [expr {$W-0.45}] [expr {$B+0.325}]
    dec_box nwell 0 [expr {$B+1.9}] $W $H
    dec_box metal1 0 [expr {$B+3.2}] $W [expr {$B+3.68}]
    dec_box nsubdiff 0.3 [expr {$B+3.3}] [expr {$W-0.3}] [expr {$B+3.58}]
    dec_box locali   0.3 [expr {$B+3.3}] [expr {$W-0.3}] [expr {$B+3.58}]
    dec_box nsubdiffcont 0.45 [expr {$B+3.355}] [expr {$W-0.45}] [expr {$B+3.525}]
    dec_box mcon         0.45 [expr {$B+3.355}] [expr {$W-0.45}] [expr {$B+3.525}]

    # supply stubs on the bottom edge, left of the gates
    dec_pin VSS [expr {$xVSS-0.25}] 0 [expr {$xVSS+0.25}] [expr {$B+0.4}]
    dec_box via1 [expr {$xVSS-0.13}] [expr {$B+0.11}] [expr {$xVSS+0.13}] [expr {$B+0.37}]
    dec_pin VDD [expr {$xVDD-0.25}] 0 [expr {$xVDD+0.25}] [expr {$B+3.6}]
    dec_box via1 [expr {$xVDD-0.13}] [expr {$B+3.31}] [expr {$xVDD+0.13}] [expr {$B+3.57}]

    # two groups: inverters of the group's three bits, then its eight NAND3s.
    # Tracks 0..5 = bit, bitB of the group's msb .. lsb.
    foreach grp {C F} bits {{5 4 3} {2 1 0}} {
        set xinv [set xinv$grp] ; set x0 [set x0$grp]
        for {set i 0} {$i < 6} {incr i} {
            dec_track $i [expr {[lindex $xinv 0]-0.8}] [expr {$x0+7*3.4+2.3}]
        }
        foreach k $bits x $xinv c {0 1 2} {
            getcell tupclk_core_dec_inv child 0 0 parent [dec_f $x] [dec_f $B]
            # input: port stub up to the gate, via2 on track TRIMk
            dec_pin TRIM$k [expr {$x-0.2}] 0 [expr {$x+0.2}] 0.6
            dec_riser $x [expr {2*$c}] $::dec_yG
            dec_box metal2 [expr {$x-0.1}] 0 [expr {$x+0.1}] [dec_track_y [expr {2*$c}]]
            # output TRIMkB down to its track
            dec_riser [expr {$x-0.6}] [expr {2*$c+1}] [expr {$::dec_yN-0.05}]
        }
        for {set j 0} {$j < 8} {incr j} {
            set x [expr {$x0 + 3.4*$j}]
            getcell tupclk_core_dec_nand3 child 0 0 parent [dec_f $x] [dec_f $B]
            # column c takes bit (2-c) of j: 1 -> TRIMk (track 2c), 0 -> TRIMkB
            foreach c {0 1 2} {
                set one [expr {($j >> (2-$c)) & 1}]
                dec_riser [expr {$x+$c}] [expr {2*$c + 1 - $one}] $::dec_yG
            }
            # output stub from the pfet-row OUT line to the top edge
            dec_pin ${grp}G$j [expr {$x+0.85}] [expr {$B+$::dec_yP-0.1}] [expr {$x+1.15}] $H
        }
    }
    set ::pin(dec,bbox) [list 0 0 $W $H]
    select top cell
}

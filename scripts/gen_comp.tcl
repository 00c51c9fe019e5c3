#!/usr/bin/env tclsh
# gen_comp.tcl: writes the compensation cell xschem/tupclk_comp.sch (M218 and
# the geometric trim ladder R201) from a few parameters, so that the ladder is
# re-sized in minutes once the core is chosen (design review R15, R23-R25).
#
#   tclsh scripts/gen_comp.tcl ?-r63 OHM? ?-span S? ?-m218 N? ?-unit_w UM?
#        ?-unit_l UM? ?-tol FRAC? ?-maxu N? ?-wc UM? ?-wt UM? ?-o FILE?
#        ?-table FILE? ?-layout FILE?
#
#   -r63    R201 at code 63, VREF to VCOMP, tt 27 C, switches included (31100)
#   -span   R201(0)/R201(63) (1.9)
#   -m218   M218's unit count, nfet_01v8 W/L 1/1 nf=1, one instance, mult (4)
#   -unit_w, -unit_l  the one res_high_po unit every piece is built of (0.69 3:
#           the longer unit's 405 ppm/K against 303 for L 1 moves the
#           cell's slope about -0.005/-0.009 mV/K, cold/hot, towards the
#           ring's need; core_score bench, tt)
#   -tol    largest error of a segment against its geometric value (0.02)
#   -maxu   most units in one segment's series-parallel network (11)
#   -wc, -wt  coarse and tap switch widths, pfet_01v8_lvt L 0.35 (40 24)
#   -o      output schematic (xschem/tupclk_comp.sch)
#   -layout  also write R201's unit table for the layout (layout/r201_units.tcl):
#           every unit in ladder order (RFIX from VCOMP, then segment 62 down
#           to 0), an element of mult k giving k units, with its element and
#           its two nets; layout/ladder.tcl places and wires the array from it
#
# R(c) = r63 * span^((63-c)/63): the string's 63 segments and RFIX are each a
# series-parallel network of the unit (so the head resistance, which has no
# temperature term, scales with the count and every ratio is corner-free);
# tap c is selected onto VREF by an 8x8 two-level selector (coarse switch
# TRIM5..3 from VREF to group line G<j>, tap switch TRIM2..0 from G<j> to tap
# T<c>): every path is two switches, whose Ron (tt) is taken out of RFIX.
# Prints a summary, and with -table FILE the per-code table it designed.
package require Tcl 8.6

set P [dict create r63 31100.0 span 1.9 m218 4 unit_w 0.69 unit_l 3.0 \
    tol 0.02 maxu 11 wc 40 wt 24 o xschem/tupclk_comp.sch table "" layout ""]
foreach {k v} $argv {
    set k [string trimleft $k -]
    if {![dict exists $P $k]} {puts stderr "gen_comp.tcl: unknown option -$k"; exit 2}
    dict set P $k $v
}
dict with P {}

# ---- the unit at tt, 27 C, from the kit's model (models_resistors.spice):
# head 345.83/(weff+0.1558) ohm (no temperature term), body 325*leff/weff
# ohm at tc1 514 ppm/K from tnom 30 C.
set weff [expr {$unit_w - 0.001}]
set rhead [expr {345.8312 / ($weff + 0.1558)}]
set rbody [expr {325.0 * ($unit_l + 0.247) / $weff * (1 + 0.514e-3 * (27 - 30))}]
set ru [expr {$rhead + $rbody}]
set tcu [expr {0.514e-3 * $rbody / $ru * 1e6}]

# ---- switch Ron, tt 27 C, gate 0, source and well at VREF 1.30 V: a W 10
# L 0.35 pfet_01v8_lvt measured 635 ohm (build/ladder/dev_tt.sp), so Ron*W
# = 6350 ohm um; 646 ohm at ss/-40, 631 at ff/85, +1500 ppm/K.
set ronw 6350.0
set ronc [expr {$ronw / $wc}]
set ront [expr {$ronw / $wt}]
set ron [expr {$ronc + $ront}]

# ---- series-parallel networks of up to maxu units: dict value -> tree,
# tree = u | {s A B} | {p A B}; values in units of ru.
proc key {v} {format %.9f $v}
set net(1) [dict create [key 1.0] [list 1.0 u]]
for {set n 2} {$n <= $maxu} {incr n} {
    set d [dict create]
    for {set i 1} {$i <= $n / 2} {incr i} {
        dict for {ka a} $net($i) {
            lassign $a va ta
            dict for {kb b} $net([expr {$n - $i}]) {
                lassign $b vb tb
                set vs [expr {$va + $vb}]
                set k [key $vs]
                if {![dict exists $d $k]} {dict set d $k [list $vs [list s $ta $tb]]}
                set vp [expr {$va * $vb / ($va + $vb)}]
                set k [key $vp]
                if {![dict exists $d $k]} {dict set d $k [list $vp [list p $ta $tb]]}
            }
        }
    }
    set net($n) $d
}
# all networks sorted by value: {value units tree}
set all {}
set seen [dict create]
for {set n 1} {$n <= $maxu} {incr n} {
    dict for {k a} $net($n) {
        if {[dict exists $seen $k]} continue
        dict set seen $k 1
        lappend all [list [lindex $a 0] $n [lindex $a 1]]
    }
}
set all [lsort -real -index 0 $all]

# best network for target t (units of ru): fewest units within tol of the
# geometric value g, then nearest to t (t carries the taps' running error).
proc pick {g t tol} {
    global all
    set best ""
    foreach e $all {
        lassign $e v n tree
        if {$v < $g * (1 - $tol)} continue
        if {$v > $g * (1 + $tol)} break
        set err [expr {abs($v - $t)}]
        if {$best eq "" || $n < [lindex $best 1] || ($n == [lindex $best 1] && $err < [lindex $best 3])} {
            set best [list $v $n $tree $err]
        }
    }
    if {$best eq ""} {error "gen_comp.tcl: no network within tol for segment [format %.4f $g] ru"}
    return [lrange $best 0 2]
}

# ---- ideal ladder, RFIX, segments (tap 63 at the bottom, next to RFIX)
proc rideal {c} {
    global r63 span
    expr {$r63 * pow($span, (63.0 - $c) / 63.0)}
}
set rfix_t [expr {($r63 - $ron) / $ru}]
set nser [expr {int(floor($rfix_t))}]
set rem [expr {$rfix_t - $nser}]
set rfix_rem ""
if {$rem > 0.02} {
    set best ""
    foreach e $all {
        lassign $e v n tree
        # within 0.1% of R(63): fewest units
        set err [expr {abs($v - $rem)}]
        if {$err > 0.001 * $r63 / $ru} continue
        if {$best eq "" || $n < [lindex $best 1] || ($n == [lindex $best 1] && $err < [lindex $best 3])} {
            set best [list $v $n $tree $err]
        }
    }
    set rfix_rem [lrange $best 0 2]
}
set rfix [expr {$nser + ($rfix_rem eq "" ? 0 : [lindex $rfix_rem 0])}]
set ract(63) [expr {$rfix * $ru + $ron}]
set units [expr {$nser + ($rfix_rem eq "" ? 0 : [lindex $rfix_rem 1])}]
for {set c 62} {$c >= 0} {incr c -1} {
    set g [expr {([rideal $c] - [rideal [expr {$c + 1}]]) / $ru}]
    set t [expr {([rideal $c] - $ract([expr {$c + 1}])) / $ru}]
    set seg($c) [pick $g $t $tol]
    set ract($c) [expr {$ract([expr {$c + 1}]) + [lindex $seg($c) 0] * $ru}]
    incr units [lindex $seg($c) 1]
}

# ---- netlist of a tree between nodes a and b: list of {a b} unit pieces,
# parallel units on the same node pair merged into one instance with mult.
set inode 0
proc emit {tree a b pfx} {
    global inode
    switch -- [lindex $tree 0] {
        u {return [list [list $a $b]]}
        s {
            set x ${pfx}_[incr inode]
            return [concat [emit [lindex $tree 1] $a $x $pfx] [emit [lindex $tree 2] $x $b $pfx]]
        }
        p {return [concat [emit [lindex $tree 1] $a $b $pfx] [emit [lindex $tree 2] $a $b $pfx]]}
    }
}
proc merge {pieces} {
    set d [dict create]
    foreach p $pieces {dict incr d $p}
    set out {}
    dict for {p m} $d {lappend out [list {*}$p $m]}
    return $out
}

# ---- schematic
set fh [open $o w]
fconfigure $fh -translation lf
puts $fh "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
set rstep [expr {log($span) / 63 * 100}]
set i32 [expr {0.5 / [rideal 32] * 1e6}]
set tcfix [format %.0f $tcu]
puts $fh "T {tupclk_comp: the compensation cell, V_COMP = V_ref - I_CO * R201.
GENERATED by scripts/gen_comp.tcl (do not edit; re-run it): r63 [format %.0f $r63] ohm, span $span,
m218 $m218, unit res_high_po W $unit_w L $unit_l, tol $tol, maxu $maxu, wc $wc, wt $wt.
R201(c) = R(63) span^((63-c)/63): steps of [format %.3f $rstep]% of R, about [format %.2f [expr {0.64 * $rstep}]]% of f at
n = |dln f/dln R201| = 0.63-0.65 (core_score, the three corners; span [format %.3f [expr {pow($span, 0.64)}]] in f): the core's
untrimmed f at tt's code-32 R201 is 0.868 (ss_cold) to 1.157 (ff_hot) x 50 MHz (core_score), which with
3% beyond each end needs 1.414. Higher code, less R201, more I_CO, higher V_COMP, higher f.
R201 = RFIX ([format %.0f [expr {$rfix * $ru}]] ohm) from VCOMP to tap T63, then 63 segments up to T0; every piece a
series-parallel network of one unit res_high_po ([format %.0f $ru] ohm tt, [format %.0f $tcu] ppm/K): end
resistance (no temperature term) scales with the count, so the ladder's ratios hold over corners and
temperature (design review R24); [expr {$units}] units. The string's top end is open.
Selector (8x8, R25): code c = 8j + i; coarse switch MC<j> (TRIM5..3) joins VREF to group line G<j>,
tap switch MT<c> (TRIM2..0, shared gate line FG<i> across groups) joins G<j> to tap T<c>: two switches on
every path, both near VREF (selected tap at VREF - I*Ron), pfet_01v8_lvt L 0.35, wells at VREF;
Ron of the path about [format %.0f $ron] ohm tt ([format %.1f [expr {100 * $ron / $r63}]]% of R(63), +1500 ppm/K), taken out of RFIX.
Gate drivers (two 3-to-8 NAND3 decoders) are supplied from VDD: an on gate is at 0 V (Ron free of VDD),
an off gate at VDD, so an off switch leaks 1e-5 of what it does with its gate at VREF (R23). The gate
is not a path: no VDD path into R201 (R1 as reworded). The lowest switched node is T63 at code 0,
1.01-1.05 V over -40..85 C at tt, ss_cold, ff_hot (block run comp_dc): there its switch is off, gate at VDD; a conducting switch always
sits at VREF - I*Ron (about 1.29 V), whatever the code.
M218: $m218 units (mult) of nfet_01v8 W/L 1/1 nf=1 (the unit of the ring's and replica's loads), diode-connected;
I_CO about [format %.0f $i32] uA at code 32 for 0.5 V across R201.} 40 -1400 0 0 0.3 0.3 {}"
set pins {VREF iopin VSS iopin VCOMP opin TRIM5 ipin TRIM4 ipin TRIM3 ipin TRIM2 ipin TRIM1 ipin TRIM0 ipin VDD iopin}
set y -400
set n 0
foreach {p s} $pins {
    puts $fh "C {$s.sym} -300 $y 0 0 {name=p[incr n] lab=$p}"
    incr y 30
}
set nl 0
proc lab {x y net {flip 0}} {
    global fh nl
    puts $fh "C {lab_pin.sym} $x $y 0 $flip {name=l[incr nl] lab=$net}"
}
set mosattr {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
proc mos {type name x y d g s b w l nf comment {mult 1}} {
    global fh mosattr
    puts $fh "C {sky130_fd_pr/$type.sym} $x $y 0 0 {name=$name L=$l W=$w nf=$nf mult=$mult $mosattr model=$type spiceprefix=X}"
    if {$type in {pfet_01v8 pfet_01v8_lvt}} {
        lab [expr {$x + 20}] [expr {$y + 30}] $d 1
        lab [expr {$x + 20}] [expr {$y - 30}] $s 1
    } else {
        lab [expr {$x + 20}] [expr {$y - 30}] $d 1
        lab [expr {$x + 20}] [expr {$y + 30}] $s 1
    }
    lab [expr {$x - 20}] $y $g
    lab [expr {$x + 20}] $y $b 1
    if {$comment ne ""} {puts $fh "T {$comment} [expr {$x + 60}] [expr {$y - 20}] 0 0 0.15 0.15 {}"}
}
set nr 0
proc res {name x y top bot m} {
    global fh unit_w unit_l
    puts $fh "C {sky130_fd_pr/res_high_po.sym} $x $y 0 0 {name=$name W=$unit_w L=$unit_l model=res_high_po spiceprefix=X mult=$m}"
    lab $x [expr {$y - 30}] $top
    lab $x [expr {$y + 30}] $bot
    lab [expr {$x - 20}] $y VSS
}
# M218: one instance of the unit with mult (the kit's mismatch scales with
# 1/sqrt(W*L*mult), as for the ring's loads)
mos nfet_01v8 M218 -40 700 VCOMP VCOMP VSS VSS 1 1 1 \
    "M218: $m218 units (mult=$m218) of W/L 1/1 nf=1, the loads' unit (ratio by count, R14)" $m218
# RFIX: nser units in series, then the remainder network, VCOMP -> T63
set x -200
set ynode 500
set pieces {}
set a VCOMP
for {set k 1} {$k <= $nser} {incr k} {
    set b [expr {($k == $nser && $rfix_rem eq "") ? "T63" : "F$k"}]
    lappend pieces [list $a $b 1]
    set a $b
}
if {$rfix_rem ne ""} {
    set pieces [concat $pieces [merge [emit [lindex $rfix_rem 2] $a T63 FR]]]
}
puts $fh "T {RFIX: $nser units in series[expr {$rfix_rem eq "" ? "" : " + a network of [lindex $rfix_rem 1] units"}], [format %.0f [expr {$rfix * $ru}]] ohm tt (R(63) less the path's Ron)} -200 420 0 0 0.2 0.2 {}"
set k 0
set lunits {}
foreach p $pieces {
    lassign $p a b m
    res RF[incr k] [expr {-200 + 100 * (($k - 1) % 20)}] [expr {520 + 100 * (($k - 1) / 20)}] $b $a $m
    for {set u 0} {$u < $m} {incr u} {lappend lunits [list RF$k 63 $a $b]}
}
# segments: tap c+1 (bottom) to tap c (top)
set row 0
for {set c 62} {$c >= 0} {incr c -1} {
    lassign $seg($c) v nu tree
    set pieces [merge [emit $tree T[expr {$c + 1}] T$c S$c]]
    set yb [expr {300 - 160 * $row}]
    set err [expr {100 * ($v * $ru / ([rideal $c] - [rideal [expr {$c + 1}]]) - 1)}]
    puts $fh "T {segment T[expr {$c + 1}]-T$c: [format %.1f [expr {$v * $ru}]] ohm, $nu units ([format %+.2f $err]% of its geometric value)} -200 [expr {$yb - 70}] 0 0 0.15 0.15 {}"
    set k 0
    foreach p $pieces {
        lassign $p a b m
        res RS${c}_[incr k] [expr {-200 + 100 * ($k - 1)}] $yb $b $a $m
        for {set u 0} {$u < $m} {incr u} {lappend lunits [list RS${c}_$k $c $a $b]}
    }
    incr row
}
# selector: coarse switches (VREF -> G<j>), tap switches (G<j> -> T<c>)
for {set j 0} {$j < 8} {incr j} {
    mos pfet_01v8_lvt MC$j 1400 [expr {300 - 160 * $j}] G$j CG$j VREF VREF $wc 0.35 4 \
        [expr {$j == 0 ? "coarse switch: W $wc L 0.35 nf 4, Ron [format %.0f $ronc] ohm tt" : ""}]
}
for {set c 0} {$c < 64} {incr c} {
    set j [expr {$c / 8}]
    set i [expr {$c % 8}]
    mos pfet_01v8_lvt MT$c [expr {1700 + 240 * $i}] [expr {300 - 160 * $j}] T$c FG$i G$j VREF $wt 0.35 4 \
        [expr {$c == 0 ? "tap switch: W $wt L 0.35 nf 4, Ron [format %.0f $ront] ohm tt" : ""}]
}
# decoders on VDD: inverters for the complements, NAND3 per line (active low)
puts $fh "T {decoders, supplied from VDD (TRIM pins are VDD logic): CG<j> = NAND3 of TRIM5..3 literals, FG<i> = NAND3 of TRIM2..0;
the selected line is at 0 V (switch on, Ron free of VDD), the others at VDD (off). Minimum devices: static, 0 current.} 1700 700 0 0 0.2 0.2 {}"
set xd 1700
foreach b {5 4 3 2 1 0} {
    mos pfet_01v8 MIP$b $xd 900 TRIM${b}B TRIM$b VDD VDD 0.42 0.15 1 ""
    mos nfet_01v8 MIN$b $xd 1000 TRIM${b}B TRIM$b VSS VSS 0.42 0.15 1 ""
    incr xd 200
}
set xd 1700
foreach {line bits} {CG {5 4 3} FG {2 1 0}} {
    for {set v 0} {$v < 8} {incr v} {
        set lits {}
        foreach b $bits sh {2 1 0} {
            lappend lits [expr {(($v >> $sh) & 1) ? "TRIM$b" : "TRIM${b}B"}]
        }
        set out $line$v
        set y0 [expr {$line eq "CG" ? 1200 : 1700}]
        foreach lit $lits k {1 2 3} {
            mos pfet_01v8 MP$out$k [expr {$xd + 120 * ($k - 1)}] $y0 $out $lit VDD VDD 0.42 0.15 1 ""
        }
        mos nfet_01v8 MN${out}1 $xd [expr {$y0 + 100}] $out [lindex $lits 0] ${out}_a VSS 0.42 0.15 1 ""
        mos nfet_01v8 MN${out}2 $xd [expr {$y0 + 200}] ${out}_a [lindex $lits 1] ${out}_b VSS 0.42 0.15 1 ""
        mos nfet_01v8 MN${out}3 $xd [expr {$y0 + 300}] ${out}_b [lindex $lits 2] VSS VSS 0.42 0.15 1 ""
        incr xd 400
    }
    set xd 1700
}
close $fh

# ---- summary and table
set nmos [expr {$m218 + 72 + 6 * 2 + 16 * 6}]
puts [format "gen_comp: unit %.1f ohm (%.0f ppm/K), Ron path %.0f ohm, RFIX %d+%s units, %d units in R201, %d MOS" \
    $ru $tcu $ron $nser [expr {$rfix_rem eq "" ? 0 : [lindex $rfix_rem 1]}] $units $nmos]
set worst 0
set lines {}
for {set c 0} {$c < 64} {incr c} {
    set line [format "%2d %9.1f %9.1f" $c [rideal $c] $ract($c)]
    if {$c < 63} {
        set st [expr {100 * ($ract($c) / $ract([expr {$c + 1}]) - 1)}]
        set e [expr {100 * ([lindex $seg($c) 0] * $ru / ([rideal $c] - [rideal [expr {$c + 1}]]) - 1)}]
        if {abs($e) > $worst} {set worst [expr {abs($e)}]}
        append line [format " %6.3f %+6.2f %2d" $st $e [lindex $seg($c) 1]]
    }
    lappend lines $line
}
puts [format "gen_comp: R(0)/R(63) %.4f (target %s), worst segment error %.2f%%" \
    [expr {$ract(0) / $ract(63)}] $span $worst]
if {$layout ne ""} {
    set lh [open $layout w]
    fconfigure $lh -translation lf
    puts $lh "# r201_units.tcl: GENERATED by scripts/gen_comp.tcl -layout (do not edit; re-run it).
# R201's [llength $lunits] units of res_high_po W $unit_w L $unit_l in ladder order: RFIX from VCOMP to T63,
# then segment 62 (T63-T62) down to segment 0 (T1-T0); an element of mult k is k units.
# Each row: element (instance in xschem/tupclk_comp.sch), segment (63 for RFIX), net, net.
# Same parameters as the schematic: r63 [format %.0f $r63] span $span unit_w $unit_w unit_l $unit_l tol $tol maxu $maxu.
set ::r201_units {"
    foreach u $lunits {puts $lh "    {$u}"}
    puts $lh "}"
    close $lh
}
if {$table ne ""} {
    set th [open $table w]
    puts $th "# code R_ideal R_designed(tt, Ron incl.) step_R_pct(c+1 vs c, in R) seg_err_pct units"
    puts $th [join $lines \n]
    close $th
}

# core_cand.tcl: candidate cores for the ring/cell co-design sweep
# (benches/blk/core_score.tcl). A candidate is a dict of sizes; write_cand
# writes its tupclk_dcell, tupclk_replica and tupclk_ring as one SPICE file
# under build/sweep/, so the product leaves stay as they are until one is
# chosen. Every device is a kit device with its junction areas (the leaves'
# as/ad/ps/pd formulas, evaluated); no m= on anything.
#
# Keys (defaults in cand_defaults):
#   unit_w unit_l unit_nf  the one nfet_01v8 unit of M218 and of every load
#   nload                  ring: units in each load device (diode, gated)
#   nrep                   replica: units in each load device
#   k218                   M218: units (for the cell run of the score)
#   pair_w pair_l pair_nf  ring pair, pfet_01v8_lvt
#   rtail_w rtail_l rtail_nf  replica tail (one unit of tail); the ring's
#                          tail is nload/nrep of them (W and nf scaled)
#   casc                   0, or the cascode's {w l nf} per replica tail
#   caps                   node caps per output: list of {model w l nf to}
#                          model pfet_01v8_lvt|pfet_01v8|nfet_01v8, to vref|vss
#   amp_mirror_w           replica amplifier mirror width (L=2)

namespace eval ::cand {}

proc ::cand::defaults {} {
    return {
        name cand unit_w 1 unit_l 1 unit_nf 1 nload 4 nrep 1 k218 4
        pair_w 3 pair_l 0.35 pair_nf 1
        rtail_w 10 rtail_l 1 rtail_nf 2 casc 0
        caps {{pfet_01v8_lvt 30 1 1 vref}}
        amp_mirror_w 4
    }
}

# mos NAME D G S B MODEL W L NF: one kit MOS instance with junction areas.
proc ::cand::mos {name d g s b model w l nf} {
    set wf [expr {double($w) / $nf}]
    set ad [expr {int(($nf + 1) / 2) * $wf * 0.29}]
    set as [expr {int(($nf + 2) / 2) * $wf * 0.29}]
    set pd [expr {2 * int(($nf + 1) / 2) * ($wf + 0.29)}]
    set ps [expr {2 * int(($nf + 2) / 2) * ($wf + 0.29)}]
    set nr [expr {0.29 / $w}]
    return [format "X%s %s %s %s %s sky130_fd_pr__%s L=%g W=%g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g nrd=%.6g nrs=%.6g sa=0 sb=0 sd=0" \
        $name $d $g $s $b $model $l $w $nf $ad $as $pd $ps $nr $nr]
}

proc ::cand::units {prefix d g s count c} {
    set out {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend out [mos $prefix$i $d $g $s VSS nfet_01v8 \
            [dict get $c unit_w] [dict get $c unit_l] [dict get $c unit_nf]]
    }
    return $out
}

# tail NAME DRAIN SCALE C: the pfet_01v8_lvt tail from VREF (with its
# cascode when casc is set; cascode gate VBC), SCALE replica units.
proc ::cand::tail {name drain scale c} {
    set w [expr {[dict get $c rtail_w] * $scale}]
    set nf [expr {[dict get $c rtail_nf] * $scale}]
    set casc [dict get $c casc]
    if {$casc eq "0"} {
        return [list [mos $name $drain VBP VREF VREF pfet_01v8_lvt $w [dict get $c rtail_l] $nf]]
    }
    lassign $casc cw cl cnf
    return [list [mos $name ${name}M VBP VREF VREF pfet_01v8_lvt $w [dict get $c rtail_l] $nf] \
        [mos ${name}C $drain VBC ${name}M VREF pfet_01v8_lvt [expr {$cw * $scale}] $cl [expr {$cnf * $scale}]]]
}

proc ::cand::dcell {c} {
    set m [expr {[dict get $c nload] / [dict get $c nrep]}]
    set L {}
    set ports "VREF VSS INP INN OUTP OUTN VCTRL VBP"
    if {[dict get $c casc] ne "0"} {append ports " VBC"}
    lappend L ".subckt tupclk_dcell $ports"
    lappend L {*}[tail MT CS $m $c]
    foreach {n o i} {M1 OUTN INP M2 OUTP INN} {
        lappend L [mos $n $o $i CS CS pfet_01v8_lvt [dict get $c pair_w] [dict get $c pair_l] [dict get $c pair_nf]]
    }
    set nl [dict get $c nload]
    lappend L {*}[units MDN OUTN OUTN VSS $nl $c] {*}[units MGN OUTN VCTRL VSS $nl $c]
    lappend L {*}[units MDP OUTP OUTP VSS $nl $c] {*}[units MGP OUTP VCTRL VSS $nl $c]
    set k 0
    foreach cap [dict get $c caps] {
        lassign $cap model w l nf to
        incr k
        set r [expr {$to eq "vref" ? "VREF" : "VSS"}]
        foreach o {OUTP OUTN} {
            lappend L [mos MC$k$o $r $o $r $r $model $w $l $nf]
        }
    }
    lappend L ".ends"
    return $L
}

proc ::cand::replica {c} {
    set nr [dict get $c nrep]
    set pw [expr {[dict get $c pair_w] * double($nr) / [dict get $c nload]}]
    # the kit's least pfet_01v8_lvt width is 0.42 um
    set pw [expr {max(0.42, round($pw * 100) / 100.0)}]
    if {[dict exists $c rep_pair_w]} {set pw [dict get $c rep_pair_w]}
    set pl [dict get $c pair_l]
    set mw [dict get $c amp_mirror_w]
    set L {}
    set ports "VREF VSS VSEL VCTRL VBP IB"
    if {[dict get $c casc] ne "0"} {append ports " VBC"}
    lappend L ".subckt tupclk_replica $ports"
    lappend L {*}[tail MRT RCS 1 $c]
    lappend L [mos MR1 VR VSS RCS RCS pfet_01v8_lvt $pw $pl 1]
    lappend L {*}[units MR3_ VR VR VSS $nr $c] {*}[units MR4_ VR VCTRL VSS $nr $c]
    lappend L {*}[tail MBT BCS 1 $c]
    lappend L [mos MB1 VCTRL VSS BCS BCS pfet_01v8_lvt $pw $pl 1]
    lappend L {*}[units MB3_ VCTRL VCTRL VSS $nr $c] {*}[units MB4_ VCTRL VCTRL VSS $nr $c]
    lappend L [mos MA1 AM VR ACS VSS nfet_01v8_lvt 8 2 1]
    lappend L [mos MA2 VBP VSEL ACS VSS nfet_01v8_lvt 8 2 1]
    lappend L [mos MA3 AM AM VREF VREF pfet_01v8_lvt $mw 2 1]
    lappend L [mos MA4 VBP AM VREF VREF pfet_01v8_lvt $mw 2 1]
    lappend L [mos MA5 ACS IB VSS VSS nfet_01v8 2 2 1]
    lappend L [mos MB6 IB IB VSS VSS nfet_01v8 2 2 1]
    lappend L [mos MC VREF VBP VREF VREF pfet_01v8_lvt 10 2 1]
    lappend L ".ends"
    return $L
}

proc ::cand::ring {c} {
    set bc [expr {[dict get $c casc] ne "0" ? " VBC" : ""}]
    return [list \
        ".subckt tupclk_ring VREF VSS OUTP OUTN VCTRL VBP$bc" \
        "X1 VREF VSS OUTN OUTP A1P A1N VCTRL VBP$bc tupclk_dcell" \
        "X2 VREF VSS A1P A1N A2P A2N VCTRL VBP$bc tupclk_dcell" \
        "X3 VREF VSS A2P A2N OUTP OUTN VCTRL VBP$bc tupclk_dcell" \
        "C11 A1P VSS 5f" "C12 A1N VSS 5f" "C21 A2P VSS 5f" "C22 A2N VSS 5f" \
        "C13 OUTP VSS 7f" "C14 OUTN VSS 5f" ".ends"]
}

# write_cand DICT FILE: the candidate's three subcircuits into FILE.
proc ::cand::write {c file} {
    set c [dict merge [defaults] $c]
    set fh [open $file w]
    puts $fh "* candidate core [dict get $c name]: [dict remove $c name]"
    puts $fh [join [dcell $c] \n]
    puts $fh [join [replica $c] \n]
    puts $fh [join [ring $c] \n]
    close $fh
    return $c
}

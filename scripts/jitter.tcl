# jitter.tcl: the period jitter of CLK_OUT at tt, 27 C, 1.8 V, as an ESTIMATE
# from .noise (make jitter; outside CI). ngspice has no periodic noise
# analysis and its devices are silent in transient, so the jitter is put
# together from small-signal noise at fixed operating points:
#   tclsh scripts/jitter.tcl ?-code N? ?-reuse?
# (-reuse: the closed-ring results of the last run, same netlist and code)
# The netlist is the whole IP with the drawn core's reduced extraction,
# rewired (build/ds/jitter/core_jit.spice) so that the ring's own bias nets
# and its stages' input gates can be split (benches/ds/jit_ip.spice). The
# trim code is -code N, else the tt code of the last datasheet run
# (build/ds/corner_tt), else a SAR trim here as benches/trim.tcl.
#
# 1. Closed ring (KLU), transients as the trim bench's points: f0 at the
#    code, then +-5 mV on each of the ring's own V_CTRL, VBP and V_ref (the
#    0 V sources vjc, vjb, vjr): K_c, K_b, K_r = df/dV of the ring alone.
#    One transient at 20 ps largest step: the differential slew of each
#    stage (OUTP-OUTN, A1P-A1N, A2P-A2N) at its zero crossings.
# 2. Ring opened at stage k = 1, 2, 3 (no KLU: KLU breaks .noise): stage
#    k's input pair held at the closed ring's DC level (the balanced point,
#    where every stage sits at its crossing), the rest as drawn. .noise of
#    stage k's differential output (its own devices, loaded by the next
#    stage and the extracted wires): S_vk(f).
#      period error of stage k = (n_k(t_fall) - n_k(t_rise)) / SR_k
#      var = 1/SR_k^2 * int S_vk(f) 4 sin^2(pi f T0/2) df
#    (white noise: 2 sigma_vk^2/SR_k^2, two independent transitions a
#    stage, six a period; slow noise moves both crossings alike and shifts
#    the duty, not the period).
# 3. With the ring opened at every stage (opened at one only, the two stages
#    after it amplify its noise into the bias nets through their gate-drain
#    capacitance): .noise of f_n = K_c V_CTRL + K_b VBP + K_r V_ref (a
#    noiseless polynomial VCVS on the ring's nets), the bias path's frequency
#    noise, split by device into reference, LDO, compensation cell, R201,
#    replica, test mux and the rest;
#      period error = -(mean of df over the period)/f0^2
#      var = 1/f0^4 * int S_f(f) sinc^2(pi f T0) df
# 4. The ring's tails (common mode, not on those nets): each tail's
#    gate-referred noise (benches/ds/jit_tail.sp at its operating point),
#    K_b/3 per tail, three tails: S_f = K_b^2/3 S_vg, filtered as in 3.
# 5. res_high_po: benches/ds/res_noise.sp decides whether this ngspice and
#    kit give the resistor 4kTR in .noise. If they do, R201's and the LDO
#    divider's 4kTR is already in 3 and the hand value (4kT/R times the
#    transfer of a unit current across the resistor, from .ac) is printed
#    beside it as a check; if they do not, the hand values are added.
# Band: 1 kHz (a 1 ms observation) to 20 GHz. Contributions are summed in
# power (independent sources). Not included: the converter (d2s) and the
# ring's load devices' common-mode noise.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches ds lib.tcl]
source [file join $root meas clock.tcl]

namespace eval ::jit {
    variable kT [expr {1.380649e-23 * 300.15}]
    variable delta 0.005
    variable flo 1e3
    variable fhi 2e10
    variable tstop 0.45e-6
    variable window 0.25e-6
    variable step 200p
    variable cpu {}
    variable ring_nodes {OUTP OUTN xring_a1p xring_a1n xring_a2p xring_a2n}
    # the deck's names of the ring's nets
    variable deck_name {OUTP op OUTN on xring_a1p a1p xring_a1n a1n xring_a2p a2p xring_a2n a2n}
    # each stage's differential output (P N) in the deck's names
    variable outputs {1 {a1p a1n} 2 {a2p a2n} 3 {op on}}
}

# ----------------------------------------------------------------------
# the rewired core
# ----------------------------------------------------------------------
# jit::rewire SRC DST: writes tupclk_core_jit (see benches/ds/jit_ip.spice);
# returns a dict: closure (Jk -> the deck's net it closes on), tail (the
# tail's device line), class (device name -> ring, replica, comp, R201).
proc ::jit::rewire {src dst} {
    variable ring_nodes
    variable deck_name
    set out ""
    set closure {}
    set tails {}
    set nin 0
    set nload 0
    set class {}
    foreach line [split [ds::read $src] \n] {
        if {[regexp -nocase {^\.subckt\s+tupclk_core\s} $line]} {
            regsub -nocase {tupclk_core} $line tupclk_core_jit line
            append line " VCTRLR VBPR VREFR J1P J1N J2P J2N J3P J3N xring_a1p xring_a1n xring_a2p xring_a2n"
            append out $line \n
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            append out ".ends tupclk_core_jit\n"
            continue
        }
        if {[string index $line 0] eq "+"} {error "jitter: continuation line in $src"}
        set w [split [regsub -all {\s+} [string trim $line] " "] " "]
        set name [lindex $w 0]
        if {![string match -nocase X* $name]} {
            append out $line \n
            continue
        }
        set mi [lsearch -glob $w sky130_fd_pr__*]
        set model [lindex $w $mi]
        set nodes [lrange $w 1 [expr {$mi - 1}]]
        if {[string match *res_* $model]} {
            dict set class [string tolower $name] R201
            append out $line \n
            continue
        }
        if {![string match *fet* $model] || [llength $nodes] != 4} {
            error "jitter: unexpected device in the extraction: $line"
        }
        lassign $nodes d g s b
        set ring 0
        set cs ""
        foreach n [list $d $s] {
            if {$n in $ring_nodes} {set ring 1}
            if {[regexp {^xring_x([123])_cs$} $n -> k]} {set cs $k}
        }
        if {$cs ne "" && $g in $ring_nodes} {
            # input device of stage cs: its output is the other terminal
            set o [expr {$d eq "xring_x${cs}_cs" ? $s : $d}]
            set pn [expr {[string match -nocase *p $o] ? "P" : "N"}]
            set j J$cs$pn
            if {[dict exists $closure $j]} {error "jitter: two input devices for $j"}
            dict set closure $j [dict get $deck_name $g]
            set g $j
            incr nin
            set ring 1
        } elseif {$cs ne "" && $g eq "VBP"} {
            set g VBPR
            foreach v {d s b} {if {[set $v] eq "VREF"} {set $v VREFR}}
            lappend tails $line
            set ring 1
        } elseif {$ring && $g eq "VCTRL"} {
            set g VCTRLR
            incr nload
        } elseif {$ring || [string match xring_* $g] || $g in $ring_nodes} {
            set ring 1
        }
        if {$ring} {
            set cl ring
        } elseif {[lsearch -glob $nodes xcomp_*] >= 0 || "VCOMP" in $nodes} {
            set cl comp
        } else {
            set cl replica
        }
        dict set class [string tolower $name] $cl
        append out [join [concat [list $name $d $g $s $b] [lrange $w $mi end]] " "] \n
    }
    if {$nin != 6 || [llength $tails] != 3 || $nload != 6} {
        error "jitter: rewiring found $nin input devices, [llength $tails] tails, $nload V_CTRL loads (6, 3, 6 expected)"
    }
    ds::write $dst $out
    return [dict create closure $closure tail [lindex $tails 0] class $class]
}

# ----------------------------------------------------------------------
# decks and sessions
# ----------------------------------------------------------------------
# jit::deck FILE TITLE KLU BODY: header (tt), the cells with the rewired
# core, the IP of benches/ds/jit_ip.spice, then BODY.
proc ::jit::deck {file title klu body} {
    variable core
    set text "$title\n"
    if {$klu} {append text ".options klu\n"}
    append text [ds::header tt] [ds::cells $core]
    append text ".param code=32 s1=0 s0=0\n"
    append text [ds::inline [ds::path benches/ds/jit_ip.spice]]
    append text $body "\n.end\n"
    ds::write $file $text
}

proc ::jit::session {file tag} {
    ::ngpipe::open_session $file [file rootname $file].log $tag
}

proc ::jit::done {tag} {
    variable cpu
    dict set cpu $tag [ds::finish]
}

proc ::jit::set_code {code} {
    for {set k 0} {$k < 6} {incr k} {
        ::ngpipe::cmd "alter vt$k dc=[expr {(($code >> $k) & 1) * 1.8}]"
    }
}

# jit::fpoint CODE: the closed ring's settled frequency (MHz) at CODE, as a
# trim-bench point (0.45 us from the operating point, V_CTRL's per-period
# means within 0.1 mV over the window, mean f over the last 0.25 us).
proc ::jit::fpoint {code} {
    variable tstop
    variable window
    variable step
    variable dir
    set_code $code
    ::ngpipe::cmd "tran $step $tstop"
    set file [file join $dir point.txt]
    file delete $file
    ::ngpipe::cmd "wrdata $file v(clk) v(vctrl)"
    ::ngpipe::cmd "destroy all"
    lassign [meas::read_wrdata $file 0] t clk
    lassign [meas::read_wrdata $file 1] - vctrl
    set from [expr {[lindex $t end] - $window}]
    set edges [meas::crossings $t $clk 0.9 rise]
    lassign [meas::cycle_means $t $vctrl $edges] mids means
    meas::settled_after $mids $means 0.1e-3 [expr {$window - 40e-9}]
    set f [meas::freq_mhz $t $clk 0.9 $from]
    puts [format "  code %d: %.5f MHz" $code $f]
    return $f
}

proc ::jit::trim {} {
    set code 0
    set f 0
    foreach bit {32 16 8 4 2 1} {
        set trial [expr {$code + $bit}]
        set ft [fpoint $trial]
        if {$ft <= 50.0} {set code $trial; set f $ft}
    }
    if {$f == 0} {set f [fpoint $code]}
    if {$code < 63} {
        set up [fpoint [expr {$code + 1}]]
        if {abs($up - 50.0) < abs($f - 50.0)} {incr code}
    }
    return $code
}

# jit::slews: differential slew (V/s) of each stage at its zero crossings,
# rising and falling, over the last 50 ns of a 20 ps-step transient.
proc ::jit::slews {} {
    variable dir
    variable outputs
    ::ngpipe::cmd "tran 10p 0.45u 0.4u 20p"
    set file [file join $dir slew.txt]
    file delete $file
    ::ngpipe::cmd "wrdata $file v(op) v(on) v(a1p) v(a1n) v(a2p) v(a2n) v(clk)"
    ::ngpipe::cmd "destroy all"
    set col {op 0 on 1 a1p 2 a1n 3 a2p 4 a2n 5 clk 6}
    set res {}
    dict for {k pn} $outputs {
        lassign $pn p n
        lassign [meas::read_wrdata $file [dict get $col $p]] t vp
        lassign [meas::read_wrdata $file [dict get $col $n]] - vn
        set vd {}
        foreach a $vp b $vn {lappend vd [expr {$a - $b}]}
        set s {}
        foreach dir_ {rise fall} {
            set sl {}
            foreach tc [meas::crossings $t $vd 0 $dir_] {
                set i [lsearch -sorted -real -bisect $t $tc]
                set dt [expr {[lindex $t [expr {$i + 1}]] - [lindex $t $i]}]
                lappend sl [expr {abs([lindex $vd [expr {$i + 1}]] - [lindex $vd $i]) / $dt}]
            }
            if {![llength $sl]} {error "jitter: no $dir_ crossing of stage $k"}
            lappend s [expr {[tcl::mathop::+ {*}$sl] / [llength $sl]}]
        }
        dict set res $k $s
    }
    lassign [meas::read_wrdata $file 6] t clk
    set sl {}
    foreach tc [meas::crossings $t $clk 0.9 rise] {
        set i [lsearch -sorted -real -bisect $t $tc]
        lappend sl [expr {([lindex $clk [expr {$i + 1}]] - [lindex $clk $i]) / ([lindex $t [expr {$i + 1}]] - [lindex $t $i])}]
    }
    dict set res clk [expr {[tcl::mathop::+ {*}$sl] / [llength $sl]}]
    return $res
}

# jit::spectra_plot: the plot that holds the spectra of the last .noise
# (ngspice names the spectra noiseN and the integrated totals noiseN+1).
proc ::jit::spectra_plot {} {
    set lines [::ngpipe::cmd "echo \$curplot"]
    foreach l $lines {
        if {[regexp {^\s*noise(\d+)\s*$} $l -> n]} {return noise[expr {$n - 1}]}
    }
    error "jitter: no noise plot after .noise ([join $lines { }])"
}

# jit::read_raw FILE: an ASCII raw file as a dict name -> values (real).
# Checked: real data, the header's counts of variables and points, every
# value a number, every point numbered in turn.
proc ::jit::read_raw {file} {
    set fh [open $file]
    set names {}
    set mode head
    set nv 0
    set np ""
    set flags ""
    while {[gets $fh line] >= 0} {
        if {$mode eq "head"} {
            if {[regexp {^No. Variables:\s*(\d+)} $line -> nv]} continue
            if {[regexp {^No. Points:\s*(\d+)} $line -> np]} continue
            if {[regexp {^Flags:\s*(.*)$} $line -> flags]} continue
            if {[string match Variables:* $line]} {set mode vars; continue}
        } elseif {$mode eq "vars"} {
            if {[string match Values:* $line]} {
                set mode vals
                set data [::read $fh]
                break
            }
            lappend names [lindex $line 1]
        }
    }
    close $fh
    if {$mode ne "vals" || $nv < 1 || [llength $names] != $nv} {error "jitter: garbled raw file $file"}
    if {"real" ni $flags} {error "jitter: raw file $file is not real data (Flags: $flags)"}
    set nums [regexp -all -inline {\S+} $data]
    foreach x $nums {
        if {![string is double -strict $x]} {error "jitter: raw file $file: not a number: $x"}
    }
    # each point: index, then nv values
    set stride [expr {$nv + 1}]
    if {[llength $nums] % $stride} {error "jitter: raw file $file has a partial point"}
    set npt [expr {[llength $nums] / $stride}]
    if {$np ne "" && $npt != $np} {error "jitter: raw file $file has $npt points, its header says $np"}
    for {set k 0} {$k < $npt} {incr k} {
        set idx [lindex $nums [expr {$k * $stride}]]
        if {$idx != $k} {error "jitter: raw file $file: point $k is numbered $idx"}
    }
    set out {}
    set i 0
    foreach n $names {
        set col {}
        for {set j [expr {$i + 1}]} {$j < [llength $nums]} {incr j $stride} {
            lappend col [lindex $nums $j]
        }
        dict set out $n $col
        incr i
    }
    return $out
}

# ----------------------------------------------------------------------
# integrals
# ----------------------------------------------------------------------
# jit::integrate FREQS SPEC WEIGHT T0: int SPEC(f) W(f) df from flo to fhi,
# SPEC interpolated log-log between points (power densities), W the filter:
# sin2 = 4 sin^2(pi f T0/2), sinc2 = sinc^2(pi f T0); above 20/T0 each is
# replaced by its mean over its ripple (2, and 1/(2 (pi f T0)^2)).
proc ::jit::integrate {freqs spec weight T0} {
    variable flo
    variable fhi
    if {[llength $freqs] < 2 || [llength $spec] != [llength $freqs]} {
        error "jitter: a spectrum needs two or more points and a value at each ([llength $freqs] frequencies, [llength $spec] values)"
    }
    if {$weight ni {sin2 sinc2}} {error "jitter: no weight $weight (sin2 or sinc2)"}
    set pi [expr {acos(-1)}]
    set sum 0.0
    set fcut [expr {20.0 / $T0}]
    foreach f1 [lrange $freqs 0 end-1] f2 [lrange $freqs 1 end] \
            s1 [lrange $spec 0 end-1] s2 [lrange $spec 1 end] {
        if {!($f2 > $f1)} {error "jitter: spectrum frequencies do not rise ($f1 then $f2)"}
        if {$f2 <= $flo || $f1 >= $fhi} continue
        set a [expr {max($f1, $flo)}]
        set b [expr {min($f2, $fhi)}]
        set s1 [expr {max($s1, 1e-60)}]
        set s2 [expr {max($s2, 1e-60)}]
        set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
        set n [expr {$a >= $fcut ? 16 : int(min(4000, max(16, ceil(($b - $a) * $T0 * 20))))}]
        set h [expr {($b - $a) / $n}]
        for {set i 0} {$i < $n} {incr i} {
            set f [expr {$a + ($i + 0.5) * $h}]
            set s [expr {$s1 * pow($f / $f1, $slope)}]
            set x [expr {$pi * $f * $T0}]
            if {$f >= $fcut} {
                set wv [expr {$weight eq "sin2" ? 2.0 : 1.0 / (2.0 * $x * $x)}]
            } elseif {$weight eq "sin2"} {
                set wv [expr {4.0 * sin($x / 2.0) ** 2}]
            } else {
                set wv [expr {(sin($x) / $x) ** 2}]
            }
            set sum [expr {$sum + $s * $wv * $h}]
        }
    }
    return $sum
}

# ----------------------------------------------------------------------
# main
# ----------------------------------------------------------------------
proc ::jit::main {argv} {
    variable dir
    variable core
    variable delta
    variable kT
    variable outputs
    variable cpu
    variable flo
    variable fhi
    set code ""
    set reuse 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set opt [lindex $argv $i]
        if {$opt eq "-code"} {
            set code [lindex $argv [incr i]]
        } elseif {$opt eq "-reuse"} {
            set reuse 1
        } else {
            puts stderr "usage: tclsh scripts/jitter.tcl ?-code N? ?-reuse?"
            return 2
        }
    }
    set t0 [clock seconds]
    set dir [ds::workdir jitter]
    set core [file join $dir core_jit.spice]
    set rw [rewire [ds::path $ds::extracted] $core]
    set closure [dict get $rw closure]
    set class [dict get $rw class]
    puts "rewired core: [dict size $class] devices; ring closure [join $closure { }]"

    # ---- 1. closed ring: code, f0, K's, operating point, slews (-reuse:
    # those of the last run, build/ds/jitter/closed.tcl, when its netlist is
    # the same)
    set saved [file join $dir closed.tcl]
    if {$reuse && [file exists $saved]} {
        source $saved
        if {[dict get $closed netlist] ne [ds::core_id] || ($code ne "" && $code != [dict get $closed code])} {
            error "jitter: -reuse, but $saved is of another netlist or code"
        }
        dict with closed {}
        dict set cpu closed [dict get $closed cpu_s]
        puts "closed ring: reused $saved"
    } else {
    set body ""
    dict for {j net} $closure {append body "vk[string tolower $j] [string tolower $j] $net 0\n"}
    append body "vsup vdd_src 0 {vdd}\n.ic v(op)=0.2\n"
    deck [file join $dir closed.sp] "tupclk jitter: closed ring (scripts/jitter.tcl)" 1 $body
    session [file join $dir closed.sp] jitter
    ::ngpipe::cmd "option temp=27"
    set codesrc "-code"
    if {$code eq ""} {
        set res [ds::path build/ds/corner_tt/result.tcl]
        if {[file exists $res]} {
            source $res
            set code [dict get $result code]
            set codesrc "trimmed code of the datasheet run (build/ds/corner_tt, [dict get $result date])"
        } else {
            puts "SAR trim at tt, 27 C, 1.8 V:"
            set code [trim]
            set codesrc "SAR trim here"
        }
    }
    puts "code $code ($codesrc)"
    set f0 [expr {[fpoint $code] * 1e6}]
    set K {}
    foreach src {vjc vjb vjr} {
        ::ngpipe::cmd "alter $src dc=$delta"
        set fp [fpoint $code]
        ::ngpipe::cmd "alter $src dc=-$delta"
        set fm [fpoint $code]
        ::ngpipe::cmd "alter $src dc=0"
        dict set K $src [expr {($fp - $fm) * 1e6 / (2 * $delta)}]
        puts [format "  %s: df/dV = %.4g Hz/V (%.3f %%/10 mV)" $src [dict get $K $src] \
            [expr {100.0 * [dict get $K $src] * 0.01 / $f0}]]
    }
    ::ngpipe::cmd "op"
    set m218 ""
    regexp -line -nocase {^(X\S+) VCOMP VCOMP VSS VSS sky130_fd_pr__nfet_01v8 } [ds::read $core] -> m218
    set m218 [string tolower $m218]
    if {$m218 eq ""} {error "jitter: M218 (VCOMP VCOMP VSS VSS) not found in the extraction"}
    set opn {v(op) v(on) v(a1p) v(a1n) v(a2p) v(a2n) v(vctrl) v(vbp) v(vref) v(vcomp) v(vsel) v(xldo.fb)}
    lappend opn v(xcore.xcomp_t$code) v(xcore.xring_x1_cs) v(xcore.xring_x2_cs) v(xcore.xring_x3_cs)
    lappend opn @m.xcore.$m218.msky130_fd_pr__nfet_01v8\[id\]
    foreach r {xr202 xr203} {
        lappend opn @r.xldo.$r.rbody\[resistance\] @r.xldo.$r.rhead\[resistance\]
    }
    set op {}
    foreach n $opn v [ds::getv {*}$opn] {dict set op $n $v}
    ::ngpipe::cmd "destroy all"
    set ico [dict get $op @m.xcore.$m218.msky130_fd_pr__nfet_01v8\[id\]]
    set r201 [expr {([dict get $op v(xcore.xcomp_t$code)] - [dict get $op v(vcomp)]) / $ico}]
    set r202 [expr {[dict get $op @r.xldo.xr202.rbody\[resistance\]] + [dict get $op @r.xldo.xr202.rhead\[resistance\]]}]
    set r203 [expr {[dict get $op @r.xldo.xr203.rbody\[resistance\]] + [dict get $op @r.xldo.xr203.rhead\[resistance\]]}]
    puts [format "operating point: ring nodes %.4f V (balanced), V_CTRL %.4f, VBP %.4f, V_ref %.4f V; I_CO %.3f uA, R201 %.0f ohm, R202 %.0f, R203 %.0f ohm" \
        [dict get $op v(op)] [dict get $op v(vctrl)] [dict get $op v(vbp)] [dict get $op v(vref)] \
        [expr {$ico * 1e6}] $r201 $r202 $r203]
    set sr [slews]
    done closed
    set closed [dict create netlist [ds::core_id] code $code codesrc $codesrc f0 $f0 K $K op $op \
        ico $ico r201 $r201 r202 $r202 r203 $r203 sr $sr cpu_s [dict get $cpu closed]]
    ds::write $saved [list set closed $closed]\n
    }

    set T0 [expr {1.0 / $f0}]
    set Kc [dict get $K vjc]
    set Kb [dict get $K vjb]
    set Kr [dict get $K vjr]

    # ---- 5a. is the kit's res_high_po noisy here?
    set rtext "res_high_po noise check (scripts/jitter.tcl)\n[ds::header tt][ds::read [ds::path benches/ds/res_noise.sp]]\n.end\n"
    ds::write [file join $dir res_noise.sp] $rtext
    session [file join $dir res_noise.sp] resnoise
    ::ngpipe::cmd "op"
    lassign [ds::getv @r.xra.rbody\[resistance\] @r.xra.rhead\[resistance\]] rb rh
    ::ngpipe::cmd "noise v(mid) vres dec 10 1k 1meg"
    lassign [ds::getv onoise_total] on
    done resnoise
    set rres [expr {$rb + $rh}]
    # the divider's middle sees the two resistors in parallel: 4kT R/2
    set expect [expr {sqrt(4 * $kT * $rres / 2.0 * 999e3)}]
    set ratio [expr {$on / $expect}]
    if {abs($ratio - 1) < 0.05} {
        set resnoisy 1
        set restext [format "res_high_po IS noisy in this ngspice and kit: .noise gives %.4g V over 1 kHz-1 MHz against 4kT R/2 = %.4g V (ratio %.3f); its 4kTR is in the .noise results and is not added again" $on $expect $ratio]
    } elseif {$ratio < 0.05} {
        set resnoisy 0
        set restext [format "res_high_po is noiseless in this ngspice and kit (ratio %.3f to 4kTR): 4kTR added by hand" $ratio]
    } else {
        error "jitter: res_high_po noise neither 4kTR nor zero (ratio $ratio)"
    }
    puts $restext

    # ---- 4. the ring's tails, gate-referred
    set tail [dict get $rw tail]
    set tl [split [regsub -all {\s+} [string trim $tail] " "] " "]
    lset tl 0 xmt
    for {set i 1} {$i <= 4} {incr i} {
        set n [lindex $tl $i]
        if {$n eq "VREF"} {lset tl $i s} elseif {$n eq "VBP"} {lset tl $i g} \
            elseif {[string match xring_x*_cs $n]} {lset tl $i d} else {error "jitter: tail line $tail"}
    }
    set tl [join $tl " "]
    set ttext "ring tail alone (scripts/jitter.tcl)\n[ds::header tt]"
    append ttext [format ".param vg=%.6f vs=%.6f vd=%.6f\n" [dict get $op v(vbp)] [dict get $op v(vref)] [dict get $op v(xcore.xring_x1_cs)]]
    append ttext [ds::read [ds::path benches/ds/jit_tail.sp]] [string trim $tl] "\n.end\n"
    ds::write [file join $dir tail.sp] $ttext
    session [file join $dir tail.sp] tail
    ::ngpipe::cmd "noise v(out) vin dec 10 [expr {$flo / 10}] [expr {$fhi * 2}]"
    set pl [spectra_plot]
    ::ngpipe::cmd "setplot $pl"
    set file [file join $dir tail_noise.txt]
    file delete $file
    ::ngpipe::cmd "wrdata $file inoise_spectrum"
    done tail
    lassign [meas::read_wrdata $file 0] tf tvg
    set stail {}
    foreach v $tvg {lappend stail [expr {$Kb * $Kb / 3.0 * $v * $v}]}

    # ---- 2. ring opened at each stage in turn: the stage's own noise
    # ---- 3. ring opened at every stage: the bias path (no stage amplifies
    #         another's noise into the bias nets through the opened chain)
    # Each contribution is kept as a spectrum: {freqs spectrum weight scale},
    # its period variance scale * int spectrum * weight over the band.
    set contrib {}
    set stage {}
    set hand {}
    set groups {}
    foreach k {1 2 3 all} {
        set body ""
        dict for {j net} $closure {
            set jn [string tolower $j]
            if {$k eq "all" || [string index $j 1] == $k} {
                # held at the closed ring's DC level of the net it closed on
                append body [format "vh%s %s 0 dc %.6f\n" $jn $jn [dict get $op v($net)]]
            } else {
                append body "vk$jn $jn $net 0\n"
            }
        }
        append body "vsup vdd_src 0 dc {vdd} ac 1\n"
        if {$k eq "all"} {
            append body [format "enf nf 0 poly(3) vctrlr 0 vbpr 0 vrefr 0 0 %.6g %.6g %.6g\n" $Kc $Kb $Kr]
            append body "ir201 xcore.xcomp_t$code vcomp dc 0 ac 0\n"
            append body "ir202 xldo.fb vref dc 0 ac 0\nir203 0 xldo.fb dc 0 ac 0\n"
        }
        set f [file join $dir open$k.sp]
        deck $f "tupclk jitter: ring opened at stage $k (scripts/jitter.tcl)" 0 $body
        session $f open$k
        ::ngpipe::cmd "option temp=27"
        set_code $code
        ::ngpipe::cmd "op"
        set chk {vctrl vbp vref op on a1p a1n a2p a2n}
        foreach n $chk v [ds::getv {*}[lmap n $chk {string cat v( $n )}]] {
            if {abs($v - [dict get $op v($n)]) > 1e-3} {
                error "jitter: opened at stage $k, $n at $v V, closed ring [dict get $op v($n)] V"
            }
        }
        ::ngpipe::cmd "destroy all"
        if {$k ne "all"} {
            lassign [dict get $outputs $k] p n
            ::ngpipe::cmd "noise v($p,$n) vsup dec 20 $flo $fhi"
            ::ngpipe::cmd "setplot [spectra_plot]"
            set file [file join $dir stage$k.txt]
            file delete $file
            ::ngpipe::cmd "wrdata $file onoise_spectrum"
            lassign [meas::read_wrdata $file 0] sf sv
            set s2 [lmap v $sv {expr {$v * $v}}]
            lassign [dict get $sr $k] srr srf
            set slew [expr {0.5 * ($srr + $srf)}]
            set rec [list $sf $s2 sin2 [expr {1.0 / $slew ** 2}]]
            dict set contrib "ring stage $k, differential (2 transitions)" $rec
            set sig [expr {sqrt([integrate $sf $s2 sin2 $T0] / 2.0)}]
            dict set stage $k [dict create slew $slew sigv $sig]
            puts [format "stage %d: differential noise %.3f mV rms a transition, slew %.3f V/ns: %.3f ps rms a period" \
                $k [expr {$sig * 1e3}] [expr {$slew * 1e-9}] [expr {sqrt([var $rec $T0]) * 1e12}]]
        } else {
            ::ngpipe::cmd "noise v(nf) vsup dec 10 $flo $fhi 1"
            ::ngpipe::cmd "setplot [spectra_plot]"
            ::ngpipe::cmd "set filetype=ascii"
            set raw [file join $dir bias_noise.raw]
            file delete $raw
            ::ngpipe::cmd "write $raw"
            set groups [bias_groups [read_raw $raw] $class]
            # the hand 4kT/R of R201 and the divider, from .ac transfers
            foreach {src r what} [list ir201 $r201 R201 ir202 $r202 R202 ir203 $r203 R203] {
                ::ngpipe::cmd "alter $src acmag=1"
                ::ngpipe::cmd "ac dec 10 $flo $fhi"
                set file [file join $dir tr_$src.txt]
                file delete $file
                ::ngpipe::cmd "wrdata $file mag(v(nf))"
                ::ngpipe::cmd "destroy all"
                ::ngpipe::cmd "alter $src acmag=0"
                lassign [meas::read_wrdata $file 0] af am
                set sp [lmap h $am {expr {4 * $kT / $r * $h * $h}}]
                dict set hand $what [list $af $sp sinc2 [expr {1.0 / $f0 ** 4}]]
            }
        }
        done open$k
    }
    dict set contrib "ring tails, common mode (3 tails)" [list $tf $stail sinc2 [expr {1.0 / $f0 ** 4}]]
    set label {
        reference   "bias path: reference (bmref, its resistors)"
        ldo         "bias path: LDO amplifier and pass device"
        ldo_divider "bias path: LDO divider R202, R203"
        comp        "bias path: compensation cell (M218, switches)"
        R201        "bias path: R201 (res_high_po)"
        replica     "bias path: replica bias"
        ring_bias   "bias path: ring devices (their own nodes)"
        tmux        "bias path: test mux"
        d2s         "converter devices, on the bias nets"
        bench       "bench: pin and supply resistors"
    }
    set bfreqs [dict get $groups _freqs]
    dict for {g name} $label {
        if {[dict exists $groups $g]} {
            dict set contrib $name [list $bfreqs [dict get $groups $g] sinc2 [expr {1.0 / $f0 ** 4}]]
        }
    }
    if {!$resnoisy} {
        foreach w {R201 R202 R203} {dict set contrib "$w 4kTR added by hand" [dict get $hand $w]}
    }
    # ---- the sum, over the band and with higher lower ends
    set rows {}
    set total 0.0
    dict for {name rec} $contrib {
        set v [var $rec $T0]
        lappend rows [list $name $v]
        set total [expr {$total + $v}]
    }
    set jit [expr {sqrt($total)}]
    set bands {}
    set flo0 $flo
    foreach lo {1e4 1e5 1e6} {
        set flo $lo
        set t 0.0
        set tb 0.0
        dict for {name rec} $contrib {
            set v [var $rec $T0]
            set t [expr {$t + $v}]
            if {[string match "bias path*" $name] || [string match "ring tails*" $name]} {set tb [expr {$tb + $v}]}
        }
        lappend bands [format "from %.0e Hz: %.2f ps (bias path and tails %.2f ps)" $lo [expr {sqrt($t) * 1e12}] [expr {sqrt($tb) * 1e12}]]
    }
    set flo $flo0
    set bias_in_nf [var [list $bfreqs [dict get $groups _total] sinc2 [expr {1.0 / $f0 ** 4}]] $T0]

    set cost {}
    set cpu_all 0.0
    dict for {tag s} $cpu {
        lappend cost [format "%s %.1f" $tag [expr {$s / 60.0}]]
        set cpu_all [expr {$cpu_all + $s}]
    }

    set fb [expr {1.0 / $f0 ** 4}]
    set hv {}
    foreach w {R201 R202 R203} {dict set hv $w [expr {sqrt([var [dict get $hand $w] $T0]) * 1e12}]}
    set nv {}
    foreach g {R201 ldo_divider} {
        dict set nv $g [expr {[dict exists $groups $g] ? sqrt([var [list $bfreqs [dict get $groups $g] sinc2 $fb] $T0]) * 1e12 : 0.0}]
    }
    set text "# doc/ds_jitter.txt: period jitter of CLK_OUT, an ESTIMATE from .noise (not a measured or transient-noise figure)\n"
    append text "# made by: scripts/jitter.tcl (make jitter), decks benches/ds/jit_ip.spice, jit_tail.sp, res_noise.sp\n"
    append text "# corner: tt, 27 C, 1.8 V, trim code $code ($codesrc)\n"
    append text "# netlist: [ds::core_id], reduced, rewired into build/ds/jitter/core_jit.spice (the ring's bias nets split by 0 V sources, its stages' input gates and inner nodes brought out; nothing else changed); bmref, ldo, tmux, d2s schematic with the estimated wire loads; models scripts/kit_header.tcl tt, reltol 1e-4\n"
    append text "# run: [ds::stamp]\n"
    append text [format "# cost: %.1f CPU minutes (%s)\n" [expr {$cpu_all / 60.0}] [join $cost {, }]]
    append text "# method (ngspice has no periodic noise analysis; its devices are silent in transient):\n"
    append text "#   ring: opened at each stage in turn, that stage's inputs held at the ring's DC balance (its crossing); .noise of its differential\n"
    append text "#     output (its own devices; the next stage and the extracted wires as load) over its differential slew at the crossing\n"
    append text "#     (closed-ring transient, 20 ps steps), weighted 4 sin^2(pi f T0/2): the stage's rising and falling transitions in a period,\n"
    append text "#     six for the ring (white noise: 2 sigma_v^2/slew^2 a stage; slow noise moves the duty, not the period)\n"
    append text "#   bias path: ring opened at every stage; .noise of f_n = K_c V_CTRL + K_b VBP + K_r V_ref on the ring's own nets (K: +-5 mV\n"
    append text "#     steps of each with the ring closed), split by device into blocks, weighted sinc^2(pi f T0)/f0^4 (a period's mean frequency)\n"
    append text "#   tails: each tail's gate-referred noise (jit_tail.sp) times K_b/3, three tails, weighted as the bias path\n"
    append text "#   band [format %.0e $flo]-[format %.0e $fhi] Hz (a 1 ms observation); contributions independent, summed in power\n"
    append text "#   not included: the converter's (d2s) own edge noise, the ring loads' common-mode noise, supply noise (ideal supply)\n"
    append text "# $restext\n"
    append text [format "# R201 %.0f ohm (I_CO %.3f uA), R202 %.0f, R203 %.0f ohm; 4kTR by hand through each one's .ac transfer (unit current across it): R201 %.4f, R202 %.4f, R203 %.4f ps rms%s\n" \
        $r201 [expr {$ico * 1e6}] $r202 $r203 [dict get $hv R201] [dict get $hv R202] [dict get $hv R203] \
        [expr {$resnoisy ? [format "; .noise's own: R201 %.4f, R202 with R203 %.4f ps (the hand values are a check, not added)" \
            [dict get $nv R201] [dict get $nv ldo_divider]] : " (added)"}]]
    append text [format "# f0 %.4f MHz (T0 %.3f ns); ring alone: K_c %.4g, K_b %.4g, K_r %.4g Hz/V (%.2f, %.2f, %.2f %%/10 mV); CLK_OUT slew %.2f V/ns\n" \
        [expr {$f0 / 1e6}] [expr {$T0 * 1e9}] $Kc $Kb $Kr [expr {$Kc / $f0 * 1}] [expr {$Kb / $f0 * 1}] [expr {$Kr / $f0 * 1}] [expr {[dict get $sr clk] * 1e-9}]]
    dict for {k st} $stage {
        append text [format "# stage %d: differential slew %.3f V/ns at the crossing, noise %.3f mV rms a transition\n" $k \
            [expr {[dict get $st slew] * 1e-9}] [expr {[dict get $st sigv] * 1e3}]]
    }
    append text "# the total with a higher lower end of the band (shorter observation): [join $bands {; }]\n"
    append text "# contribution                                          ps rms  share of variance\n"
    foreach r $rows {
        lassign $r name v
        append text [format "%-52s %8.3f  %6.2f %%\n" $name [expr {sqrt($v) * 1e12}] [expr {100.0 * $v / $total}]]
    }
    append text [format "%-52s %8.3f  (%.0f ppm of the period)\n" "TOTAL period jitter, rms (ESTIMATE)" [expr {$jit * 1e12}] [expr {$jit / $T0 * 1e6}]]
    ds::write [ds::path doc/ds_jitter.txt] $text
    puts $text
    puts [format "jitter: %.1f minutes of wall time" [expr {([clock seconds] - $t0) / 60.0}]]
    return 0
}

# jit::bias_groups RAW CLASS: the spectrum of f_n split by device into
# blocks (power densities, Hz^2/Hz); keys _freqs and _total (the whole
# spectrum). The device totals must add up to the whole.
proc ::jit::bias_groups {raw class} {
    set freqs [dict get $raw frequency]
    set names [dict keys $raw]
    set have [dict create]
    foreach n $names {dict set have $n 1}
    set sums {}
    foreach n $names {
        if {![string match onoise* $n] || $n eq "onoise_spectrum"} continue
        # a generator's own part (.id, _thermal, ...) when its parent is listed
        if {[regexp {^(.*)[._][^._]+$} $n -> parent] && [dict exists $have $parent]} continue
        regsub {^onoise[._]} $n "" dev
        set g [group_of $dev $class]
        set v [dict get $raw $n]
        if {![dict exists $sums $g]} {dict set sums $g [lmap x $v {expr {0.0}}]}
        dict set sums $g [lmap a [dict get $sums $g] x $v {expr {$a + $x * $x}}]
    }
    set tot [lmap x [dict get $raw onoise_spectrum] {expr {$x * $x}}]
    set check [lmap x $tot {expr {0.0}}]
    dict for {g sp} $sums {
        set check [lmap a $check b $sp {expr {$a + $b}}]
    }
    foreach a $check b $tot {
        if {$b > 0 && abs($a - $b) > 0.01 * $b} {
            error "jitter: the device spectra add up to $a, not the total $b"
        }
    }
    dict set sums _freqs $freqs
    dict set sums _total $tot
    return $sums
}

# jit::var REC T0: the period variance (s^2) of a contribution
# {freqs spectrum weight scale} over the band.
proc ::jit::var {rec T0} {
    lassign $rec f s w k
    return [expr {$k * [integrate $f $s $w $T0]}]
}

proc ::jit::getdef {d k} {
    return [expr {[dict exists $d $k] ? [dict get $d $k] : 0.0}]
}

# jit::group_of DEV CLASS: the block of a noise generator's device name.
# (any device letter: m, r, and the d of a resistor's well diode)
proc ::jit::group_of {dev class} {
    set dev [string tolower $dev]
    if {[regexp {^[a-z]\.xbm\.} $dev]} {return reference}
    if {[regexp {^r\.xldo\.xr20[23]\.} $dev]} {return ldo_divider}
    if {[regexp {^[a-z]\.xldo\.} $dev]} {return ldo}
    if {[regexp {^[a-z]\.xmux\.} $dev]} {return tmux}
    if {[regexp {^[a-z]\.xd2s\.} $dev]} {return d2s}
    if {[regexp {^[a-z]\.xcore\.(xr\d+)\.} $dev -> d]} {
        if {![dict exists $class $d]} {error "jitter: no block for core device $d"}
        set c [dict get $class $d]
        return [expr {$c eq "ring" ? "ring_bias" : $c}]
    }
    return bench
}

# run only as a script (tests/ds.test sources the procs without running)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::jit::main $argv]
}

# model.tcl: the real-number model's bench (rows model, long_gate). At the
# corner's process (signoff's header) and supply ($SIGNOFF_VDD):
#  a. block runs, no cache:
#     - the reference and LDO with the IP's own load (benches/ldo_load.spice
#       at code 32): V_ref at -40/27/85 C x 1.62/1.8/1.98 V (operating points);
#     - the core (its extraction) with VREF forced through 0.1 Ohm at V_ref of
#       27 C and the corner's supply, IB from the reference: V_COMP at codes
#       0, 8, ..., 56, 63 at -40/27/85 C, and at code 32, 27 C with VREF
#       10 mV either side (operating points);
#     - the same deck in force mode: VSEL forced through 1 kOhm, VREF at
#       V_ref of that temperature, outputs loaded by the converter (CLK_OUT
#       50 fF) and the top level's wire loads, from the operating point with
#       a small offset on one ring node; two or three VSEL points around the
#       50 MHz point at 27 C, two around V_COMP's value at -40 and 85 C;
#       frequency of CLK_OUT over the settled window as the trim bench
#       measures it (benches/lib/ipsweep.tcl's settings);
#  b. the fit (meas/fit.tcl): V_ref linear in VDD and quadratic in T;
#     V_COMP quadratic in the code at 27 C, a code-dependent linear and
#     quadratic temperature term, and V_ref's share; the ring's ln f linear
#     in VSEL at each temperature, its 50 MHz point VN(T) and slope G(T)
#     quadratic in T through the three temperatures. Written to
#     $SIGNOFF_DIR/tupclk_model_fit.svh, which model/tupclk_model.sv reads
#     under +define+TUPCLK_MODEL_FIT;
#  c. Icarus (tb/tupclk_model_tb.sv): the law at every code at 27 C, 1.8 V;
#     the trimmed code is the one nearest 50 MHz;
#  d. the whole IP (spice/tupclk.spice, normal mode, that code) at -40, 0,
#     27, 50 and 85 C at the corner's supply, one ngspice session
#     (benches/lib/ipsweep.tcl, as the trim bench);
#  e. the model's CLK_OUT frequency in Icarus at the same points:
#     err_pct = model minus transistors, % of transistors, each temperature;
#  f. the counter (rtl/tupclk_counter.sv) on the 1024-cycle gate driven by
#     the model's clock at -40/27/85 C, three START phases each:
#     long_err_counts = COUNT - f_hz x 1024 / 10 MHz.
# Any failed simulation, settling check, fit or parse ends the bench with an
# error (exit 1) before a figure is printed.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here lib ipsweep.tcl]
source [file join $root meas fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_SEED} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set; run this bench through signoff"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vddc $env(SIGNOFF_VDD)
set t_start [clock milliseconds]
set ftarget 50.0e6
set gguess 8.5
puts [format "model bench: corner %s (process %s, %s V, %s C, seed %s)" \
    $corner $env(SIGNOFF_PROCESS) $vddc $env(SIGNOFF_TEMP) \
    [expr {$env(SIGNOFF_SEED) eq "" ? "none" : $env(SIGNOFF_SEED)}]]

proc stage {text} {
    puts [format "== %s (%.1f s)" $text [expr {([clock milliseconds] - $::t_start) / 1000.0}]]
    flush stdout
}

# value LINES NAME: the number ngspice printed as "NAME = number".
proc value {lines name} {
    foreach line $lines {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> n v] && [string equal -nocase $n $name]} {
            if {![string is double -strict $v]} {error "model: $name is not a number: $v"}
            return $v
        }
    }
    error "model: ngspice printed no $name"
}

# set_code CODE VDD: the trim pins' sources (benches/trim_pins.spice).
proc set_code {code vdd} {
    for {set k 0} {$k < 6} {incr k} {
        ::ngpipe::cmd "alter vt$k dc=[expr {(($code >> $k) & 1) * $vdd}]"
    }
}

# op_value NODE LO HI: an operating point and one node's voltage, which must
# lie within LO..HI (a point that is not the circuit's fails).
proc op_value {node lo hi} {
    ::ngpipe::cmd "op"
    set v [value [::ngpipe::cmd "print v($node)"] v($node)]
    ::ngpipe::cmd "destroy all"
    if {$v < $lo || $v > $hi} {error "model: operating point gives $node = $v V, outside $lo..$hi V"}
    return $v
}

# ------------------------------------------------------------------ a: V_ref
stage "a. reference and LDO: V_ref, operating points"
set deck [file join $dir ref.sp]
set fh [open $deck w]
puts $fh "tupclk model bench: reference and LDO with the IP's own load"
puts $fh ".options klu"
puts $fh ".include $env(SIGNOFF_HEADER)"
puts $fh ".include $env(SIGNOFF_NETLIST)"
puts $fh ".param code=32"
puts $fh "vsup vsup 0 {vdd}"
puts $fh "rsup vsup vdd 0.5"
puts $fh "xref vdd 0 vbg ibldo ibrep tupclk_bmref"
puts $fh "xldo vdd 0 vbg ibldo vref tupclk_ldo"
puts $fh ".include [file join $root benches ldo_load.spice]"
puts $fh ".end"
close $fh
::ngpipe::open_session $deck [file join $dir ref.log] model
set vref {}
set rows {}
set ys {}
# the supply's ends and middle, and the corner's supply if it is none of them
set supplies [lsort -real -unique [list 1.62 1.8 1.98 [expr {double($vddc)}]]]
foreach t {-40 27 85} {
    ::ngpipe::cmd "option temp=$t"
    foreach v $supplies {
        ::ngpipe::cmd "alter vsup dc=$v"
        set_code 32 $v
        set r [op_value vref 1.1 1.5]
        dict set vref $t $v $r
        lappend rows [list 1.0 [expr {$t - 27.0}] [expr {($t - 27.0) ** 2}] [expr {$v - 1.8}]]
        lappend ys $r
        puts [format "  V_ref at %4d C, %.2f V: %.6f V" $t $v $r]
    }
}
::ngpipe::close_session
lassign [fit::lsq $rows $ys] VR0 VR1 VR2 VRV
set res [fit::max_residual $rows $ys [list $VR0 $VR1 $VR2 $VRV]]
puts [format "  V_ref(T, VDD): %.6f %+.4e dT %+.4e dT^2 %+.5f (VDD - 1.8); worst residual %+.3f mV" \
    $VR0 $VR1 $VR2 $VRV [expr {$res * 1e3}]]
# V_ref by the law (the force-mode runs take it at the corner's supply), and
# the cell runs' V_ref (27 C, the corner's supply; measured, not fitted)
proc vref_law {t v} {
    expr {$::VR0 + $::VR1 * ($t - 27.0) + $::VR2 * ($t - 27.0) ** 2 + $::VRV * ($v - 1.8)}
}
set vrn [dict get $vref 27 [expr {double($vddc)}]]

# ------------------------------------------------------- a: core block runs
stage "a. core: V_COMP(T, code, V_ref) at VREF $vrn V, operating points"
set deck [file join $dir core.sp]
set fh [open $deck w]
puts $fh "tupclk model bench: the core with VREF forced (and VSEL in force mode)"
puts $fh ".options klu"
puts $fh ".include $env(SIGNOFF_HEADER)"
puts $fh ".include $env(SIGNOFF_NETLIST)"
puts $fh ".param code=32"
puts $fh "vsup vdd 0 {vdd}"
puts $fh "* VREF forced through 0.1 Ohm (20 uV at the core's 0.2 mA), with the top"
puts $fh "* level's wire load"
puts $fh "vrefs vrefs 0 $vrn"
puts $fh "rref vrefs vref 0.1"
puts $fh "cw_vref vref 0 60f"
puts $fh "* force mode: VSEL from a bench source through 1 kOhm (ATEST through the"
puts $fh "* test mux in the IP); V_COMP drives only its wire"
puts $fh "vsels vsels 0 0.75"
puts $fh "rsel vsels vsel 1k"
puts $fh "cw_vsel vsel 0 20f"
puts $fh "cw_vcomp vcomp 0 20f"
puts $fh "* IB_REP from the reference itself; its IB_LDO into a copy of the LDO's"
puts $fh "* input diode (nfet_01v8 10/1)"
puts $fh "xref vdd 0 vbg ibldo ibrep tupclk_bmref"
puts $fh "xibl ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
puts $fh "cw_vbg vbg 0 10f"
puts $fh ".include [file join $root benches trim_pins.spice]"
puts $fh "xcore vref 0 t5 t4 t3 t2 t1 t0 vcomp vsel ibrep op on vctrl vbp vdd tupclk_core"
puts $fh "* the converter on the ring's outputs, as in the IP"
puts $fh "cw_op op 0 10f"
puts $fh "cw_on on 0 10f"
puts $fh "xd2s vdd 0 op on clk tupclk_d2s"
puts $fh "cclk clk 0 50f"
puts $fh ".ic v(op)=0.2"
puts $fh ".end"
close $fh
::ngpipe::open_session $deck [file join $dir core.log] model
set codes {0 8 16 24 32 40 48 56 63}
set vcomp {}
foreach t {27 -40 85} {
    ::ngpipe::cmd "option temp=$t"
    foreach c $codes {
        set_code $c $vddc
        dict set vcomp $t $c [op_value vcomp 0.4 1.2]
    }
    puts [format "  V_COMP at %4d C, codes %s: %s V" $t [join $codes /] \
        [join [lmap c $codes {format %.5f [dict get $vcomp $t $c]}] /]]
}
# V_ref's share at code 32, 27 C
::ngpipe::cmd "option temp=27"
set_code 32 $vddc
set vk {}
foreach dv {0.01 -0.01} {
    ::ngpipe::cmd "alter vrefs dc=[expr {$vrn + $dv}]"
    lappend vk [op_value vcomp 0.4 1.2]
}
::ngpipe::cmd "alter vrefs dc=$vrn"
set KR [expr {([lindex $vk 0] - [lindex $vk 1]) / 0.02}]
# the cell's law: quadratic in the code at 27 C
set xs [lmap c $codes {expr {$c - 32.0}}]
set y27 [lmap c $codes {dict get $vcomp 27 $c}]
lassign [fit::polyfit $xs $y27 2] VC0 VC1 VC2
set res27 [fit::max_residual [lmap x $xs {list 1.0 $x [expr {$x * $x}]}] $y27 [list $VC0 $VC1 $VC2]]
# its temperature terms: (TC1 + TC1X x) dT + (TC2 + TC2X x) dT^2
set rows {}
set ys {}
foreach t {-40 85} {
    set dt [expr {$t - 27.0}]
    foreach c $codes x $xs {
        lappend rows [list $dt [expr {$x * $dt}] [expr {$dt * $dt}] [expr {$x * $dt * $dt}]]
        lappend ys [expr {[dict get $vcomp $t $c] - [dict get $vcomp 27 $c]}]
    }
}
lassign [fit::lsq $rows $ys] TC1 TC1X TC2 TC2X
set rest [fit::max_residual $rows $ys [list $TC1 $TC1X $TC2 $TC2X]]
puts [format "  V_COMP(T, code, V_ref): %.6f %+.4e x %+.4e x^2 + (%+.4e %+.4e x) dT + (%+.4e %+.4e x) dT^2 + %.4f (V_ref - %.6f)" \
    $VC0 $VC1 $VC2 $TC1 $TC1X $TC2 $TC2X $KR $vrn]
puts [format "  worst residual %+.3f mV at 27 C, %+.3f mV of the temperature terms" \
    [expr {$res27 * 1e3}] [expr {$rest * 1e3}]]
proc vcomp_law {t code vr} {
    set x [expr {$code - 32.0}]
    set dt [expr {$t - 27.0}]
    expr {$::VC0 + $::VC1 * $x + $::VC2 * $x * $x + ($::TC1 + $::TC1X * $x) * $dt
          + ($::TC2 + $::TC2X * $x) * $dt * $dt + $::KR * ($vr - $::vrn)}
}

# ring_point TEMP VSEL VREF: one force-mode transient; dict f (Hz), vctrl.
# The measurement of ipsweep::point (settled window, whole periods of
# CLK_OUT at VDD/2, V_CTRL's per-period means within the tolerance).
proc ring_point {temp vsel vr} {
    global dir vddc
    ::ngpipe::cmd "alter vrefs dc=$vr"
    ::ngpipe::cmd "alter vsels dc=$vsel"
    ::ngpipe::cmd "option temp=$temp"
    set t0 [clock milliseconds]
    ::ngpipe::cmd "tran $::ipsweep::step $::ipsweep::tstop"
    set file [file join $dir ring_point.txt]
    file delete $file
    ::ngpipe::cmd "wrdata $file v(clk) v(vctrl)"
    ::ngpipe::cmd "destroy all"
    lassign [meas::read_wrdata $file 0] t clk
    lassign [meas::read_wrdata $file 1] - vctrl
    set from [expr {[lindex $t end] - $::ipsweep::window}]
    set half [expr {$vddc / 2.0}]
    set edges [meas::crossings $t $clk $half rise]
    lassign [meas::cycle_means $t $vctrl $edges] mids means
    set settled [meas::settled_after $mids $means $::ipsweep::tol [expr {$::ipsweep::window - 40e-9}]]
    set f [expr {[meas::freq_mhz $t $clk $half $from] * 1e6}]
    puts [format "  force mode %4g C, VSEL %.5f V, VREF %.6f V: %.4f MHz, V_CTRL %.5f V settled at %.2f us (%.1f s)" \
        $temp $vsel $vr [expr {$f / 1e6}] [lindex $means end] [expr {$settled * 1e6}] \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    flush stdout
    return [dict create vsel $vsel f $f vctrl [lindex $means end]]
}

# ring_line POINTS: {vn g} of ln f = ln FN + g (VSEL - vn) through the two
# points nearest the 50 MHz point.
proc ring_line {pts} {
    set s [lsort -real -index 1 [lmap p $pts {list $p [expr {abs(log([dict get $p f] / $::ftarget))}]}]]
    set two [lrange [lmap q $s {lindex $q 0}] 0 1]
    lassign [fit::linfit [lmap p $two {dict get $p vsel}] [lmap p $two {expr {log([dict get $p f])}}]] a b
    if {$b <= 0} {error "model: ln f does not rise with VSEL ($b /V)"}
    return [list [fit::cross $a $b [expr {log($::ftarget)}]] $b]
}

stage "a. core in force mode: the ring's f(VSEL, T)"
set ring {}
# 27 C: start at V_COMP of code 32, then step towards 50 MHz (at least 6 mV,
# so that the two points give the slope); a third point if the 50 MHz point
# lies more than 3 mV outside the two
set vr27 [vref_law 27 $vddc]
set v1 [format %.5f [vcomp_law 27 32 $vr27]]
set p1 [ring_point 27 $v1 $vr27]
set dv [expr {log($ftarget / [dict get $p1 f]) / $gguess}]
if {abs($dv) < 0.006} {set dv [expr {$dv < 0 ? -0.006 : 0.006}]}
if {abs($dv) > 0.06} {error "model: 27 C point at VSEL $v1 V runs at [dict get $p1 f] Hz, too far from 50 MHz"}
set pts [list $p1 [ring_point 27 [format %.5f [expr {$v1 + $dv}]] $vr27]]
lassign [ring_line $pts] vn g
set lo [tcl::mathfunc::min {*}[lmap p $pts {dict get $p vsel}]]
set hi [tcl::mathfunc::max {*}[lmap p $pts {dict get $p vsel}]]
if {$vn < $lo - 0.003 || $vn > $hi + 0.003} {
    lappend pts [ring_point 27 [format %.5f $vn] $vr27]
    lassign [ring_line $pts] vn g
}
dict set ring 27 [list $vn $g]
# the code whose V_COMP at 27 C, 1.8 V lies nearest that point
set code_est 0
set best 1e9
for {set c 0} {$c < 64} {incr c} {
    set d [expr {abs([vcomp_law 27 $c [vref_law 27 1.8]] - $vn)}]
    if {$d < $best} {set best $d; set code_est $c}
}
puts [format "  27 C: 50 MHz at VSEL %.5f V, dln f/dVSEL %.3f /V; nearest code about %d" $vn $g $code_est]
foreach t {-40 85} {
    set vrt [vref_law $t $vddc]
    set vc [vcomp_law $t $code_est $vrt]
    set pts {}
    foreach dv {-0.005 0.005} {
        lappend pts [ring_point $t [format %.5f [expr {$vc + $dv}]] $vrt]
    }
    dict set ring $t [ring_line $pts]
    puts [format "  %d C: 50 MHz at VSEL %.5f V, dln f/dVSEL %.3f /V" $t {*}[dict get $ring $t]]
}

# ---------------------------------------------------------------- b: fit
stage "b. fit"
set rows [lmap t {-40 27 85} {list 1.0 [expr {$t - 27.0}] [expr {($t - 27.0) ** 2}]}]
lassign [fit::lsq $rows [lmap t {-40 27 85} {lindex [dict get $ring $t] 0}]] VN0 VN1 VN2
lassign [fit::lsq $rows [lmap t {-40 27 85} {lindex [dict get $ring $t] 1}]] G0 G1 G2
puts [format "  ring: f is 50 MHz exp(G (V_CTRL - VN)); VN(T): %.6f %+.4e dT %+.4e dT^2 V; G(T): %.4f %+.4e dT %+.4e dT^2 /V" \
    $VN0 $VN1 $VN2 $G0 $G1 $G2]
set consts [list \
    VR0 $VR0 "V_ref at 27 C, 1.8 V (V)" \
    VR1 $VR1 "V/K" \
    VR2 $VR2 "V/K^2" \
    VRV $VRV "V/V (LDO line sensitivity)" \
    VRN $vrn "V_ref of the cell's runs (V)" \
    VC0 $VC0 "V_COMP at code 32, 27 C (V)" \
    VC1 $VC1 "V per code" \
    VC2 $VC2 "V per code^2" \
    TC1 $TC1 "V/K at code 32" \
    TC1X $TC1X "V/K per code" \
    TC2 $TC2 "V/K^2 at code 32" \
    TC2X $TC2X "V/K^2 per code" \
    KR $KR "dV_COMP/dV_ref" \
    FN $ftarget "the ring's reference frequency (Hz)" \
    VN0 $VN0 "V_CTRL for FN at 27 C (V)" \
    VN1 $VN1 "V/K" \
    VN2 $VN2 "V/K^2" \
    G0 $G0 "1/V at 27 C" \
    G1 $G1 "1/V/K" \
    G2 $G2 "1/V/K^2"]
set svh [file join $dir tupclk_model_fit.svh]
set fh [open $svh w]
puts $fh "// tupclk_model_fit.svh: the model's constants fitted by benches/model.tcl"
puts $fh "// at corner $corner (process $env(SIGNOFF_PROCESS), $vddc V), from its block runs"
foreach {n v about} $consts {
    puts $fh [format "    parameter real %-4s = %.10e;  // %s" $n $v $about]
}
close $fh
foreach {n v about} $consts {
    puts [format "  %-4s %-12.6g %s" $n $v $about]
}

# ------------------------------------------------------ c, e, f: Icarus
stage "c, e, f. the model in Icarus"
set vvp [file join $dir tupclk_model_tb.vvp]
exec iverilog -g2012 -DTUPCLK_MODEL_FIT -I $dir -o $vvp \
    [file join $root tb tupclk_model_tb.sv] [file join $root model tupclk_model.sv] \
    [file join $root rtl tupclk_counter.sv] 2>@1
set log [exec vvp -n $vvp +vdd=$vddc]
set fo [open [file join $dir icarus.log] w]
puts $fo $log
close $fo
if {[regexp -line {^ERROR.*$} $log err] || ![regexp -line {^end$} $log]} {
    error "model: the Icarus run did not complete: [expr {[info exists err] ? $err : {no end line}}]"
}
if {![regexp -line {^trim code (\d+) f_hz (\S+)$} $log -> code ftrim]} {
    error "model: Icarus printed no trimmed code"
}
if {[llength [regexp -all -line -inline {^law code} $log]] != 64} {
    error "model: Icarus printed the law at [llength [regexp -all -line -inline {^law code} $log]] codes, not 64"
}
set fmodel {}
foreach {- t fh fc} [regexp -all -line -inline {^clock temp (\S+) f_hz (\S+) f_clk (\S+)$} $log] {
    fit::numbers [list $t $fh $fc] "an Icarus clock line"
    if {abs($fc - $fh) > 1e-6 * $fh} {
        error "model: the model's clock runs at $fc Hz where its law gives $fh Hz at $t C"
    }
    dict set fmodel [expr {round($t)}] $fc
}
set counts [regexp -all -line -inline {^count temp (\S+) phase (\S+) code (\d+) f_hz (\S+) cycles (\d+)$} $log]
if {[dict size $fmodel] != 5 || [llength $counts] != 9 * 6} {
    error "model: Icarus printed [dict size $fmodel] clock lines and [expr {[llength $counts] / 6}] counts, not 5 and 9"
}
puts [format "  trimmed code %d: the law gives %.4f MHz at 27 C, 1.8 V" $code [expr {$ftrim / 1e6}]]

# the cell's law against its transistors at the trimmed code
foreach t {-40 27 85} {
    ::ngpipe::cmd "option temp=$t"
    set_code $code $vddc
    set v [op_value vcomp 0.4 1.2]
    puts [format "  V_COMP at code %d, %d C: %.5f V, the law %.5f V (%+.3f mV)" $code $t $v \
        [vcomp_law $t $code $vrn] [expr {([vcomp_law $t $code $vrn] - $v) * 1e3}]]
}
::ngpipe::close_session

# --------------------------------------------------- d: whole IP, transistors
stage "d. whole IP at code $code, $vddc V"
ipsweep::start
set ftr {}
set ipv {}
foreach t {-40 0 27 50 85} {
    set p [ipsweep::point $t $vddc $code]
    dict set ftr $t [expr {[dict get $p f_mhz] * 1e6}]
    dict set ipv $t [list [dict get $p vsel] [dict get $p vref]]
}
ipsweep::close_session

# ---------------------------------------------------------------- figures
stage "e. model against transistors"
foreach t {-40 0 27 50 85} {
    set fm [dict get $fmodel $t]
    set ft [dict get $ftr $t]
    # where a difference comes from: the cell's law against the IP's VSEL
    # (V_COMP through the test mux), and the ring's law at that VSEL
    lassign [dict get $ipv $t] vs vr
    set dt [expr {$t - 27.0}]
    set fr [expr {$ftarget * exp(($G0 + $G1 * $dt + $G2 * $dt * $dt) * ($vs - ($VN0 + $VN1 * $dt + $VN2 * $dt * $dt)))}]
    puts [format "  %3d C: model %.4f MHz, transistors %.4f MHz; the IP's VSEL %.5f V (the cell's law %+.3f mV), V_ref %.5f V (the law %+.3f mV); the ring's law at that VSEL %+.3f %%" \
        $t [expr {$fm / 1e6}] [expr {$ft / 1e6}] $vs [expr {([vcomp_law $t $code [vref_law $t $vddc]] - $vs) * 1e3}] \
        $vr [expr {([vref_law $t $vddc] - $vr) * 1e3}] [meas::deviation_pct $fr $ft]]
    puts [format "err_pct = %.4f" [meas::deviation_pct $fm $ft]]
}
stage "f. counter on the 1024-cycle gate, the model's clock"
foreach {- t ph n fh cyc} $counts {
    set exp [meas::count_expected $fh 1024 10.0e6]
    puts [format "  %5.1f C, START phase %.2f: code %d, f_hz x 1024 / 10 MHz %.3f (%d TCLK cycles)" $t $ph $n $exp $cyc]
    puts [format "long_err_counts = %.3f" [expr {$n - $exp}]]
}
# CPU time: this Tcl process and the ngspice, iverilog and vvp runs it
# waited for (Linux /proc; ticks of 1/100 s); information only
if {![catch {
    set fh [open /proc/[pid]/stat]
    set st [lrange [regsub {^.*\) } [read $fh] ""] 11 14]
    close $fh
}]} {
    puts [format "model bench: %.1f s wall, %.1f s CPU (%.1f s in ngspice and Icarus)" \
        [expr {([clock milliseconds] - $t_start) / 1000.0}] \
        [expr {([tcl::mathop::+ {*}$st]) / 100.0}] [expr {([lindex $st 2] + [lindex $st 3]) / 100.0}]]
}

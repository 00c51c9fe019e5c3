# ripple_lib.tcl: a sine on the supply of the whole IP, period by period
source [file join [file dirname [info script]] lib ipsweep.tcl]

namespace eval ::ripple {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Before the sine the run is settled as an ipsweep point is (V_CTRL's and
    # V_ref's per-period means within 0.1 mV over the last 0.25 us) and its
    # frequency read over that window. From the operating point the
    # regulator recovers from the ring's start and V_ref creeps by 0.08 mV
    # from 0.39 to 0.6 us at ss/-40/1.62 (its VBG filter), so the sine
    # starts at 0.9 us, not at the point's 0.45 us.
    variable start 0.9e-6
}

# deck
proc ::ripple::deck_text {header} {
    variable root
    variable start
    set text "tupclk ripple: whole IP, sine on the supply\n.options klu\n$header"
    append text ".param code=32 s1=0 s0=0\n"
    # The ripple source sits in series with the supply, behind the fixture's
    # 0.5 Ohm; at zero amplitude it leaves an ipsweep point unchanged.
    append text "vsup vdd_src vrip {vdd}\n"
    append text "vrip vrip 0 sin(0 0 1meg [format %.4g $start])\n"
    append text ".include [file join $root benches ip_fixture.spice]\n"
    append text ".ic v(xdut.op)=0.2\n.end\n"
    return $text
}

# run TEMP VDD CODE FREQ AMPLITUDE CYCLES FILE: the settled start, then
# CYCLES whole cycles of the sine (AMPLITUDE in V, half the peak to peak).
# Returns a dict: f_mhz (settled, before the sine), dev (every period inside
# the cycles against it, %), vdd_pp and vref_pp (peak to peak of their means
# over each clock period under the sine, so the clock's own ripple drops out).
proc ::ripple::run {temp vdd code freq amplitude cycles file} {
    variable start
    set cmd ::ngpipe::cmd
    if {$code < 0 || $code > 63 || $code != int($code)} {
        error "ripple: trim code $code is not 0-63"
    }
    if {!($freq > 0) || !($amplitude > 0) || $cycles < 1} {
        error "ripple: needs a frequency, an amplitude and at least one cycle"
    }
    $cmd "alter vsup dc=$vdd"
    for {set k 0} {$k < 6} {incr k} {
        $cmd "alter vt$k dc=[expr {(($code >> $k) & 1) * $vdd}]"
    }
    $cmd "alter vs1 dc=0"
    $cmd "alter vs0 dc=0"
    $cmd "option temp=$temp"
    $cmd "alter @vrip\[sin\] = \[ 0 $amplitude $freq $start \]"
    set stop [expr {$start + $cycles / double($freq)}]
    $cmd "tran $::ipsweep::step [format %.6g $stop]"
    file delete $file
    $cmd "wrdata $file v(clk) v(xdut.vctrl) v(xdut.vref) v(vdd)"
    $cmd "destroy all"
    $cmd "alter @vrip\[sin\] = \[ 0 0 $freq $start \]"
    lassign [meas::read_wrdata $file 0] t clk
    lassign [meas::read_wrdata $file 1] - vctrl
    lassign [meas::read_wrdata $file 2] - vref
    lassign [meas::read_wrdata $file 3] - vpin
    if {[lindex $t end] < $stop * (1 - 1e-6)} {
        error "ripple: the run ended at [lindex $t end], before $stop"
    }
    set half [expr {$vdd / 2.0}]

    # settled start
    set window $::ipsweep::window
    set before {}
    foreach e [meas::crossings $t $clk $half rise] {
        if {$e <= $start} {lappend before $e}
    }
    foreach {name v} [list V_CTRL $vctrl V_ref $vref] {
        lassign [meas::cycle_means $t $v $before] mids means
        if {[catch {meas::settled_after $mids $means $::ipsweep::tol [expr {$window - 40e-9}]} err]} {
            error "ripple: $name before the sine: $err"
        }
    }
    set f0 [meas::freq_mhz $t $clk $half [expr {$start - $window}] $start]

    # every period under the sine
    set dev [meas::period_dev_pct $t $clk $half $f0 $start $stop]
    # supply and V_ref swing, as means over each clock period
    set under [meas::crossings $t $clk $half rise $start]
    lassign [meas::extremes [lindex [meas::cycle_means $t $vpin $under] 1]] p0 p1
    lassign [meas::extremes [lindex [meas::cycle_means $t $vref $under] 1]] r0 r1
    return [dict create f_mhz $f0 dev $dev vdd_pp [expr {$p1 - $p0}] vref_pp [expr {$r1 - $r0}]]
}

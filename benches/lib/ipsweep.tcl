# ipsweep.tcl: one ngspice session, driven through a pipe, that runs the
# whole IP at many points (trim code, supply, temperature) for the command
# benches trim and tstep. Every point is a transient from the operating point
# with a small offset on one ring node (.ic), a settling check on V_CTRL, and
# the mean frequency and every period's duty over the settled window.
# Any ngspice error, a failed settling check or a failed measure is an error.
source [file join [file dirname [info script]] .. .. meas clock.tcl]
source [file join [file dirname [info script]] ngpipe.tcl]

namespace eval ::ipsweep {
    variable vdd 1.8
    # Transient length, measurement window and V_CTRL settling tolerance
    # (per-period means of V_CTRL within tol of the last one over the whole
    # window: 0.1 mV is 0.05% of frequency). From the operating point V_CTRL
    # settles in 0.08-0.13 us at tt and the frequency is within 0.01% of
    # final after about 0.2 us.
    variable tstop 0.45e-6
    variable window 0.25e-6
    variable tol 0.1e-3
    # Largest time step: 200 ps reads 0.04% (code 32) and 0.02% (code 0)
    # below a 100 ps run at tt, and keeps a point near 3 s of one core.
    variable step 200p
    # trtol 15, not ngspice's 7: 14 % fewer time steps, all at the ring's
    # edges, for a fifth of a point's time; code 32 at tt moves 0.0004 %.
    variable trtol 15
    variable npoint 0
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# write_deck FILE: the circuit of the session, signoff's header and netlist,
# the fixture of the whole-IP decks, and the pin sources at code 32.
proc ::ipsweep::write_deck {file} {
    global env
    variable root
    set fh [open $file w]
    puts $fh "tupclk whole IP, swept in one session"
    variable trtol
    puts $fh ".options klu trtol=$trtol"
    puts $fh ".include $env(SIGNOFF_HEADER)"
    puts $fh ".include $env(SIGNOFF_NETLIST)"
    puts $fh ".param code=32 s1=0 s0=0"
    puts $fh "vsup vdd_src 0 {vdd}"
    puts $fh ".include [file join $root benches ip_fixture.spice]"
    puts $fh ".ic v(xdut.op)=0.2"
    puts $fh ".end"
    close $fh
}

proc ::ipsweep::open_session {deck logfile} {
    ::ngpipe::open_session $deck $logfile ipsweep
}
interp alias {} ::ipsweep::cmd {} ::ngpipe::cmd
interp alias {} ::ipsweep::close_session {} ::ngpipe::close_session

# point TEMP VDD CODE ?S1 S0?: set the conditions, run, measure; returns a
# dict with f_mhz, duty (list), settled (time), the last period's means of
# V_ref, V_CTRL and VSEL, and the conditions.
proc ::ipsweep::point {temp vdd code {s1 0} {s0 0}} {
    variable tstop
    variable window
    variable tol
    variable step
    variable npoint
    global env
    if {$code < 0 || $code > 63 || $code != int($code)} {
        error "ipsweep: trim code $code is not 0-63"
    }
    cmd "alter vsup dc=$vdd"
    for {set k 0} {$k < 6} {incr k} {
        cmd "alter vt$k dc=[expr {(($code >> $k) & 1) * $vdd}]"
    }
    cmd "alter vs1 dc=[expr {$s1 * $vdd}]"
    cmd "alter vs0 dc=[expr {$s0 * $vdd}]"
    cmd "option temp=$temp"
    set t0 [clock milliseconds]
    cmd "tran $step $tstop"
    set file [file join $env(SIGNOFF_DIR) point.txt]
    file delete $file
    cmd "wrdata $file v(clk) v(xdut.vctrl) v(xdut.vref) v(xdut.vsel)"
    cmd "destroy all"
    lassign [meas::read_wrdata $file 0] t clk
    lassign [meas::read_wrdata $file 1] - vctrl
    lassign [meas::read_wrdata $file 2] - vref
    lassign [meas::read_wrdata $file 3] - vsel
    set tend [lindex $t end]
    set from [expr {$tend - $window}]
    set half [expr {$vdd / 2.0}]
    set edges [meas::crossings $t $clk $half rise]
    lassign [meas::cycle_means $t $vctrl $edges] mids means
    set vref_v [lindex [meas::cycle_means $t $vref $edges] 1 end]
    set vsel_v [lindex [meas::cycle_means $t $vsel $edges] 1 end]
    set settled [meas::settled_after $mids $means $tol [expr {$window - 40e-9}]]
    set f [meas::freq_mhz $t $clk $half $from]
    set duty [meas::duty $t $clk $half $from]
    incr npoint
    set cost [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts [format "point %d: %g C, %.2f V, code %d, %.4f MHz, V_CTRL %.4f V settled at %.2f us, %.1f s" \
        $npoint $temp $vdd $code $f [lindex $means end] [expr {$settled * 1e6}] $cost]
    return [dict create temp $temp vdd $vdd code $code f_mhz $f duty $duty settled $settled \
        vref $vref_v vctrl [lindex $means end] vsel $vsel_v]
}

# start: open the session in $SIGNOFF_DIR; returns nothing.
proc ::ipsweep::start {} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            error "ipsweep: $name is not set; run this bench through signoff"
        }
    }
    set deck [file join $env(SIGNOFF_DIR) sweep.sp]
    write_deck $deck
    open_session $deck [file join $env(SIGNOFF_DIR) ngspice.log]
}

# ladder_codes.tcl CORNER ?NETDIR? ?FIXTURE? ?OUTDIR?: the whole IP (schematic
# netlists, outside sign-off) at all 64 trim codes, 27 C and 1.8 V, at one
# corner's process, resistor and capacitor corner, in one ngspice session of
# the trim benches (benches/lib/ipsweep.tcl): the tstep bench's points, with
# every one-code step, the span f(63)/f(0) and n = |dln f/dln R201| from the
# ladder's design table (R201 at 27 C is what benches/blk/comp_dc.sp
# prints). NETDIR holds the leaf netlists (build/xschem), FIXTURE the
# whole-IP fixture (benches/ip_fixture.spice); both may be copies, for a
# ladder tried before its instance lines are in spice/.
#   tclsh benches/blk/ladder_codes.tcl tt   (after make netlist)
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv corner netdir fixture outdir
if {$corner eq ""} {
    puts stderr "usage: ladder_codes.tcl CORNER ?NETDIR? ?FIXTURE? ?OUTDIR?"
    exit 2
}
if {$netdir eq ""} {set netdir [file join $root build xschem]}
if {$fixture eq ""} {set fixture [file join $root benches ip_fixture.spice]}
set netdir [file normalize $netdir]
set fixture [file normalize $fixture]
if {$outdir eq ""} {set outdir [file join $root build blk]}
set dir [file join $outdir ladder_codes-$corner-[file tail [file dirname $netdir]]]
file mkdir $dir
set env(SIGNOFF_DIR) $dir
set env(SIGNOFF_HEADER) [file join $dir header.spice]
set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
exec tclsh [file join $root scripts kit_header.tcl] $corner > $env(SIGNOFF_HEADER)
set cells {}
foreach f [lsort [glob [file join $netdir *.spice]]] {
    set fh [open $f]; append cells [read $fh] \n; close $fh
}
set fh [open $env(SIGNOFF_NETLIST) w]; puts $fh $cells; close $fh
set fh [open [file join $dir .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $fh
set env(SPICE_USERINIT_DIR) $dir
source [file join $root benches lib ipsweep.tcl]
# the sweep's deck with the chosen fixture
proc ::ipsweep::write_deck {file} {
    global env fixture
    set fh [open $file w]
    puts $fh "tupclk whole IP, swept in one session"
    puts $fh ".options klu"
    puts $fh ".include $env(SIGNOFF_HEADER)"
    puts $fh ".include $env(SIGNOFF_NETLIST)"
    puts $fh ".param code=32 s1=0 s0=0"
    puts $fh "vsup vdd_src 0 {vdd}"
    puts $fh ".include $fixture"
    puts $fh ".ic v(xdut.op)=0.2"
    puts $fh ".end"
    close $fh
}
ipsweep::start
set fs {}
set t0 [clock seconds]
for {set code 0} {$code < 64} {incr code} {
    set p [ipsweep::point 27 1.8 $code]
    lappend fs [dict get $p f_mhz]
    puts [format "ladder %s code %2d: f %.4f MHz, V_CTRL %.4f V, V_ref %.5f V" $corner $code \
        [dict get $p f_mhz] [dict get $p vctrl] [dict get $p vref]]
}
ipsweep::close_session
set steps {}
for {set c 0} {$c < 63} {incr c} {
    set s [meas::deviation_pct [lindex $fs [expr {$c + 1}]] [lindex $fs $c]]
    lappend steps $s
    puts [format "step_%d_%d_pct = %.4f" $c [expr {$c + 1}] $s]
}
set ss [lsort -real $steps]
puts [format "ladder %s: steps %.3f-%.3f%% (%s), f(0) %.3f MHz, f(63) %.3f MHz, span %.4f, %d points in %d s" \
    $corner [lindex $ss 0] [lindex $ss end] [expr {[lindex $ss 0] > 0 ? "monotonic" : "NOT monotonic"}] \
    [lindex $fs 0] [lindex $fs end] [expr {[lindex $fs end] / [lindex $fs 0]}] 64 [expr {[clock seconds] - $t0}]]
puts [format "up_pct = %.4f" [meas::deviation_pct [lindex $fs end] 50.0]]
puts [format "down_pct = %.4f" [expr {-[meas::deviation_pct [lindex $fs 0] 50.0]}]]

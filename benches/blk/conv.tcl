# conv.tcl CORNER ?CODE?: convergence of the whole-IP frequency point in
# reltol and time step (design review of the corner plan, trim/tstep/clk
# settings). One ngspice session at the corner (the core's reduced
# extraction, the other leaves schematic; outside sign-off): the same point
# (27 C, 1.8 V, the code) at
#   reltol 1e-4, 200 ps, trtol 15, 0.45 us  (the trim and tstep benches' setting)
#   the same at trtol 7 (ngspice's default)
#   reltol 1e-4, 100 ps, 1.2 us   (the clk bench's setting)
#   reltol 1e-5, 200 ps, 0.45 us; reltol 1e-4, 50 ps, 0.45 us;
#   reltol 1e-5, 50 ps, 0.45 us    (the references, trtol 7)
# and prints each frequency against the tightest one (target 0.05%).
#   tclsh benches/blk/conv.tcl tt 32   (after make netlist)
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv corner code
if {$corner eq ""} {
    puts stderr "usage: conv.tcl CORNER ?CODE?"
    exit 2
}
if {$code eq ""} {set code 32}
set dir [file join $root build blk conv-$corner-$code]
file mkdir $dir
set env(SIGNOFF_DIR) $dir
set env(SIGNOFF_HEADER) [file join $dir header.spice]
set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
exec tclsh [file join $root scripts kit_header.tcl] $corner > $env(SIGNOFF_HEADER)
set cells {}
# the core as the benches simulate it, its reduced extraction
foreach f [concat [lsort [glob [file join $root build xschem *.spice]]] \
        [list [file join $root build layout tupclk_core.sim.spice]]] {
    set fh [open $f]; append cells [read $fh] \n; close $fh
}
set fh [open $env(SIGNOFF_NETLIST) w]; puts $fh $cells; close $fh
set fh [open [file join $dir .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $fh
set env(SPICE_USERINIT_DIR) $dir
source [file join $root benches lib ipsweep.tcl]
ipsweep::start
set lineup {
    {1e-4 200p 15 0.45e-6 0.25e-6 sweep}
    {1e-4 200p 7 0.45e-6 0.25e-6 sweep-trtol7}
    {1e-4 100p 7 1.2e-6 0.8e-6 clk}
    {1e-5 200p 7 0.45e-6 0.25e-6 ref-reltol}
    {1e-4 50p 7 0.45e-6 0.25e-6 ref-step}
    {1e-5 50p 7 0.45e-6 0.25e-6 ref-both}
}
set res {}
foreach s $lineup {
    lassign $s rt st tr stop win tag
    ipsweep::cmd "option reltol=$rt trtol=$tr"
    set ipsweep::step $st
    set ipsweep::tstop $stop
    set ipsweep::window $win
    set p [ipsweep::point 27 1.8 $code]
    lappend res $tag $rt $st [dict get $p f_mhz]
}
ipsweep::close_session
set fref [lindex $res end]
foreach {tag rt st f} $res {
    puts [format "conv %s code %d %-10s reltol %s step %s: %.4f MHz (%+.3f%% vs reltol 1e-5, 50 ps)" \
        $corner $code $tag $rt $st $f [meas::deviation_pct $f $fref]]
}

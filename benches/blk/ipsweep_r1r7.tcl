# ipsweep_r1r7.tcl CORNER TEMP: design-review runs R1 and R7 on the whole IP
# (schematic netlists) outside sign-off: frequency at codes 0, 32 and 63
# against VDD 1.62/1.8/1.98 V at one corner's process and temperature, with
# V_ref and V_CTRL - VSEL printed. Uses the sweep session of the trim bench.
#   tclsh benches/blk/ipsweep_r1r7.tcl ss_cold -40   (after make netlist)
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv corner temp
if {$corner eq "" || $temp eq ""} {
    puts stderr "usage: ipsweep_r1r7.tcl CORNER TEMP"
    exit 2
}
set dir [file join $root build blk r1r7-$corner]
file mkdir $dir
set env(SIGNOFF_DIR) $dir
set env(SIGNOFF_HEADER) [file join $dir header.spice]
set env(SIGNOFF_NETLIST) [file join $dir cells.spice]
exec tclsh [file join $root scripts kit_header.tcl] $corner > $env(SIGNOFF_HEADER)
set cells {}
foreach f [lsort [glob [file join $root build xschem *.spice]]] {
    set fh [open $f]; append cells [read $fh] \n; close $fh
}
set fh [open $env(SIGNOFF_NETLIST) w]; puts $fh $cells; close $fh
set fh [open [file join $dir .spiceinit] w]
puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $fh
set env(SPICE_USERINIT_DIR) $dir
source [file join $root benches lib ipsweep.tcl]
ipsweep::start
foreach code {0 32 63} {
    set ref ""
    foreach vdd {1.8 1.62 1.98} {
        set p [ipsweep::point $temp $vdd $code]
        set f [dict get $p f_mhz]
        if {$ref eq ""} {set ref $f}
        puts [format "R1R7 %s %s C code %2d VDD %.2f: f %.4f MHz (%+.3f%% vs 1.8 V), V_ref %.5f V, V_CTRL-VSEL %+.3f mV" \
            $corner $temp $code $vdd $f [meas::deviation_pct $f $ref] [dict get $p vref] \
            [expr {1e3 * ([dict get $p vctrl] - [dict get $p vsel])}]]
    }
}
ipsweep::close_session

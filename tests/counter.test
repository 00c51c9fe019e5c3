# tcltest cases for the counter RTL: the dead-clock and long-START run of
# design review R11 in Icarus (tb/tupclk_counter_r11_tb.sv), and the counter
# inside ngspice through d_cosim and Verilator with ideal-edged sources
# (tests/cases/cosim_50mhz.sp: 50 MHz on the short gate must read 80).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out [file join $root build tests]
file mkdir $out

test r11-1 {counter: dead clock, slow clock, long START, saturation (Icarus)} -body {
    exec iverilog -g2012 -o [file join $out r11] \
        [file join $root tb tupclk_counter_r11_tb.sv] [file join $root rtl tupclk_counter.sv]
    set log [exec vvp -n [file join $out r11]]
    set fails [regexp -all -line {^FAIL} $log]
    regexp -line {^(\d+) passed, (\d+) failed} $log -> p f
    list $fails $p $f
} -result {0 10 0}

test cosim-1 {counter in d_cosim reads 80 for 50 MHz on the 16-cycle gate} -body {
    set so [file join $root build cosim tupclk_counter_cosim.so]
    if {![file exists $so]} {error "no $so: run make cosim"}
    set deck [file join $root tests cases cosim_50mhz.sp]
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^code = (\S+)} $log -> code]} {error "no code in ngspice output"}
    expr {int($code)}
} -result 80

cleanupTests

#!/usr/bin/env tclsh
# kit_header.tcl CORNER [TEMP|-] [VDD|-]: prints the model cards of one of the
# locked corners (tt, ss_cold, ff_hot) for design-time ngspice runs outside
# signoff. It expands the combined library's section into .include lines, so
# a run avoids the 12 s .lib call; signoff makes its own header for sign-off.
# Resistor and capacitor corners follow the locked file: ss_cold high, ff_hot low.
# The crossings of benches/crossings/tupclk_crossings.toml are here too, for
# block decks: ss_cold_lv (the same as ss_cold, named as the crossings
# name it), ff_hot_lv (ff, 85 C, 1.62 V), ss_rlow (ss process, resistors
# and caps low), ff_rhigh (ff process, resistors and caps high), and the
# skewed fs_cold_lv and sf_cold_lv (-40 C, 1.62 V, passives typical).
set corners {
    tt         {tt 1.8 27 typical typical nom nom}
    ss_cold    {ss 1.62 -40 high high high high}
    ff_hot     {ff 1.98 85 low low low low}
    ss_cold_lv {ss 1.62 -40 high high high high}
    ff_hot_lv  {ff 1.62 85 low low low low}
    ss_rlow    {ss 1.62 -40 low low low low}
    ff_rhigh   {ff 1.98 85 high high high high}
    fs_cold_lv {fs 1.62 -40 typical typical nom nom}
    sf_cold_lv {sf 1.62 -40 typical typical nom nom}
}
lassign $argv name temp vdd
if {![dict exists $corners $name]} {
    puts stderr "usage: kit_header.tcl tt|ss_cold|ff_hot|ss_cold_lv|ff_hot_lv|ss_rlow|ff_rhigh|fs_cold_lv|sf_cold_lv \[TEMP\] \[VDD\]"
    exit 2
}
lassign [dict get $corners $name] process v t res cap rnom cnom
if {$temp in {"" -}} {set temp $t}
if {$vdd in {"" -}} {set vdd $v}
set folder [file join $env(PDK_ROOT) sky130A libs.tech combined]
set fh [open [file join $folder sky130.lib.spice]]
set text [read $fh]
close $fh
proc section {folder text name} {
    set start [string first "\n.lib $name\n" $text]
    if {$start < 0} {
        error "no section $name in sky130.lib.spice"
    }
    set stop [string first "\n.endl" $text [expr {$start + 1}]]
    set out {}
    foreach line [split [string range $text $start $stop] \n] {
        set words [string map {\" "" ' ""} $line]
        if {[string match ".include *" $line]} {
            lappend out ".include [file join $folder [lindex $words 1]]"
        } elseif {[string match ".param *" $line]} {
            lappend out $line
        }
    }
    return $out
}
set lines [join [section $folder $text $process] \n]
if {$res ne "typical"} {
    set lines [string map [list res_nom res_$rnom cap_nom cap_$cnom \
        res_typical__cap_typical res_${res}__cap_${cap}] $lines]
}
puts $lines
puts ".temp $temp"
puts ".param vdd=$vdd"

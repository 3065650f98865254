#!/usr/bin/env tclsh
# ==============================================================================
# shaper_crossings.tcl    Size-check deck of the sizing at the crossings
# ==============================================================================
#
# Usage: tclsh doc/studies/shaper_crossings.tcl (from the project's root,
# after make size). Runs the size-check deck of build/size/shaper.tcl at
# ss_cold and ff_hot and prints every figure the deck printed. A section that
# stops leaves its ac figures unprinted, so a missing figure is reported, not
# taken as an error.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require husgen

set sizes [husgen::sizes::load [file join $root build size shaper.tcl]]
set work [file join [pwd] shaper_crossings.run]
file mkdir $work

foreach corner {ss_cold ff_hot} {
    set deck [husgen::write_text [file join $work check_$corner.sp] \
        [husgen::benches::shaper_check $sizes $corner 0.6]]
    set here [pwd]
    cd $work
    catch {exec ngspice -b [file tail $deck] 2>@1} output
    cd $here
    puts $corner
    foreach name [husgen::benches::check_figures $sizes] {
        if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $output -> value]} {
            puts [format "    %-16s %s" $name $value]
        } else {
            puts [format "    %-16s not printed" $name]
        }
    }
}

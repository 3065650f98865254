#!/usr/bin/env tclsh
# ==============================================================================
# pre_release.tcl    Start-up time against the release of PRE
# ==============================================================================
#
# Usage: tclsh doc/studies/pre_release.tcl ?RELEASE_MS ...? (from the
# project's root, after make size). Runs the startup bench of
# build/size/shaper.tcl on the schematic at the five corners, with PRE
# released each given time after enable, and prints the settling time of
# every case. Decks and logs go to build/study_release.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require husgen

set releases [expr {[llength $argv] ? $argv : {0.3 0.5 0.7 1.0}}]
set corners  {tt ss ff tt_cold tt_hot}
set workers  2

set sizes [husgen::sizes::load [file join $root build size shaper.tcl]]
set work [file join $root build study_release]
file delete -force $work

# decks
set decks {}
foreach release $releases {
    if {![string is double -strict $release] || $release <= 0} {
        puts stderr "pre_release: release '$release' is not a time in ms"
        exit 1
    }
    set husgen::benches::release_latest [expr {$release * 1e-3}]
    foreach corner $corners {
        set name startup_${corner}_$release
        set path [file join $work $name $name.sp]
        lappend decks [list $release $corner \
            [husgen::write_text $path [husgen::benches::startup_check $sizes $corner 0.6]]]
    }
}

# runs, one folder per deck
husgen::model::run_decks [husgen::benches::deal [lmap deck $decks {lindex $deck 2}] $workers]

# table
set cases [lmap {name - - - -} $husgen::benches::startup_cases {set name}]
puts [format "%-8s %-8s %s" "PRE (ms)" corner [join [lmap case $cases {format %-17s $case}]]]
foreach deck $decks {
    lassign $deck release corner path
    set log [husgen::read_text [file rootname $path].log]
    set row {}
    foreach case $cases {
        if {[regexp -line "^settle_${case}_ms = (\\S+)" $log -> value]} {
            lappend row [format %-17.3f $value]
        } else {
            lappend row [format %-17s "not printed"]
        }
    }
    puts [format "%-8s %-8s %s" $release $corner [join $row]]
}

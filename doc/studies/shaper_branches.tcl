#!/usr/bin/env tclsh
# ==============================================================================
# shaper_branches.tcl    Branch currents of the shaper at its operating point
# ==============================================================================
#
# Usage: tclsh doc/studies/shaper_branches.tcl ?SIZES? (from the project's
# root, after make size; SIZES defaults to build/size/shaper.tcl). Runs the
# operating point of the size-check deck at the five corners and ff_hot, PRE
# low, and prints the VDD current of every branch and their sum against
# idd_na.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require husgen

set path [expr {$argc ? [lindex $argv 0] : [file join $root build size shaper.tcl]}]
set sizes [husgen::sizes::load $path]
set work [file join [pwd] shaper_branches.run]
file mkdir $work

set pfet xm0.msky130_fd_pr__pfet_01v8_lvt
set nfet msky130_fd_pr__nfet_01v8

# ------------------------------------------------------------------------------
# Branches as name and the devices whose drain currents add up to it
# ------------------------------------------------------------------------------

set branches {}
foreach index [dict get $sizes sections] {
    foreach half {p n} {
        set devices {}
        for {set string 1} {$string <= [dict get $sizes section$index mb_parallel]} {incr string} {
            lappend devices xsection$index.xmb${half}_${string}_01.$pfet
        }
        lappend branches "section $index, half $half" $devices
    }
}
set devices {}
for {set string 1} {$string <= [dict get $sizes ref_parallel]} {incr string} {
    lappend devices xref_${string}_01.$pfet
}
lappend branches "mirror reference (IREF)" $devices
set devices {}
for {set string 1} {$string <= [dict get $sizes ref_parallel]} {incr string} {
    lappend devices xladder.xfeed_${string}_01.$pfet
}
lappend branches "ladder sink reference" $devices
foreach level [list vcm {*}[lmap index [dict get $sizes sections] {string cat vg $index}]] {
    set devices {}
    for {set string 1} {$string <= [dict get $sizes ladder diode_parallel]} {incr string} {
        lappend devices xladder.x${level}_d1_${string}_01.$pfet
    }
    lappend branches "ladder [string toupper $level]" $devices
}
lappend branches "start sense string" [list xstart.xsense_1_01.$pfet]

# The pull-down's leakage leaves VB, so the reference carries it from VDD
# and it is printed but left out of the sum.
set inside [list "start pull-down on VB (in the reference)" [list xstart.xpull.$nfet]]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set corners {tt ss ff tt_cold tt_hot ff_hot}
set names {}
set lines {}
set count 0
foreach {name devices} [concat $branches $inside] {
    incr count
    lappend names branch$count
    set terms [lmap device $devices {string cat "abs(@m.xdut.$device\[id\])"}]
    lappend lines "let branch$count = 1e9 * ([join $terms { + }])"
}
lappend lines "print [join $names]" ".endc" ".end"

set results [dict create]
foreach corner $corners {
    set text [husgen::benches::shaper_check $sizes $corner 0.6]
    regexp {^(.*?\nprint idd_na[^\n]*\n)} $text -> head
    dict set results $corner [husgen::benches::simulate [file join $work $corner] branches \
        "$head[join $lines \n]\n" [list idd_na {*}$names]]
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

puts "| branch (nA) | [join $corners { | }] |"
puts "|---[string repeat {|---} [llength $corners]]|"
set count 0
foreach {name devices} [concat $branches $inside] {
    incr count
    puts "| $name | [join [lmap corner $corners {format %.4f [dict get $results $corner branch$count]}] { | }] |"
}
set sums [lmap corner $corners {
    set sum 0.0
    foreach name [lrange $names 0 end-1] {
        set sum [expr {$sum + [dict get $results $corner $name]}]
    }
    format %.4f $sum
}]
puts "| sum of the branches | [join $sums { | }] |"
puts "| idd_na of the deck | [join [lmap corner $corners {format %.4f [dict get $results $corner idd_na]}] { | }] |"

# ==============================================================================
# netlist.test    Sizing files and the section netlist
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work  [scratch netlist]
set cases [file join $root tests cases sizes]
set plain [husgen::sizes::load [file join $root specs section_plain.tcl]]

proc instances {text cell} {
    return [llength [regexp -all -inline -line "^X\\S+ .* $cell\$" $text]]
}

# Runs bin/husgen netlist on a sizing file and returns exit code, output and
# what the folder holds afterwards.
proc netlist_run {sizing args} {
    set folder [file join $::work out_[file rootname [file tail $sizing]]]
    file delete -force $folder
    set code [catch {exec tclsh [file join $::root bin husgen] netlist $sizing $folder {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $code $output [glob -nocomplain -directory $folder *]]
}

# ------------------------------------------------------------------------------
# Plain section
# ------------------------------------------------------------------------------

test netlist-unit-count "the plain section holds 72 unit pfets and 22 MiM units" -body {
    set text [husgen::netlist::section $plain 1]
    list [instances $text pfet_unit] [instances $text mim_unit]
} -result {72 22}

test netlist-strings "MB is two strings of 16 per half, M1 and M2 one string of 2" -body {
    set text [husgen::netlist::section $plain 1]
    lmap prefix {mbp mbn m1p m1n m2p m2n} {
        llength [regexp -all -inline -line "^X${prefix}_\\S+ " $text]
    }
} -result {32 32 2 2 2 2}

test netlist-no-multiplier "no instance carries m=" -body {
    regexp -nocase {\sm=} [husgen::netlist::section $plain 1]
} -result 0

test netlist-swapped-halves "each floating capacitor has two halves with swapped plates" -body {
    set text [husgen::netlist::section $plain 1]
    lmap plates {{spp spn} {spn spp} {OUTP OUTN} {OUTN OUTP}} {
        llength [regexp -all -inline -line "^X\\S+ [join $plates { }] mim_unit\$" $text]
    }
} -result {10 10 1 1}

test netlist-wells "M1 and M2 wells sit on their string's source, MB wells on VDD" -body {
    set text [husgen::netlist::section $plain 1]
    list [regexp -line {^Xm1p_1_02 OUTP INP m1p_1_1 spp pfet_unit$} $text] \
        [regexp -line {^Xm2n_1_02 VSS VSS m2n_1_1 OUTN pfet_unit$} $text] \
        [regexp -line {^Xmbp_2_16 spp VB mbp_2_15 VDD pfet_unit$} $text]
} -result {1 1 1}

test netlist-per-section "a second section with other counts is written with its own" -body {
    set sizes [husgen::sizes::load [file join $cases two_sections.tcl]]
    set one [husgen::netlist::section $sizes 1]
    set two [husgen::netlist::section $sizes 2]
    list [instances $one pfet_unit] [instances $two pfet_unit] [instances $two mim_unit] \
        [string match "*.subckt section2 INP INN OUTP OUTN VB VDD VSS*" $two]
} -result {72 76 14 1}

test netlist-written "the command writes section1.spice" -body {
    lassign [netlist_run [file join $root specs section_plain.tcl] 1] code output files
    list $code [lmap file $files {file tail $file}]
} -result {0 section1.spice}

# ------------------------------------------------------------------------------
# Bad sizing files
# ------------------------------------------------------------------------------

foreach {name sizing index message} {
    missing     nothere.tcl         1 "husgen: */nothere.tcl: no such file"
    garbled     garbled.tcl         1 "husgen: */garbled.tcl: not a dict of names and values"
    no-key      no_mb_series.tcl    1 "husgen: */no_mb_series.tcl: section1 has no mb_series"
    fraction    fractional.tcl      1 "husgen: */fractional.tcl: section1 m1_series is 2.5, not a whole number of units"
    odd-c1      odd_c1.tcl          1 "husgen: */odd_c1.tcl: section1 c1_units is 21, not an even count for two halves"
    no-section  two_sections.tcl    3 "husgen: */two_sections.tcl: no section3"
    twice       twice.tcl           1 "husgen: */twice.tcl: a name is given twice"
    unknown     unknown.tcl         1 "husgen: */unknown.tcl: unknown name sections"
} {
    test netlist-bad-$name "a bad sizing file ($name) fails with one line and writes nothing" -body {
        lassign [netlist_run [file join $cases $sizing] $index] code output files
        list $code [string match $message $output] [llength [split $output \n]] [llength $files]
    } -result {1 1 1 0}
}

cleanupTests

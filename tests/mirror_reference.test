# ==============================================================================
# mirror_reference.test    Deck edits and figures of the mirror reference study
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch mirror_reference]
set sizes  [husgen::sizes::load [file join $root specs section_ladder.tcl]]
set shaper [husgen::benches::shaper_check $sizes tt 0.6]

# The study's procedures, read from between its own section titles so that
# the study runs no ngspice here. The figure and summary sections also read
# the runs and print the tables, so only their proc commands are evaluated.
proc study_procs {study from to} {
    set start [string first "# $from\n" $study]
    set stop [string first "# $to\n" $study]
    if {$start < 0 || $stop < $start} {
        error "mirror_reference.test: the study has no section $from before $to"
    }
    set command ""
    foreach line [split [string range $study $start $stop-1] \n] {
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[regexp {^proc\s} $command]} {
            uplevel #0 $command
        }
        set command ""
    }
}

set study [read_text [file join $root doc studies mirror_reference.tcl]]
study_procs $study "Deck edits" Deck
study_procs $study Deck Runs
study_procs $study Figures Tables
study_procs $study "Spread and worst supply" "Stack and V_SD parts at tt"

# The study's supply, which deck and legs read as a global
set vdd 0.6

# Lines of a deck from its mirror reference comment up to the start
# pull-down, and the deck's other lines.
proc reference_split {text} {
    set lines [split $text \n]
    set from [lsearch -glob $lines "\\* mirror reference*"]
    set to [lsearch -exact $lines "* start pull-down"]
    return [list [lrange $lines $from $to-1] [lreplace $lines $from $to-1]]
}

# Lines of one subcircuit of a deck
proc subcircuit {text name} {
    set lines [split $text \n]
    set from [lsearch -glob $lines ".subckt $name *"]
    set to [lsearch -exact $lines ".ends $name"]
    return [lrange $lines $from $to]
}

# Figures of one run of the ladder sizes at VB vb, the reference current ref
# and the MB string currents strings, in the order of string_names
proc run_figures {vb ref strings} {
    set figures [dict create idd_na 4.0 vb_v $vb vsd_ref_mv 120.0 ref_na $ref pull_pa 0.1 \
        vsd_mb1_mv 130.0 vsd_mb2_mv 230.0]
    foreach name [string_names $::sizes] current $strings {
        dict set figures ${name}_na $current
    }
    return $figures
}

proc rounded {values} {
    dict map {name value} $values {format %.4f $value}
}

# Errors and supply of one run, as legs leaves them for summary
proc summed {error1 error2 idd} {
    return [dict create error1 $error1 error2 $error2 idd_na $idd]
}

# ------------------------------------------------------------------------------
# String probes
# ------------------------------------------------------------------------------

test mirror-probe-lines "each MB string ends on its own 0 V source into the M1 source" -body {
    lsearch -all -inline -regexp [subcircuit [probe_strings $shaper] section1] {^[XV]mb}
} -result {{Xmbp_1_01 mbp_1_1 VB VDD VDD mirror_unit} {Xmbp_1_02 mbp_1_end VB mbp_1_1 VDD mirror_unit}\
    {Vmbp_1 mbp_1_end spp 0} {Xmbp_2_01 mbp_2_1 VB VDD VDD mirror_unit}\
    {Xmbp_2_02 mbp_2_end VB mbp_2_1 VDD mirror_unit} {Vmbp_2 mbp_2_end spp 0}\
    {Xmbn_1_01 mbn_1_1 VB VDD VDD mirror_unit} {Xmbn_1_02 mbn_1_end VB mbn_1_1 VDD mirror_unit}\
    {Vmbn_1 mbn_1_end spn 0} {Xmbn_2_01 mbn_2_1 VB VDD VDD mirror_unit}\
    {Xmbn_2_02 mbn_2_end VB mbn_2_1 VDD mirror_unit} {Vmbn_2 mbn_2_end spn 0}}

test mirror-probe-rest "the probes leave every other line of both sections as written" -body {
    set lines [split [probe_strings $shaper] \n]
    set sources [lsearch -all -inline -regexp $lines {^Vmb}]
    set kept [lsearch -all -inline -not -regexp $lines {^Vmb}]
    set kept [lmap line $kept {regsub {^(Xmb([pn])_\d+_\d+) mb[pn]_\d+_end } $line {\1 sp\2 }}]
    list [llength $sources] [expr {[join $kept \n] eq $shaper}]
} -result {8 1}

test mirror-probe-none "a deck without an MB string on a section's M1 source is refused" -body {
    probe_strings [regsub -all -line {^Xmb[pn]_\d+_02 .*$} $shaper "* no mb"]
} -returnCodes error -match glob -result {husgen: the shaper deck has no MB string*}

# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

test mirror-reference-held "the held reference takes the diode's place and its replica's share" -body {
    set text [with_reference $sizes $shaper held]
    list [lindex [reference_split $text] 0] \
        [expr {[lindex [reference_split $text] 1] eq [lindex [reference_split $shaper] 1]}]
} -result {{{* mirror reference held at the V_SD of MB} {Xref_1_01 ref_1_1 IREF VDD VDD mirror_unit}\
    {Xref_1_02 ref_1_2 IREF ref_1_1 VDD mirror_unit} {Xref_1_03 ref_1_3 IREF ref_1_2 VDD mirror_unit}\
    {Xref_1_04 hold IREF ref_1_3 VDD mirror_unit} {Xhold_1_01 hold_1_1 VCM hold hold pfet_unit}\
    {Xhold_1_02 IREF VCM hold_1_1 hold pfet_unit}} 1}

test mirror-reference-diode "the diode reference puts back the shaper's own block" -body {
    expr {[with_reference $sizes $shaper diode] eq $shaper}
} -result 1

test mirror-reference-no-block "a deck without the reference block is refused" -body {
    with_reference $sizes [string map {"* mirror reference\n" ""} $shaper] held
} -returnCodes error -match glob -result {husgen: the shaper deck has no mirror reference block*}

test mirror-reference-no-end "a deck without the start pull-down after the reference is refused" -body {
    with_reference $sizes [string map {"* start pull-down" ""} $shaper] held
} -returnCodes error -match glob -result {husgen: the shaper deck has no mirror reference block*}

# ------------------------------------------------------------------------------
# Pair
# ------------------------------------------------------------------------------

test mirror-pair-held "the held pair is one string of two units over two replica strings" -body {
    lindex [reference_split [make_pair $sizes $shaper held]] 0
} -result {{* mirror reference held at the V_SD of MB} {Xref_1_01 ref_1_1 IREF VDD VDD mirror_unit}\
    {Xref_1_02 hold IREF ref_1_1 VDD mirror_unit} {Xhold_1_01 hold_1_1 VCM hold hold pfet_unit}\
    {Xhold_1_02 IREF VCM hold_1_1 hold pfet_unit} {Xhold_2_01 hold_2_1 VCM hold hold pfet_unit}\
    {Xhold_2_02 IREF VCM hold_2_1 hold pfet_unit}}

test mirror-pair-current "the pair doubles IREF and leaves the ladder and the rest as written" -body {
    set text [make_pair $sizes $shaper diode]
    set rest [lindex [reference_split $text] 1]
    set pair [lsearch -all -inline -glob $rest "Iref *"]
    set rest [lmap line $rest {string map {"ptat * 4.5e-10" "ptat * 2.25e-10"} $line}]
    list [lindex [reference_split $text] 0] $pair [expr {$rest eq [lindex [reference_split $shaper] 1]}]
} -result {{{* mirror reference} {Xref_1_01 ref_1_1 IREF VDD VDD mirror_unit}\
    {Xref_1_02 IREF IREF ref_1_1 VDD mirror_unit}} {{Iref iref 0 {ptat * 4.5e-10}}} 1}

test mirror-pair-no-iref "a deck without the Iref line is refused" -body {
    make_pair $sizes [regsub -line {^Iref .*$} $shaper "* no reference current"] held
} -returnCodes error -match glob -result {husgen: the shaper deck has no Iref line}

test mirror-pair-garbled-iref "an Iref current that is no number is refused" -body {
    make_pair $sizes [string map {"ptat * 2.25e-10" "ptat * 2.25e-10x"} $shaper] held
} -returnCodes error -match glob -result {husgen: *Iref*}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

test mirror-deck-probes "the deck reads every string current from a probe that the edits placed" -body {
    set text [deck $sizes tt held]
    set probes [regexp -all -inline {i\(v\.xdut\.xsection(\d+)\.vmb([pn])_(\d+)\)} $text]
    set found {}
    foreach {- index half string} $probes {
        lappend found [llength [lsearch -all [subcircuit $text section$index] "Vmb${half}_$string *"]]
    }
    list [llength $found] [lsort -unique $found] [string first "\nac dec" $text] \
        [regexp -line "^print [join [figure_names $sizes]]\$" $text]
} -result {8 1 -1 1}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

test mirror-read-all "every figure of the log is read" -body {
    set lines {}
    set index 0
    foreach name [figure_names $sizes] {
        lappend lines [format "%s = %.6e" $name [incr index]]
    }
    husgen::write_text [file join $work all.log] "Circuit: study\n\n[join $lines \n]\n"
    set figures [read_run $sizes [file join $work all.sp]]
    list [dict keys $figures] [dict get $figures idd_na] [dict get $figures mb2n2_na]
} -result {{idd_na vb_v vsd_ref_mv ref_na pull_pa vsd_mb1_mv vsd_mb2_mv mb1p1_na mb1p2_na mb1n1_na\
    mb1n2_na mb2p1_na mb2p2_na mb2n1_na mb2n2_na} 1.000000e+00 1.500000e+01}

test mirror-read-missing "a log short of one figure gives no figures" -body {
    set lines [lmap name [figure_names $sizes] {
        if {$name eq "ref_na"} continue
        string cat "$name = 1.0e+00"
    }]
    husgen::write_text [file join $work missing.log] [join $lines \n]\n
    read_run $sizes [file join $work missing.sp]
} -result {}

test mirror-read-nan "a figure printed as nan gives no figures" -body {
    set lines [lmap name [figure_names $sizes] {string cat "$name = 1.0e+00"}]
    set text [string map {"vb_v = 1.0e+00" "vb_v = nan"} [join $lines \n]\n]
    husgen::write_text [file join $work nan.log] $text
    read_run $sizes [file join $work nan.sp]
} -result {}

test mirror-read-no-log "a run without a log gives no figures" -body {
    read_run $sizes [file join $work none.sp]
} -result {}

# ------------------------------------------------------------------------------
# Legs
# ------------------------------------------------------------------------------

# The reference is 1 string of 4 units and each MB half 2 of 2, so a leg
# copies 4 times the reference current, and the pair (1 of 2) twice.
test mirror-legs-held "the leg is the mean of its halves, against I_B and the reference" -body {
    rounded [legs $sizes tt held [run_figures 0.3 0.2 {0.40 0.40 0.44 0.44 0.44 0.44 0.40 0.40}]]
} -result {i_b 0.9000 vsd_replica_mv 180.0000 leg1 0.8400 error1 -6.6667 copy1 5.0000\
    leg2 0.8400 error2 -6.6667 copy2 5.0000}

test mirror-legs-strings "unequal strings within a half average in either order" -body {
    rounded [legs $sizes tt held [run_figures 0.3 0.2 {0.36 0.44 0.40 0.40 0.44 0.36 0.40 0.40}]]
} -result {i_b 0.9000 vsd_replica_mv 180.0000 leg1 0.8000 error1 -11.1111 copy1 0.0000\
    leg2 0.8000 error2 -11.1111 copy2 0.0000}

test mirror-legs-pair "the pair's copy error is against twice its current" -body {
    dict get [rounded [legs $sizes tt diode_pair [run_figures 0.3 0.42 [lrepeat 8 0.42]]]] copy1
} -result 0.0000

test mirror-legs-hot "I_B at a hot corner is scaled by its ptat" -body {
    set result [rounded [legs $sizes tt_hot held [run_figures 0.4 0.25 [lrepeat 8 0.5]]]]
    list [dict get $result i_b] [dict get $result vsd_replica_mv] [dict get $result error1]
} -result {1.0739 80.0000 -6.8826}

test mirror-legs-unknown-corner "an unknown corner is refused" -body {
    legs $sizes nokit held [run_figures 0.3 0.2 [lrepeat 8 0.4]]
} -returnCodes error -match glob -result {husgen: *nokit*}

test mirror-legs-missing-figure "figures without a string current are refused" -body {
    legs $sizes tt held [dict remove [run_figures 0.3 0.2 [lrepeat 8 0.4]] mb2n2_na]
} -returnCodes error -match glob -result {husgen: *mb2n2_na*}

# ------------------------------------------------------------------------------
# Spread and worst supply
# ------------------------------------------------------------------------------

test mirror-summary-order "the spread and worst supply come out the same in either order" -body {
    set one [dict create {held tt} [summed -5.0 -8.0 4.0] {held ss} [summed -9.0 -2.0 3.5]]
    set other [dict create {held tt} [summed -2.0 -9.0 3.5] {held ss} [summed -8.0 -5.0 4.0]]
    list [summary $one {1 2} held {tt ss}] [summary $other {1 2} held {tt ss}]
} -result [lrepeat 2 "error -9.00 to -2.00 % (spread 7.00), worst idd 4.000 nA"]

test mirror-summary-numbers "errors are ordered as numbers, not as text" -body {
    set results [dict create {held tt} [summed 9.50 -10.52 5.128] {held ff} [summed 10.25 -9.75 4.9]]
    summary $results {1 2} held {tt ff}
} -result "error -10.52 to +10.25 % (spread 20.77), worst idd 5.128 nA"

test mirror-summary-corners "only the corners given are summed" -body {
    set results [dict create {held tt} [summed -5.0 -6.0 4.0] {held ff_hot} [summed 1.0 2.0 5.0]]
    summary $results {1 2} held tt
} -result "error -6.00 to -5.00 % (spread 1.00), worst idd 4.000 nA"

test mirror-summary-one-left "one corner with an operating point is summed and the others named" -body {
    set results [dict create {held tt} {} {held ss} [summed -5.0 -6.0 4.0] {held ff} {}]
    summary $results {1 2} held {tt ss ff}
} -result "error -6.00 to -5.00 % (spread 1.00), worst idd 4.000 nA, no operating point at tt, ff"

test mirror-summary-none-left "corners without an operating point give none" -body {
    summary [dict create {held tt} {} {held ss} {}] {1 2} held {tt ss}
} -result "no operating point"

test mirror-summary-missing-corner "a corner without a run is refused" -body {
    summary [dict create {held tt} [summed -5.0 -6.0 4.0]] {1 2} held {tt ss}
} -returnCodes error -match glob -result {husgen: *ss*}

test mirror-summary-missing-figure "a run without a section's error is refused" -body {
    summary [dict create {held tt} [dict remove [summed -5.0 -6.0 4.0] error2]] {1 2} held tt
} -returnCodes error -match glob -result {husgen: *error2*}

cleanupTests

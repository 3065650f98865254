# ==============================================================================
# start_pulldown.test    Decks and trace measurements of the start pull-down study
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work [scratch start_pulldown]

# The study's bench values, attempts and procedures, read from between its
# own section titles so that the study itself runs no ngspice here.
set study [read_text [file join $root doc studies start_pulldown.tcl]]
set rule "# ------------------------------------------------------------------------------\n"
foreach {first last} {"Bench values" "Cases" "Deck" "Runs"} {
    set from [string first "$rule# $first\n" $study]
    set to [string first "$rule# $last\n" $study]
    if {$from < 0 || $to < $from} {
        error "start_pulldown.test: the study has no sections from '$first' to '$last'"
    }
    eval [string range $study $from $to-1]
}

set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]
set shaper [husgen::netlist::shaper_file $ladder]

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

set case [dict create name start_tt_1000u corner tt width 1e-3 start 1 offset 0 sense "" attempt "" \
    stop 5e-3]
set deck [deck_text $ladder $case]

test start-deck-settle-lines "each node is settled by the bench's own lines with its band" -body {
    set result {}
    foreach {node band} {vb 1e-3 vg1 1e-3 vg2 1e-3 vcm 5e-3 vd 1e-3} {
        set lines [husgen::benches::settle_lines settle_$node [list [list $node ${node}_final $band]] 0]
        lappend result [expr {[string first [join $lines \n] $deck] >= 0}]
    }
    list $result [regexp -all -line {^let outside_} $deck] \
        [regexp -line -inline {^print settle_.*$} $deck]
} -result {{1 1 1 1 1} 5 {{print settle_vb_ms settle_vg1_ms settle_vg2_ms settle_vcm_ms settle_vd_ms}}}

test start-deck-finals "each final value is set from the operating point before the run" -body {
    set op [string first "\nop\n" $deck]
    set tran [string first "\ntran " $deck]
    set result {}
    foreach node {vb vg1 vg2 vcm vd} {
        set at [string first "\nset ${node}_final = \"\$&${node}_op\"\n" $deck]
        lappend result [expr {$op < $at && $at < $tran}]
    }
    return $result
} -result {1 1 1 1 1}

test start-deck-stop "the run goes to the case's own stop time" -body {
    list [regexp -line -inline {^tran .*$} $deck] \
        [regexp -line -inline {^tran .*$} [deck_text $ladder [dict replace $case stop 9e-3]]]
} -result {{{tran 0.1u 5e-3 0 0.5u uic}} {{tran 0.1u 9e-3 0 0.5u uic}}}

# The header includes every leaf cell, nfet_unit among them.
test start-deck-includes "every leaf cell is included once" -body {
    lmap cell $husgen::cells::names {
        regexp -all -line "^\\.include .*/cells/$cell\\.spice\$" $deck
    }
} -result {1 1 1 1 1}

test start-deck-edge "the written pull-down's edge node is traced, the former one has none" -body {
    set former [deck_text $ladder [dict replace $case name former_start_tt_1000u attempt former]]
    list [regexp -line {^let edge = v\(xdut\.xstart\.edge\)$} $deck] \
        [regexp -line {^let edge = } $former] [regexp -line {^Xcouple PRE kick } $former]
} -result {1 0 1}

test start-with-start "an attempt's lines replace the start subcircuit's devices only" -body {
    set text [with_start $shaper {"Xone a b c" "Xtwo d e f"}]
    set from [string first "\n.subckt start " $text]
    list [regexp -all -line {^X} [string range $text $from end]] \
        [regexp -line {^\.ends start$} $text] \
        [expr {[string range $text 0 $from] eq [string range $shaper 0 $from]}]
} -result {2 1 1}

test start-with-start-missing "a shaper file without a start subcircuit is refused" -body {
    with_start [string map {".subckt start" ".subckt begin"} $shaper] {}
} -returnCodes error -match glob -result {husgen: *no single start subcircuit}

test start-with-start-twice "a shaper file with two start subcircuits is refused" -body {
    with_start "$shaper$shaper" {}
} -returnCodes error -match glob -result {husgen: *no single start subcircuit}

# ------------------------------------------------------------------------------
# Settling from the bench's lines
# ------------------------------------------------------------------------------

test start-settled-inside "a settling time short of the run's end is kept" -body {
    settled 4.999 5e-3
} -result 4.999

test start-settled-at-end "a node outside its band at the last sample has no settling time" -body {
    settled 5.000000e+00 5e-3
} -result {}

test start-drifting "every drifting node is named, in the order of the log" -body {
    husgen::write_text [file join $work drift.log] [join [list \
        "settle_vb_ms = 4.1e-01" \
        "Error: startup: settle_vd drifts by 2.9e-01 mV over the last 1 ms of its run" \
        "Error: startup: settle_vb drifts by 1.1e-01 mV over the last 1 ms of its run"] \n]
    drifting [file join $work drift.log]
} -result {settle_vd settle_vb}

test start-drifting-none "a log without error lines drifts nowhere" -body {
    husgen::write_text [file join $work still.log] "settle_vb_ms = 4.1e-01\n"
    drifting [file join $work still.log]
} -result {}

test start-drifting-missing "a missing log is refused" -body {
    drifting [file join $work none.log]
} -returnCodes error -match glob -result {husgen: *no ngspice log}

# ------------------------------------------------------------------------------
# Integral, extremes and the kick
# ------------------------------------------------------------------------------

test start-integral-part "the integral stops at its end time" -body {
    integral {0 1 2} {1.0 1.0 3.0} 1.5
} -result 1.75

test start-extremes-order "the least and greatest come out the same in either order" -body {
    list [extremes {0 1 2} {3 1 2} 0 2] [extremes {0 1 2} {1 3 2} 0 2]
} -result {{1 3} {1 3}}

test start-extremes-window "samples outside the window are left out" -body {
    extremes {0 1 2} {9 1 2} 1 2
} -result {1 2}

test start-under-crossing "time under a level counts half of a crossing segment" -body {
    format %.3f [time_under {0 1 2} {0 -1 0} -0.5 0]
} -result 1.000

test start-under-start "time before the start is left out" -body {
    time_under {0 1 2} {-1 -1 0} -0.5 1
} -result 0.5

test start-under-just-above "a trace just above the level is never under it" -body {
    time_under {0 1 2} {0 -0.299 0} -0.3 0
} -result 0.0

test start-kick-end "the kick ends at the last sample over the reference before the width" -body {
    kick_end {0 1 2 3} {5 5 0 5} 1 2.5
} -result 1

test start-kick-none "a pull-down never over the reference has no kick" -body {
    kick_end {0 1} {0 0} 1 2
} -result {}

test start-value-at "a value between samples is interpolated" -body {
    value_at {0 1 2} {0 2 4} 1.5
} -result 3.0

test start-value-outside "a time past the last sample is refused" -body {
    value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {husgen: no sample*}

# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

test start-traces-missing "a missing trace file is refused" -body {
    read_traces [file join $work none.txt]
} -returnCodes error -match glob -result {husgen: *no traces}

test start-traces-short-row "a row short of its names is refused" -body {
    husgen::write_text [file join $work short.txt] "time vb\n0 1\n1\n"
    read_traces [file join $work short.txt]
} -returnCodes error -match glob -result {husgen: *a row of 1 values under 2 names}

test start-traces-no-time "a trace file without a time column is refused" -body {
    husgen::write_text [file join $work notime.txt] "vb vcm\n0 1\n"
    read_traces [file join $work notime.txt]
} -returnCodes error -match glob -result {husgen: *no time column}

test start-printed-nan "a figure printed as nan is no number" -body {
    husgen::write_text [file join $work nan.log] "vb_op = 0.3\nvcm_op = nan\n"
    printed [file join $work nan.log] {vb_op vcm_op}
} -returnCodes error -match glob -result {husgen: *no number for vcm_op}

test start-printed-settle-missing "a log without a settling figure is refused" -body {
    husgen::write_text [file join $work cut.log] "settle_vb_ms = 4.1e-01\n"
    printed [file join $work cut.log] {settle_vb_ms settle_vg1_ms}
} -returnCodes error -match glob -result {husgen: *no number for settle_vg1_ms}

test start-printed-log-missing "a missing log is refused" -body {
    printed [file join $work none.log] vb_op
} -returnCodes error -match glob -result {husgen: *no ngspice log}

test start-printed-ok "a printed figure is read" -body {
    husgen::write_text [file join $work plain.log] "vb_op = 3.0e-01\n"
    printed [file join $work plain.log] vb_op
} -result {vb_op 3.0e-01}

cleanupTests

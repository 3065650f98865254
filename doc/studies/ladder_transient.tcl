#!/usr/bin/env tclsh
# ==============================================================================
# ladder_transient.tcl    Transient run time of the ladder-biased shaper
# ==============================================================================

lappend auto_path [file join [pwd] lib]
package require husgen

set work [file join [pwd] ladder_transient.run]
file mkdir $work

set sizes  [husgen::sizes::load specs/section_ladder.tcl]
set lib    $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set vdd    0.6
set iref   [expr {[dict get $sizes i_bias] / 4}]
set repeat 3

# The sine is delayed by a quarter period so that 6 ms falls on an input
# peak. Undelayed, a section tuned near 1 kHz would put the output close to
# a zero crossing there, where a small shift in phase looks like a large
# change in the figure.
set input  "sin(0 2.5m 1k 0.25m)"

# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

# Same W/L from the 1/1 pfet unit, 8 in series per mirror unit
proc pfet_build {sizes} {
    dict set sizes bias_unit pfet_unit
    dict set sizes ref_series [expr {[dict get $sizes ref_series] * 8}]
    dict set sizes ladder diode_series [expr {[dict get $sizes ladder diode_series] * 8}]
    foreach index [dict get $sizes sections] {
        dict set sizes section$index mb_series [expr {[dict get $sizes section$index mb_series] * 8}]
    }
    return $sizes
}

# With levels empty the deck carries the mirror reference and the ladder.
# Otherwise VCM, VG1, VG2 and VB come from ideal sources at the given values.
proc deck {sizes levels control} {
    global lib vdd iref input
    set lines [list "* ladder_transient    two sections on the ladder or on ideal levels" \
        ".lib $lib tt" ".temp 27"]
    foreach cell {pfet_unit mirror_unit nfet_unit mim_unit} {
        lappend lines ".include [file join [pwd] cells $cell.spice]"
    }
    lappend lines "" [husgen::netlist::section $sizes 1] [husgen::netlist::section $sizes 2]

    if {![llength $levels]} {
        lappend lines [husgen::netlist::ladder $sizes] "* mirror reference and ladder" \
            "Iref vb 0 dc $iref" \
            {*}[husgen::netlist::strings ref [dict get $sizes ref_series] \
                [dict get $sizes ref_parallel] vb vdd vb vdd [dict get $sizes bias_unit]] \
            "Xladder vcm vg1 vg2 vb vdd 0 ladder"
    } else {
        lappend lines "* ideal levels"
        foreach node {vcm vg1 vg2 vb} {
            lappend lines "V$node $node 0 dc [dict get $levels $node]"
        }
    }

    lappend lines "" "* sections and input" "Vdd vdd 0 dc $vdd" \
        "Vip inp vcm dc 0 $input" "Vin vcm inn dc 0 $input" \
        "X1 inp inn mp mn vg1 vb vdd 0 section1" \
        "X2 mp mn outp outn vg2 vb vdd 0 section2" \
        "" ".control" "set num_threads=1" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

# Unit instances of each cell in a deck whose subcircuits are placed once
proc unit_counts {text} {
    set counts {}
    foreach cell {pfet_unit mirror_unit nfet_unit mim_unit} {
        dict set counts $cell [regexp -all -line "^X\\S*\\s.*\\s$cell\\s*\$" $text]
    }
    return $counts
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc stop {message} {
    puts stderr "ladder_transient: $message"
    exit 1
}

# Runs the deck in its own folder and returns the wall seconds and the log.
proc run {name text} {
    global work
    set folder [file join $work $name]
    husgen::write_text [file join $folder $name.sp] $text
    set start [clock milliseconds]
    if {[catch {husgen::run $folder {} [list ngspice -b $name.sp]} log]} {
        stop "run $name failed: $log"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    husgen::write_text [file join $folder $name.log] $log
    return [list $seconds $log]
}

proc figure {name log label} {
    if {![regexp -line "^\\s*$label\\s*=\\s*(\\S+)" $log -> value] ||
        ![string is double -strict $value]} {
        stop "run $name printed no $label"
    }
    return $value
}

proc median {values} {
    return [lindex [lsort -real $values] [expr {[llength $values] / 2}]]
}

# ------------------------------------------------------------------------------
# Operating point of the ladder build
# ------------------------------------------------------------------------------

set nodes {vcm vg1 vg2 vb}
set log [lindex [run a_op [deck $sizes {} [list op {*}[lmap node $nodes {string cat "print v($node)"}]]]] 1]
set levels [dict create]
foreach node $nodes {
    dict set levels $node [figure a_op $log "v\\($node\\)"]
}

# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

set control {
    "tran 10u 6m 0 10u"
    "let vd = v(outp) - v(outn)"
    "let vd_end = vd\[length(vd) - 1\]"
    "print vd_end"
    "rusage all"
}
set builds [list \
    a "mirror unit, ladder"  [deck $sizes {} $control] \
    b "pfet unit, ladder"    [deck [pfet_build $sizes] {} $control] \
    c "ideal levels"         [deck $sizes $levels $control]]

puts [format "levels of a   VCM %.4f  VG1 %.4f  VG2 %.4f  VB %.4f V" {*}[dict values $levels]]
puts [format "%-5s %-20s %5s %7s %5s %5s %6s %9s %11s %12s" build bias \
    pfet mirror nfet mim total "wall (s)" "ngspice (s)" "vd 6 ms (mV)"]
foreach {build label text} $builds {
    set walls {}
    set analyses {}
    set outputs {}
    for {set pass 1} {$pass <= $repeat} {incr pass} {
        set name ${build}_$pass
        lassign [run $name $text] wall log
        lappend walls $wall
        lappend analyses [figure $name $log "Total analysis time \\(seconds\\)"]
        lappend outputs [figure $name $log vd_end]
    }
    if {[llength [lsort -unique $outputs]] != 1} {
        stop "runs of build $build end on different outputs: $outputs"
    }
    set counts [unit_counts $text]
    puts [format "%-5s %-20s %5d %7d %5d %5d %6d %9.2f %11.2f %12.4f" $build $label \
        {*}[dict values $counts] [tcl::mathop::+ {*}[dict values $counts]] \
        [median $walls] [median $analyses] [expr {[lindex $outputs 0] * 1e3}]]
}

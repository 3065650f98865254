#!/usr/bin/env tclsh
# ==============================================================================
# mirror_reference.tcl    Held and diode mirror reference over the corners
# ==============================================================================
#
# Usage: tclsh doc/studies/mirror_reference.tcl ?SIZES? (from the project's
# root, SIZES defaults to build/size/shaper.tcl). Runs the operating point of
# the size-check deck with the held reference and with a diode reference, and
# at tt both again with a reference of one string of two units at twice the
# current, which splits the mirror error into its stack and V_SD parts.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require husgen

if {$argc > 1} {
    puts stderr "husgen: usage: tclsh doc/studies/mirror_reference.tcl ?SIZES?"
    exit 1
}
set source [expr {$argc ? [lindex $argv 0] : [file join $root build size shaper.tcl]}]

if {[catch {husgen::sizes::load $source} fault]} {
    puts stderr $fault
    exit 1
}

# The sizing is rerun by other steps, so the decks read a copy.
set work [file join $root build study_mirror]
file mkdir [file join $work decks]
file copy -force $source [file join $work sizes.tcl]
set sizes [husgen::sizes::load [file join $work sizes.tcl]]

set vdd      0.6
set corners  {tt ss ff tt_cold tt_hot ff_hot ss_cold}
set variants {held diode}
set pairs    {held_pair diode_pair}
set jobs     2

# ==============================================================================
# Deck edits
# ==============================================================================

# Every MB string ends on a 0 V source into its section's M1 source, named
# Vmb<half>_<string>, so the deck reads each string's current.
proc probe_strings {text} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^Xmb([pn])_(\d+)_(\d+) (sp[pn]) (.*)$} $line -> half string unit drain rest]} {
            set end mb${half}_${string}_end
            lappend lines "Xmb${half}_${string}_$unit $end $rest" "Vmb${half}_$string $end $drain 0"
            incr count
            continue
        }
        lappend lines $line
    }
    if {!$count} {
        error "husgen: the shaper deck has no MB string ending on a section's M1 source"
    }
    return [join $lines \n]
}

# The reference block of the written shaper, a diode, replaced by the
# netlist writer's reference of variant for sizes.
proc with_reference {sizes text variant} {
    set start [string first "* mirror reference\n" $text]
    set stop [string first "* start pull-down" $text]
    if {$start < 0 || $stop < $start} {
        error "husgen: the shaper deck has no mirror reference block to replace"
    }
    set block [join [husgen::netlist::reference $sizes $variant] \n]\n
    return [string replace $text $start [expr {$stop - 1}] $block]
}

# The reference as one string of two units at twice IREF. The ladder's feed
# keeps its own strings and current.
proc make_pair {sizes text variant} {
    set pair [dict replace $sizes ref_series 2 ref_parallel 1]
    set text [with_reference $pair $text $variant]
    if {![regexp {\nIref iref 0 \{ptat \* ([^\}]+)\}} $text line current]} {
        error "husgen: the shaper deck has no Iref line"
    }
    if {![string is double -strict $current]} {
        error "husgen: the shaper deck's Iref current '$current' is not a number"
    }
    set doubled [format %.6g [expr {2 * $current}]]
    return [string map [list $line "\nIref iref 0 {ptat * $doubled}"] $text]
}

# ==============================================================================
# Deck
# ==============================================================================

# Series and parallel count of the reference of variant.
proc reference_strings {sizes variant} {
    if {[string match *_pair $variant]} {
        return {2 1}
    }
    return [list [dict get $sizes ref_series] [dict get $sizes ref_parallel]]
}

proc string_names {sizes} {
    set names {}
    foreach index [dict get $sizes sections] {
        set values [husgen::sizes::section $sizes $index]
        foreach half {p n} {
            for {set string 1} {$string <= [dict get $values mb_parallel]} {incr string} {
                lappend names mb$index$half$string
            }
        }
    }
    return $names
}

proc figure_names {sizes} {
    set names {idd_na vb_v vsd_ref_mv ref_na pull_pa}
    foreach index [dict get $sizes sections] {
        lappend names vsd_mb${index}_mv
    }
    foreach name [string_names $sizes] {
        lappend names ${name}_na
    }
    return $names
}

# The size-check deck up to its ac analysis, then the string currents and
# the reference's V_SD.
proc deck {sizes corner variant} {
    global vdd
    set text [husgen::benches::shaper_check $sizes $corner $vdd]
    set cut [string first "\nac dec" $text]
    if {$cut < 0} {
        error "husgen: the size-check deck has no ac analysis to cut"
    }
    set text [probe_strings [string range $text 0 $cut-1]]
    set kind [lindex [split $variant _] 0]
    if {[string match *_pair $variant]} {
        set text [make_pair $sizes $text $kind]
    } else {
        set text [with_reference $sizes $text $kind]
    }
    set drain [expr {$kind eq "diode" ? "iref" : "xdut.hold"}]

    set lines [list $text "let vb_v = v(iref)" "let vsd_ref_mv = 1e3 * (v(vdd) - v($drain))" \
        "let pull_pa = 1e12 * @m.xdut.xstart.xpull.msky130_fd_pr__nfet_01v8\[id\]" "let ref_na = 0"]
    for {set string 1} {$string <= [lindex [reference_strings $sizes $variant] 1]} {incr string} {
        lappend lines "let ref_na = ref_na + 1e9 * @m.xdut.xref_${string}_01.xm0.msky130_fd_pr__pfet_01v8_lvt\[id\]"
    }
    foreach name [string_names $sizes] {
        regexp {^mb(\d+)([pn])(\d+)$} $name -> index half string
        lappend lines "let ${name}_na = 1e9 * i(v.xdut.xsection$index.vmb${half}_$string)"
    }
    lappend lines "print [figure_names $sizes]" ".endc" "" ".end"
    return [join $lines \n]\n
}

# ==============================================================================
# Runs
# ==============================================================================

set runs {}
foreach variant $variants {
    foreach corner $corners {
        lappend runs [list $variant $corner]
    }
}
foreach variant $pairs {
    lappend runs [list $variant tt]
}

set decks [dict create]
foreach run $runs {
    lassign $run variant corner
    set path [file join $work decks ${variant}_$corner.sp]
    dict set decks $run [husgen::write_text $path [deck $sizes $corner $variant]]
}
set queues [husgen::benches::deal [dict values $decks] $jobs]

# A deck whose operating point fails still leaves its log, and its row is
# listed as having no figures.
if {[catch {husgen::model::run_decks $queues} fault]} {
    puts $fault
}

# ==============================================================================
# Figures
# ==============================================================================

# Figures of a run as a dict, or an empty dict when its log lacks any.
proc read_run {sizes path} {
    set log [file rootname $path].log
    if {![file exists $log]} {
        return {}
    }
    set output [husgen::read_text $log "no ngspice log"]
    if {[catch {husgen::benches::figures $path $output [figure_names $sizes]} figures]} {
        return {}
    }
    return $figures
}

# Leg current of each section in nA, the mean of its two halves, its error
# against I_B at the corner and its copy error against the current the
# reference carries, both in percent, and the replica's V_SD.
proc legs {sizes corner variant figures} {
    husgen::model::check_corners [list $corner]
    foreach name [list vb_v vsd_ref_mv ref_na {*}[lmap name [string_names $sizes] {string cat ${name}_na}]] {
        if {![dict exists $figures $name]} {
            error "husgen: the figures of $variant at $corner have no $name"
        }
    }
    lassign [dict get $husgen::model::corners $corner] - - ptat
    set bias [expr {$ptat * [dict get $sizes i_bias] * 1e9}]
    lassign [reference_strings $sizes $variant] series parallel
    set replica [expr {1e3 * ($::vdd - [dict get $figures vb_v]) - [dict get $figures vsd_ref_mv]}]
    set result [dict create i_b $bias vsd_replica_mv $replica]
    foreach index [dict get $sizes sections] {
        set values [husgen::sizes::section $sizes $index]
        set ratio [expr {double([dict get $values mb_parallel]) / [dict get $values mb_series] \
            * $series / $parallel}]
        set sum 0.0
        set names [lsearch -all -inline -regexp [string_names $sizes] "^mb$index\[pn\]"]
        foreach name $names {
            set sum [expr {$sum + [dict get $figures ${name}_na]}]
        }
        set leg [expr {$sum / 2}]
        dict set result leg$index $leg
        dict set result error$index [expr {100 * ($leg / $bias - 1)}]
        dict set result copy$index [expr {100 * ($leg / ($ratio * [dict get $figures ref_na]) - 1)}]
    }
    return $result
}

set results [dict create]
foreach run $runs {
    lassign $run variant corner
    set figures [read_run $sizes [dict get $decks $run]]
    if {[dict size $figures]} {
        set figures [dict merge $figures [legs $sizes $corner $variant $figures]]
    }
    dict set results $run $figures
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set indices [dict get $sizes sections]
puts "sizes [file join $work sizes.tcl], I_B [format %.4g [expr {[dict get $sizes i_bias] * 1e9}]] nA at 27 C"
foreach variant [list {*}$variants {*}$pairs] {
    puts ""
    puts $variant
    set header [format "%-8s %7s %8s %7s %7s %7s %8s" corner I_B_nA idd_nA VB_mV ref_mV rep_mV pull_pA]
    foreach index $indices {
        append header [format " %7s %8s %7s %7s" mb${index}_mV leg${index}_nA err${index}_% copy${index}_%]
    }
    puts $header
    foreach run $runs {
        lassign $run name corner
        if {$name ne $variant} {
            continue
        }
        set figures [dict get $results $run]
        if {![dict size $figures]} {
            puts [format "%-8s no operating point" $corner]
            continue
        }
        set replica [format %.1f [dict get $figures vsd_replica_mv]]
        if {[string match diode* $variant]} {
            set replica -
        }
        set row [format "%-8s %7.4f %8.3f %7.1f %7.1f %7s %8.2f" $corner [dict get $figures i_b] \
            [dict get $figures idd_na] \
            [expr {1e3 * [dict get $figures vb_v]}] [dict get $figures vsd_ref_mv] \
            $replica [dict get $figures pull_pa]]
        foreach index $indices {
            append row [format " %7.1f %8.4f %7.2f %7.2f" [dict get $figures vsd_mb${index}_mv] \
                [dict get $figures leg$index] [dict get $figures error$index] \
                [dict get $figures copy$index]]
        }
        puts $row
    }
}

puts ""
puts "MB strings, nA"
foreach run $runs {
    set figures [dict get $results $run]
    if {![dict size $figures]} {
        continue
    }
    set row [format "%-18s" [join $run " "]]
    foreach name [string_names $sizes] {
        append row [format " %s %.4f" $name [dict get $figures ${name}_na]]
    }
    puts $row
}

# ------------------------------------------------------------------------------
# Spread and worst supply
# ------------------------------------------------------------------------------

# Spread of the error over every section and worst idd over the corners
# given; corners without an operating point are named.
proc summary {results indices variant corners} {
    set errors {}
    set currents {}
    set missing {}
    foreach corner $corners {
        if {![dict exists $results [list $variant $corner]]} {
            error "husgen: no run of $variant at $corner"
        }
        set figures [dict get $results [list $variant $corner]]
        if {![dict size $figures]} {
            lappend missing $corner
            continue
        }
        foreach name [list idd_na {*}[lmap index $indices {string cat error$index}]] {
            if {![dict exists $figures $name]} {
                error "husgen: the run of $variant at $corner has no $name"
            }
        }
        foreach index $indices {
            lappend errors [dict get $figures error$index]
        }
        lappend currents [dict get $figures idd_na]
    }
    if {![llength $errors]} {
        return "no operating point"
    }
    set errors [lsort -real $errors]
    set text [format "error %+.2f to %+.2f %% (spread %.2f), worst idd %.3f nA" \
        [lindex $errors 0] [lindex $errors end] \
        [expr {[lindex $errors end] - [lindex $errors 0]}] [tcl::mathfunc::max {*}$currents]]
    if {[llength $missing]} {
        append text ", no operating point at [join $missing {, }]"
    }
    return $text
}

puts ""
foreach variant $variants {
    puts [format "%-6s five corners  %s" $variant [summary $results $indices $variant {tt ss ff tt_cold tt_hot}]]
    puts [format "%-6s with ff_hot   %s" $variant [summary $results $indices $variant {tt ss ff tt_cold tt_hot ff_hot}]]
}

# ------------------------------------------------------------------------------
# Stack and V_SD parts at tt
# ------------------------------------------------------------------------------

# The pair matches one MB string in units and current, so it has no stack
# part. Each part is a difference at tt, taken both ways to show how far
# the two parts add.
puts ""
puts "split at tt, percent"
foreach index $indices {
    set errors [dict create]
    foreach variant [list {*}$variants {*}$pairs] {
        set figures [dict get $results [list $variant tt]]
        if {![dict size $figures]} {
            puts "section $index: $variant has no operating point at tt"
            continue
        }
        dict set errors $variant [dict get $figures error$index]
    }
    if {[dict size $errors] < 4} {
        continue
    }
    dict with errors {
        puts [format "section %d: diode %+.2f, held %+.2f, diode pair %+.2f, held pair %+.2f" \
            $index $diode $held $diode_pair $held_pair]
        puts [format "    V_SD part %+.2f (pairs) %+.2f (four units), stack part %+.2f (held) %+.2f (diodes)" \
            [expr {$diode_pair - $held_pair}] [expr {$diode - $held}] \
            [expr {$held - $held_pair}] [expr {$diode - $diode_pair}]]
    }
}

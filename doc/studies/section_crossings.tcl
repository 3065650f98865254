#!/usr/bin/env tclsh
# ==============================================================================
# section_crossings.tcl    Section bench at the crossings ss_cold and ff_hot
# ==============================================================================
#
# Run from the project's root after `signoff run signoff/shaper.toml` (or
# `--only spec`), which leaves the section bench of each corner, with the
# extracted section1, under build/signoff/shaper/spec/section. The ss and ff
# decks are copied and moved to -20 C and 85 C with their PTAT scale, since
# the specification names no crossing corner for signoff sim.

set source [file join build signoff shaper spec section]
set work   [file join [pwd] section_crossings.run]

#        crossing  from  temp  ptat
set crossings {
    ss_cold   ss    -20   0.843412
    ff_hot    ff    85    1.193237
}
set figures {idd_na vcm_v vg_v limit_mv vsd_mb_mv vsd_m1_mv vsd_m2_mv vsd_margin_mv k_db f0_hz}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

puts [format "%-8s %s" crossing [join $figures "  "]]
foreach {crossing from temp ptat} $crossings {
    set deck [file join $source $from run.sp]
    if {![file exists $deck]} {
        puts stderr "section_crossings: no $deck, run signoff first"
        exit 1
    }
    set folder [file join $work $crossing]
    file mkdir $folder
    file copy -force [file join $source $from cells.spice] $folder

    set text [read_file $deck]
    if {![regsub -all -line {^\.temp .*$} $text ".temp $temp" text]
            || ![regsub -all -line {^\.param ptat=.*$} $text ".param ptat=$ptat" text]} {
        puts stderr "section_crossings: $deck sets no .temp or ptat"
        exit 1
    }
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle

    set here [pwd]
    cd $folder
    catch {exec ngspice -b run.sp 2>@1} log
    cd $here
    set row {}
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)" $log -> value]} {
            set value "-"
        }
        lappend row $value
    }
    puts [format "%-8s %s" $crossing [join $row "  "]]
}

# ==============================================================================
# netlist.test    Sizing files, section, ladder and shaper netlists
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work  [scratch netlist]
set cases [file join $root tests cases sizes]
set plain [husgen::sizes::load [file join $root specs section_plain.tcl]]
set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]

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
        [regexp -line {^Xm2n_1_02 VSS VG m2n_1_1 OUTN pfet_unit$} $text] \
        [regexp -line {^Xmbp_2_16 spp VB mbp_2_15 VDD pfet_unit$} $text]
} -result {1 1 1}

test netlist-m2-gate "every M2 unit has its gate on VG" -body {
    set text [husgen::netlist::section $ladder 1]
    list [llength [regexp -all -inline -line {^Xm2[pn]_\S+ \S+ VG \S+ \S+ pfet_unit$} $text]] \
        [llength [regexp -all -inline -line {^Xm2[pn]_\S+ } $text]]
} -result {16 16}

test netlist-mirror-unit "the ladder sizes string MB from the mirror unit, M1 and M2 from the unit pfet" -body {
    set text [husgen::netlist::section $ladder 1]
    list [llength [regexp -all -inline -line {^Xmb[pn]_\S+ .* mirror_unit$} $text]] \
        [llength [regexp -all -inline -line {^Xm[12][pn]_\S+ .* pfet_unit$} $text]] \
        [instances $text mim_unit]
} -result {8 32 30}

test netlist-per-section "a second section with other counts is written with its own" -body {
    set sizes [husgen::sizes::load [file join $cases two_sections.tcl]]
    set one [husgen::netlist::section $sizes 1]
    set two [husgen::netlist::section $sizes 2]
    list [instances $one pfet_unit] [instances $two pfet_unit] [instances $two mim_unit] \
        [string match "*.subckt section2 INP INN OUTP OUTN VG VB PRE VDD VSS*" $two]
} -result {72 76 14 1}

# Each switch shorts the plates of one capacitor, gate on PRE and bulk on VSS.
test netlist-switches "every section has a switch across C1 and one across C2" -body {
    regexp -all -inline -line {^\S+ .* precharge_switch$} [husgen::netlist::section $ladder 2]
} -result {{Xpre1 spp PRE spn VSS precharge_switch} {Xpre2 OUTP PRE OUTN VSS precharge_switch}}

test netlist-written "the command writes section1.spice" -body {
    lassign [netlist_run [file join $root specs section_plain.tcl] 1] code output files
    list $code [lmap file $files {file tail $file}]
} -result {0 section1.spice}

test netlist-written-ladder "the command writes the ladder and the shaper beside the sections of a sizing with one" -body {
    lassign [netlist_run [file join $root specs section_ladder.tcl]] code output files
    list $code [lsort [lmap file $files {file tail $file}]]
} -result {0 {ladder.spice section1.spice section2.spice shaper.spice}}

test netlist-written-part "a part of the sections gets the ladder and no shaper" -body {
    lassign [netlist_run [file join $root specs section_ladder.tcl] 1] code output files
    list $code [lsort [lmap file $files {file tail $file}]]
} -result {0 {ladder.spice section1.spice}}

# ------------------------------------------------------------------------------
# Level ladder
# ------------------------------------------------------------------------------

# Diodes of the ladder as {level {diode ...}}, each diode {top bottom well}:
# the net at its VDD end, the net at its other end and the well of its units.
proc diodes {text} {
    set result [dict create]
    foreach {- level step string unit drain gate source well} [regexp -all -inline -line \
            {^X(vcm|vg\d)_d(\d)_(\d+)_(\d+) (\S+) (\S+) (\S+) (\S+) mirror_unit$} $text] {
        if {$unit == 1} {
            dict set result $level $step,$string top $source
            dict set result $level $step,$string well $well
        }
        dict set result $level $step,$string bottom $drain
        dict set result $level $step,$string gate $gate
    }
    return $result
}

test netlist-ladder-ports "the ladder has a level per section besides VCM" -body {
    regexp -line -inline {^\.subckt ladder .*$} [husgen::netlist::ladder $ladder]
} -result {{.subckt ladder VCM VG1 VG2 VB VDD VSS}}

test netlist-ladder-steps "VCM, VG1 and VG2 hang one, two and three diodes under VDD" -body {
    set levels [diodes [husgen::netlist::ladder $ladder]]
    lmap level {vcm vg1 vg2} {dict size [dict get $levels $level]}
} -result {1 2 3}

test netlist-ladder-chain "each diode is a diode from the one above it down to its level" -body {
    set levels [diodes [husgen::netlist::ladder $ladder]]
    set chain {}
    foreach step {1,1 2,1 3,1} {
        set diode [dict get $levels vg2 $step]
        lappend chain [dict get $diode top] [dict get $diode bottom] \
            [expr {[dict get $diode gate] eq [dict get $diode bottom]}] \
            [expr {[dict get $diode well] eq [dict get $diode top]}]
    }
    return $chain
} -result {VDD vg2_t1 1 1 vg2_t1 vg2_t2 1 1 vg2_t2 VG2 1 1}

test netlist-ladder-sinks "every level and the sink reference are strung from the nfet unit" -body {
    set text [husgen::netlist::ladder $ladder]
    lmap prefix {nref vcm_k vg1_k vg2_k} {
        set lines [regexp -all -inline -line "^X${prefix}_\\S+ .* nfet_unit\$" $text]
        list [llength $lines] [lindex [regexp -inline -line "^X${prefix}_1_04 (\\S+) NREF \\S+ VSS nfet_unit\$" $text] 1]
    }
} -result {{4 NREF} {4 VCM} {4 VG1} {4 VG2}}

test netlist-ladder-feed "the sink reference is fed by a copy of the mirror reference from VB" -body {
    set text [husgen::netlist::ladder $ladder]
    list [llength [regexp -all -inline -line {^Xfeed_1_0\d \S+ VB \S+ VDD mirror_unit$} $text]] \
        [regexp -line {^Xfeed_1_04 NREF VB feed_1_3 VDD mirror_unit$} $text]
} -result {4 1}

test netlist-ladder-no-multiplier "no ladder instance carries m=" -body {
    regexp -nocase {\sm=} [husgen::netlist::ladder $ladder]
} -result 0

test netlist-ladder-missing "a sizing without a ladder has no ladder to write" -body {
    husgen::netlist::ladder $plain
} -returnCodes error -match glob -result "husgen: */section_plain.tcl: no ladder"

# ------------------------------------------------------------------------------
# Shaper
# ------------------------------------------------------------------------------

test netlist-shaper-ports "the shaper's ports, title and writer line" -body {
    set text [husgen::netlist::shaper $ladder]
    list [regexp -line -inline {^\.subckt shaper .*$} $text] \
        [regexp -line {^\* shaper\.spice    \S} $text] \
        [regexp -line {^\* Written by husgen netlist from section_ladder\.tcl, do not edit by hand\.$} $text] \
        [regexp -line {^\.ends shaper$} $text]
} -result {{{.subckt shaper INP INN OUTP OUTN VCM IREF PRE VDD VSS}} 1 1 1}

test netlist-shaper-cascade "section 1 drives section 2, each on its own level and VB on IREF" -body {
    regexp -all -inline -line {^Xsection.*$} [husgen::netlist::shaper $ladder]
} -result {{Xsection1 INP INN out1p out1n vg1 IREF PRE VDD VSS section1} {Xsection2 out1p out1n OUTP OUTN vg2 IREF PRE VDD VSS section2}}

test netlist-shaper-ladder "one ladder sets VCM and every section's level from IREF" -body {
    regexp -all -inline -line {^X\S+ .* ladder$} [husgen::netlist::shaper $ladder]
} -result {{Xladder VCM vg1 vg2 IREF VDD VSS ladder}}

# Mirror reference of the ladder sizes: one string of 4 mirror units, a
# diode from VDD to IREF with every well on VDD.
test netlist-shaper-reference "the shaper's reference is a diode string of the bias unit from VDD to IREF" -body {
    regexp -all -inline -line {^X(?:ref|hold)_.*$} [husgen::netlist::shaper $ladder]
} -result {{Xref_1_01 ref_1_1 IREF VDD VDD mirror_unit} {Xref_1_02 ref_1_2 IREF ref_1_1 VDD mirror_unit} {Xref_1_03 ref_1_3 IREF ref_1_2 VDD mirror_unit} {Xref_1_04 IREF IREF ref_1_3 VDD mirror_unit}}

# Other counts: the reference is 2 strings of 24 unit pfets.
test netlist-shaper-reference-other "a reference of other counts is built from the sizing's own" -body {
    set sizes [husgen::sizes::load [file join $root tests cases benches section_other.tcl]]
    set text [husgen::netlist::shaper $sizes]
    list [llength [regexp -all -inline -line {^Xref_\d_\d+ \S+ IREF \S+ VDD pfet_unit$} $text]] \
        [regexp -all -line {^Xref_\d_24 IREF IREF ref_\d_23 VDD pfet_unit$} $text] \
        [regexp -all -line {^Xref_\d_01 ref_\d_1 IREF VDD VDD pfet_unit$} $text]
} -result {48 2 2}

test netlist-reference-diode "the diode is the reference's default" -body {
    list [expr {[husgen::netlist::reference $ladder] eq [husgen::netlist::reference $ladder diode]}] \
        [lindex [husgen::netlist::reference $ladder] 0]
} -result {1 {* mirror reference}}

# Held, the ladder sizes' reference ends on hold. Its share of an MB leg is
# (1/32) / (2/16) = 0.25, so the replica is 4 x 0.25 = 1 string of M1's 2
# units from hold to IREF, gate on VCM and well on hold.
test netlist-reference-held "the held reference sits on a replica of M1 between hold and IREF" -body {
    husgen::netlist::reference $ladder held
} -result {{* mirror reference held at the V_SD of MB} {Xref_1_01 ref_1_1 IREF VDD VDD mirror_unit} {Xref_1_02 ref_1_2 IREF ref_1_1 VDD mirror_unit} {Xref_1_03 ref_1_3 IREF ref_1_2 VDD mirror_unit} {Xref_1_04 hold IREF ref_1_3 VDD mirror_unit} {Xhold_1_01 hold_1_1 VCM hold hold pfet_unit} {Xhold_1_02 IREF VCM hold_1_1 hold pfet_unit}}

# Other counts: a share of (2/24) / (3/8) = 0.222 of section 1's leg, so M1's
# 3 strings give 0.67 replica strings, rounded to one string of M1's single
# unit.
test netlist-reference-held-other "a held reference of other counts rounds its replica" -body {
    set sizes [husgen::sizes::load [file join $root tests cases benches section_other.tcl]]
    set lines [husgen::netlist::reference $sizes held]
    list [llength [lsearch -all -regexp $lines {^Xref_\d_\d+ \S+ IREF \S+ VDD pfet_unit$}]] \
        [llength [lsearch -all -regexp $lines {^Xref_\d_24 hold IREF ref_\d_23 VDD pfet_unit$}]] \
        [lsearch -all -inline -glob $lines Xhold_*]
} -result {48 2 {{Xhold_1_01 IREF VCM hold hold pfet_unit}}}

# Replica strings at a share of 0.25 for other M1 counts of section 1:
# 7 x 0.25 = 1.75 rounds up, 5 x 0.25 = 1.25 down and 1 x 0.25 = 0.25 to
# nothing, which is raised to one string. Section 2 keeps its M1 of 4
# strings of 2, which the replica must not follow.
foreach {parallel strings} {7 2 5 1 1 1} {
    test netlist-reference-replica-$parallel "an M1 of $parallel strings gives a replica of $strings" -body {
        set sizes $ladder
        dict set sizes section1 m1_parallel $parallel
        dict set sizes section1 m1_series 3
        set lines [husgen::netlist::reference $sizes held]
        list [llength [lsearch -all -regexp $lines {^Xhold_\d+_\d+ \S+ VCM \S+ hold pfet_unit$}]] \
            [llength [lsearch -all -regexp $lines {^Xhold_\d+_03 IREF VCM hold_\d+_2 hold pfet_unit$}]]
    } -result [list [expr {3 * $strings}] $strings]
}

test netlist-reference-unknown "a reference variant that doesn't exist is refused with one line" -body {
    husgen::netlist::reference $ladder mirror
} -returnCodes error -result "husgen: mirror reference 'mirror' is not diode or held"

test netlist-shaper-start "the shaper places the start pull-down on PRE and IREF" -body {
    regexp -all -inline -line {^X\S+ .* start$} [husgen::netlist::shaper $ladder]
} -result {{Xstart PRE IREF VDD VSS start}}

# A third section, copied from the second, sits between out2 and the outputs.
test netlist-shaper-three "a third section takes its input from the second's inner outputs" -body {
    set sizes $ladder
    dict set sizes section3 [dict get $sizes section2]
    dict set sizes sections {1 2 3}
    set text [husgen::netlist::shaper $sizes]
    list {*}[regexp -all -inline -line {^Xsection.*$} $text] \
        {*}[regexp -all -inline -line {^Xladder .*$} $text]
} -result {{Xsection1 INP INN out1p out1n vg1 IREF PRE VDD VSS section1} {Xsection2 out1p out1n out2p out2n vg2 IREF PRE VDD VSS section2} {Xsection3 out2p out2n OUTP OUTN vg3 IREF PRE VDD VSS section3} {Xladder VCM vg1 vg2 vg3 IREF VDD VSS ladder}}

test netlist-shaper-nets "the nets on each section's inputs and outputs" -body {
    lmap index {1 2} {husgen::netlist::shaper_nets $ladder $index}
} -result {{INP INN out1p out1n} {out1p out1n OUTP OUTN}}

test netlist-shaper-nets-unknown "a section the sizing doesn't have has no nets" -body {
    husgen::netlist::shaper_nets $ladder 3
} -returnCodes error -match glob -result "husgen: */section_ladder.tcl: no section3"

test netlist-shaper-no-multiplier "no shaper instance carries m=" -body {
    regexp -nocase {\sm=} [husgen::netlist::shaper $ladder]
} -result 0

test netlist-shaper-written "write_shaper writes the shaper file and returns its path" -body {
    set folder [file join $work shaper]
    set path [husgen::netlist::write_shaper $ladder $folder]
    list [expr {$path eq [file join $folder shaper.spice]}] \
        [expr {[read_text $path] eq [husgen::netlist::shaper_file $ladder]}]
} -result {1 1}

test netlist-shaper-no-ladder "a sizing without a ladder is refused with one line" -body {
    set folder [file join $work shaper_plain]
    set code [catch {husgen::netlist::write_shaper $plain $folder} message]
    list $code [string match "husgen: */section_plain.tcl: no ladder" $message] \
        [llength [split $message \n]] [file exists $folder]
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Start pull-down
# ------------------------------------------------------------------------------

set start [husgen::netlist::start $ladder]

test netlist-start-ports "the start pull-down's ports, title and writer line" -body {
    list [regexp -line -inline {^\.subckt start .*$} $start] \
        [regexp -line {^\* start\.spice    \S} $start] \
        [regexp -line {^\* Written by husgen netlist from section_ladder\.tcl, do not edit by hand\.$} $start] \
        [regexp -all -line {^\.ends start$} $start]
} -result {{{.subckt start PRE VB VDD VSS}} 1 1 1}

test netlist-start-devices "every device of the start pull-down in order" -body {
    regexp -all -inline -line {^X.*$} $start
} -result {{Xcouple PRE edge sky130_fd_pr__cap_mim_m3_1 w=4 l=4} {Xpass kick VSS edge PRE pfet_unit} {Xhold kick VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2} {Xpull VB kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {Xsense_1_01 sense_top VB VDD VDD mirror_unit} {Xenable sense_top PRE sense VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {Xdiode sense sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {Xclear kick sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42} {Xclamp VSS edge edge PRE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58}}

# The kit's layouts put 0.29 um of diffusion beside the gate, so each kit
# transistor's ad and as are W x 0.29 and pd and ps are 2 (W + 0.29).
test netlist-start-diffusion "the diffusion of every kit transistor follows its width" -body {
    set result {}
    foreach line [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__[np]fet_\S+ .*$} $start] {
        set values [dict create]
        foreach field [lsearch -all -inline [split $line] *=*] {
            lassign [split $field =] key value
            dict set values $key $value
        }
        dict with values {
            set area [expr {$w * 0.29}]
            set perimeter [expr {2 * ($w + 0.29)}]
            lappend result [expr {abs($ad - $area) < 1e-9 && abs($as - $area) < 1e-9
                && abs($pd - $perimeter) < 1e-9 && abs($ps - $perimeter) < 1e-9}]
        }
    }
    return $result
} -result {1 1 1 1 1}

test netlist-start-clamp-well "the clamp and the pass unit have their wells on PRE, not on a supply" -body {
    lmap line [regexp -all -inline -line {^X(?:clamp|pass) .*$} $start] {
        lrange [split $line] 0 4
    }
} -result {{Xpass kick VSS edge PRE} {Xclamp VSS edge edge PRE}}

# PRE's fall takes edge below VSS, so no n+ diffusion may sit on it: every
# device on edge is a MiM plate or a pfet whose well is PRE.
test netlist-start-edge "edge holds MiM plates and pfets with wells on PRE only" -body {
    set result {}
    foreach line [regexp -all -inline -line {^X\S+ .*\medge\M.*$} $start] {
        set fields [split $line]
        set cell [lindex [lsearch -all -inline -not $fields *=*] end]
        switch -glob -- $cell {
            *cap_mim* {lappend result [list [lindex $fields 0] mim]}
            *pfet*    {lappend result [list [lindex $fields 0] well [lindex $fields 4]]}
            default   {lappend result [list [lindex $fields 0] $cell]}
        }
    }
    return $result
} -result {{Xcouple mim} {Xpass well PRE} {Xclamp well PRE}}

test netlist-start-one-way "the pass unit joins edge to the kick node, gate on VSS, and Xhold loads the kick node" -body {
    list [regexp -line {^Xpass kick VSS edge PRE pfet_unit$} $start] \
        [regexp -line {^Xhold kick VSS sky130_fd_pr__cap_mim_m3_1 } $start] \
        [regexp -all -line {^Xcouple PRE kick } $start]
} -result {1 1 0}

# One 1/8 mirror unit is the sense string, and one unit pfet the pass.
test netlist-start-sense "the VB sense is one mirror unit from VDD to sense_top, gate on VB" -body {
    set lines [regexp -all -inline -line {^X\S+ .* (?:pfet|mirror|nfet)_unit$} $start]
    list [llength $lines] [regexp -line {^Xsense_1_01 sense_top VB VDD VDD mirror_unit$} $start]
} -result {2 1}

test netlist-start-no-multiplier "no start instance carries m=" -body {
    regexp -nocase {\sm\s*=} $start
} -result 0

test netlist-start-same "the start pull-down is the same for other sizes but its writer line" -body {
    set other [husgen::netlist::start [husgen::sizes::load [file join $root tests cases benches section_other.tcl]]]
    expr {[lrange [split $other \n] 2 end] eq [lrange [split $start \n] 2 end]}
} -result 1

# ------------------------------------------------------------------------------
# Shaper file
# ------------------------------------------------------------------------------

set shaper_file [husgen::netlist::shaper_file $ladder]

test netlist-file-order "the shaper file holds the shaper, each section, the ladder and the start pull-down" -body {
    list [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+) } $shaper_file] {set name}] \
        [lmap {- name} [regexp -all -inline -line {^\.ends (\S+)$} $shaper_file] {set name}]
} -result {{shaper section1 section2 ladder start} {shaper section1 section2 ladder start}}

test netlist-file-parts "each part of the shaper file is the writer's own text" -body {
    set parts [list [husgen::netlist::shaper $ladder] [husgen::netlist::section $ladder 1] \
        [husgen::netlist::section $ladder 2] [husgen::netlist::ladder $ladder] \
        [husgen::netlist::start $ladder]]
    expr {$shaper_file eq [join $parts \n]}
} -result 1

# Every cell placed in the file is one of its own subcircuits, a leaf cell
# or a device of the kit.
test netlist-file-closed "every cell placed in the shaper file is defined or a leaf" -body {
    set defined [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+) } $shaper_file] {set name}]
    set placed {}
    foreach line [regexp -all -inline -line {^X.*$} $shaper_file] {
        lappend placed [lindex [lsearch -all -inline -not [split $line] *=*] end]
    }
    lsearch -all -inline -not -regexp [lsort -unique $placed] \
        "^([join $defined |]|pfet_unit|mirror_unit|nfet_unit|mim_unit|precharge_switch|sky130_fd_pr__\\S+)\$"
} -result {}

test netlist-file-no-multiplier "no instance of the shaper file carries m=" -body {
    regexp -nocase {\sm\s*=} $shaper_file
} -result 0

test netlist-file-no-ladder "a sizing without a ladder has no shaper file" -body {
    husgen::netlist::shaper_file $plain
} -returnCodes error -match glob -result "husgen: */section_plain.tcl: no ladder"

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
    bias-unit   bad_bias_unit.tcl   1 "husgen: */bad_bias_unit.tcl: bias_unit is nfet_unit, not one of pfet_unit, mirror_unit"
    no-sink     no_sink_series.tcl  1 "husgen: */no_sink_series.tcl: ladder has no sink_series"
    ladder-key  ladder_unknown.tcl  1 "husgen: */ladder_unknown.tcl: ladder has an unknown name diode_count"
} {
    test netlist-bad-$name "a bad sizing file ($name) fails with one line and writes nothing" -body {
        lassign [netlist_run [file join $cases $sizing] $index] code output files
        list $code [string match $message $output] [llength [split $output \n]] [llength $files]
    } -result {1 1 1 0}
}

cleanupTests

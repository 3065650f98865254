# ==============================================================================
# layout.test    Section placement, Magic tiling and bad sizes
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work  [scratch layout]
set cases [file join $root tests cases sizes]
set plain [husgen::sizes::load [file join $root specs section_plain.tcl]]
set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]
testConstraint knownMiss 0

# Centroid of each device half as {device half} -> {x y}, in um.
proc centroids {values {bias pfet_unit}} {
    set points [dict create]
    foreach row [dict get [husgen::layout::plan $values $bias] rows] {
        foreach unit [dict get $row units] {
            dict lappend points [list [dict get $unit device] [dict get $unit half]] \
                [list [dict get $unit x] [dict get $row y]]
        }
    }
    set result [dict create]
    dict for {key list} $points {
        set x 0.0
        set y 0.0
        foreach point $list {
            set x [expr {$x + [lindex $point 0]}]
            set y [expr {$y + [lindex $point 1]}]
        }
        dict set result $key [list [expr {$x / [llength $list]}] [expr {$y / [llength $list]}]]
    }
    return $result
}

proc apart {a b} {
    return [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

test layout-common-centroid "both halves of MB, M1, M2 and C1 share a centroid" -body {
    set points [centroids [husgen::sizes::section $plain 1]]
    lmap device {mb m1 m2 c1} {
        expr {[apart [dict get $points [list $device A]] [dict get $points [list $device B]]] < 1e-6}
    }
} -result {1 1 1 1}

# One unit per half cannot share a centroid, so the two C2 units mirror
# through the centre of the capacitor grid, which is C1's centroid.
test layout-c2-mirrored "the C2 halves mirror through the C1 centroid" -body {
    set points [centroids [husgen::sizes::section $plain 1]]
    set a [dict get $points {c2 A}]
    set b [dict get $points {c2 B}]
    set middle [list [expr {([lindex $a 0] + [lindex $b 0]) / 2}] [expr {([lindex $a 1] + [lindex $b 1]) / 2}]]
    list [expr {[apart $middle [dict get $points {c1 A}]] < 1e-6}] [expr {[apart $a $b] > 1}]
} -result {1 1}

test layout-ladder-centroid "the ladder sizes share centroids with MB of mirror units" -body {
    set points [centroids [husgen::sizes::section $ladder 1] mirror_unit]
    lmap device {mb m1 m2 c1} {
        expr {[apart [dict get $points [list $device A]] [dict get $points [list $device B]]] < 1e-6}
    }
} -result {1 1 1 1}

# Rows of one cell each: {cell units} from the bottom.
proc row_cells {values bias} {
    lmap row [dict get [husgen::layout::plan $values $bias] rows] {
        list [dict get $row cell] [llength [dict get $row units]]
    }
}

# Four mirror-unit strings of two make a row of 99.7 um beside pair rows of
# 98.6 um, so they share one. Plain MB strings of 16 units are 87.4 um each
# beside pair rows of 24.6 um, so each takes its own.
test layout-mb-shared-row "MB strings share a row only where that comes nearer the pair rows" -body {
    list [lrange [row_cells [husgen::sizes::section $ladder 1] mirror_unit] 1 3] \
        [lrange [row_cells [husgen::sizes::section $plain 1] pfet_unit] 1 6]
} -result {{{mirror_unit 8} {pfet_unit 16} {pfet_unit 16}} {{pfet_unit 16} {pfet_unit 16} {pfet_unit 16} {pfet_unit 16} {pfet_unit 4} {pfet_unit 4}}}

test layout-switch-row "the bottom row holds the two precharge switches on their nets" -body {
    set row [lindex [dict get [husgen::layout::plan [husgen::sizes::section $ladder 1] mirror_unit] rows] 0]
    list [dict get $row kind] [dict get $row cell] [lmap unit [dict get $row units] {
        list [dict get $unit device] [dict get $unit nets]
    }]
} -result {nfet precharge_switch {{pre1 {D spp G PRE S spn B VSS}} {pre2 {D OUTP G PRE S OUTN B VSS}}}}

# The netlist writer's table sets the switches' nets, so a change to it
# reaches the layout too.
test layout-switch-table "the switch row follows the netlist writer's switch table" -setup {
    set saved $husgen::netlist::switches
    set husgen::netlist::switches {pre1 {spp spn VSS VSS} pre2 {OUTP OUTN VSS VSS}}
} -body {
    set row [lindex [dict get [husgen::layout::plan [husgen::sizes::section $plain 1] pfet_unit] rows] 0]
    lmap unit [dict get $row units] {dict get $unit nets G}
} -cleanup {
    set husgen::netlist::switches $saved
} -result {VSS VSS}

test layout-unused-port "a port that no unit uses is still labelled on its bus" -setup {
    set saved $husgen::netlist::switches
    set husgen::netlist::switches {pre1 {spp spn VSS VSS} pre2 {OUTP OUTN VSS VSS}}
} -body {
    set text [husgen::layout::script $plain 1 [file join $root cells]]
    list [regexp -line {^label PRE center metal2$} $text] [regexp -line {^port make 7$} $text]
} -cleanup {
    set husgen::netlist::switches $saved
} -result {1 1}

# The switch row starts at the left edge of the widest pfet row, so the
# tracks of the plates stay short.
test layout-switch-left "the switch row starts at the left edge of the pfet rows" -body {
    set switch $husgen::layout::switch
    set pfet $husgen::layout::pfet
    set edges {}
    foreach {sizes bias} [list $plain pfet_unit $ladder mirror_unit] {
        set rows [dict get [husgen::layout::plan [husgen::sizes::section $sizes 1] $bias] rows]
        set switch_edge [expr {[dict get [lindex [dict get [lindex $rows 0] units] 0] x] + [dict get $switch left]}]
        set pfet_edge [tcl::mathfunc::min {*}[lmap row [lrange $rows 1 end] {
            expr {[dict get $row kind] eq "pfet" ? [dict get [lindex [dict get $row units] 0] x] + [dict get $pfet left] : [continue]}
        }]]
        lappend edges [expr {abs($switch_edge - $pfet_edge) < 1e-6}]
    }
    set edges
} -result {1 1}

test layout-m2-gate "M2 units take their gate from VG" -body {
    set gates {}
    foreach row [dict get [husgen::layout::plan [husgen::sizes::section $ladder 1] mirror_unit] rows] {
        foreach unit [dict get $row units] {
            if {[dict get $unit device] eq "m2"} {
                lappend gates [dict get $unit nets G]
            }
        }
    }
    lsort -unique $gates
} -result VG

test layout-centroid-other-counts "other even counts still share centroids" -body {
    set sizes [husgen::sizes::load [file join $cases two_sections.tcl]]
    set points [centroids [husgen::sizes::section $sizes 2]]
    lmap device {mb m1 m2 c2} {
        expr {[apart [dict get $points [list $device A]] [dict get $points [list $device B]]] < 1e-6}
    }
} -result {1 1 1 1}

# Five C1 units per half leave one pair of slots with one unit of each half,
# so the halves only mirror through the centre of the grid. Listed miss.
test layout-centroid-odd-halves "odd halves of C1 share a centroid" -constraints knownMiss -body {
    set sizes [husgen::sizes::load [file join $cases two_sections.tcl]]
    set points [centroids [husgen::sizes::section $sizes 2]]
    expr {[apart [dict get $points {c1 A}] [dict get $points {c1 B}]] < 1e-6}
} -result 1

# 22 MiM units under MB rows 87.4 um wide fit 6.69 columns: 6 leave 2 slots
# empty and 7 leave 6. Under rows 65.5 um wide (5.02 columns) 5 leave 3 and
# 6 leave 2, so the fewest empty slots pick the lower count in one case and
# the higher in the other.
test layout-columns-lower "the grid takes the lower column count when it leaves fewer slots empty" -body {
    lindex [husgen::layout::mim_rows [husgen::sizes::section $plain 1] [expr {16 * 5.46}]] 1
} -result 6

test layout-columns-higher "the grid takes the higher column count when it leaves fewer slots empty" -body {
    lindex [husgen::layout::mim_rows [husgen::sizes::section $plain 1] [expr {12 * 5.46}]] 1
} -result 6

test layout-columns-fewer-empty "5.02 columns of 22 units take 6, not 5" -body {
    set rows [lindex [husgen::layout::mim_rows [husgen::sizes::section $plain 1] [expr {12 * 5.46}]] 0]
    list [llength $rows] [tcl::mathop::+ {*}[lmap row $rows {llength [dict get $row units]}]]
} -result {4 22}

test layout-odd-strings "an odd number of MB strings per half is refused" -body {
    husgen::layout::plan [husgen::sizes::section [husgen::sizes::load [file join $cases odd_mb_strings.tcl]] 1] pfet_unit
} -returnCodes error -result "husgen: layout: MB strings needs an even count per half for a common centroid, not 3"

test layout-odd-units "an odd number of M1 units per half is refused" -body {
    set values [husgen::sizes::section $plain 1]
    dict set values m1_series 3
    husgen::layout::plan $values pfet_unit
} -returnCodes error -result "husgen: layout: M1 units needs an even count per half for a common centroid, not 3"

# ------------------------------------------------------------------------------
# Magic
# ------------------------------------------------------------------------------

test layout-written "the plain section is tiled clean of Magic DRC errors" -body {
    set written [husgen::layout::write $plain 1 [file join $work plain]]
    lmap file $written {file tail $file}
} -result {section1.tcl section1.mag section1.gds}

test layout-units-placed "the tiled section uses 72 unit pfets, 22 MiM units and 2 switches" -body {
    set handle [open [file join $work plain section1.mag]]
    set text [read $handle]
    close $handle
    list [regexp -all -line {^use pfet_unit } $text] [regexp -all -line {^use mim_unit } $text] \
        [regexp -all -line {^use precharge_switch } $text] \
        [string match "*string GENERATOR lib/husgen/layout.tcl*" $text]
} -result {72 22 2 1}

test layout-ports "the section's ports are labelled in the netlist's order" -body {
    set text [read_text [file join $work plain section1.mag]]
    lmap {- name number} [regexp -all -inline -line {^rlabel metal2 .* (\S+)\nport (\d+) } $text] {
        list $number $name
    }
} -result {{1 INP} {2 INN} {3 OUTP} {4 OUTN} {5 VG} {6 VB} {7 PRE} {8 VDD} {9 VSS}}

test layout-other-counts "a section of other counts is tiled clean of Magic DRC errors" -body {
    set sizes [husgen::sizes::load [file join $cases two_sections.tcl]]
    set written [husgen::layout::write $sizes 2 [file join $work other]]
    lmap file $written {file tail $file}
} -result {section2.tcl section2.mag section2.gds}

test layout-ladder-written "the ladder section is tiled clean of Magic DRC errors" -body {
    set written [husgen::layout::write $ladder 1 [file join $work ladder]]
    set text [read_text [file join $work ladder section1.mag]]
    list [lmap file $written {file tail $file}] [regexp -all -line {^use pfet_unit } $text] \
        [regexp -all -line {^use mirror_unit } $text] [regexp -all -line {^use mim_unit } $text] \
        [regexp -all -line {^use precharge_switch } $text]
} -result {{section1.tcl section1.mag section1.gds} 32 8 30 2}

test layout-ladder-guard "every transistor of the ladder section sits in its ring" -body {
    husgen::cells::guard [file join $work ladder section1.gds]
} -result "guard_ring: PASS section1: 40 pfet in closed, contacted n-tap rings, 2 nfet in closed, contacted p-tap rings"

test layout-guard "every transistor of the tiled section sits in its ring" -body {
    husgen::cells::guard [file join $work plain section1.gds]
} -result "guard_ring: PASS section1: 72 pfet in closed, contacted n-tap rings, 2 nfet in closed, contacted p-tap rings"

test layout-bad-sizing "a garbled sizing file fails with one line and writes nothing" -body {
    set folder [file join $work garbled]
    set code [catch {exec tclsh [file join $root bin husgen] layout \
        [file join $cases garbled.tcl] $folder 1 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [llength [split $output \n]] [file exists $folder]
} -result {1 1 0}

cleanupTests

# ==============================================================================
# cells.test    Leaf cells redrawn from source, and GDS writing
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work [scratch cells]
set drawn [husgen::cells::draw [file join $work drawn]]

foreach mag $drawn {
    set name [file rootname [file tail $mag]]
    test cells-redrawn-$name "the committed $name.mag is what the drawing script writes" -body {
        expr {[husgen::cells::content $mag] eq
              [husgen::cells::content [file join $root cells $name.mag]]}
    } -result 1

    test cells-generator-$name "$name.mag names its generator" -body {
        string match "*string GENERATOR cells/draw_leaf_cells.tcl*" \
            [husgen::cells::content [file join $root cells $name.mag]]
    } -result 1
}

test cells-gds-written "a leaf cell is written as GDS" -body {
    set gds [husgen::cells::gds [file join $root cells pfet_unit.mag] [file join $work pfet_unit.gds]]
    expr {[file size $gds] > 0}
} -result 1

test cells-gds-missing "a missing layout fails" -body {
    husgen::cells::gds [file join $work nothere.mag] [file join $work nothere.gds]
} -returnCodes error -match glob -result "*mag_to_gds: no readable layout*nothere.mag*"

test cells-gds-garbled "a garbled layout fails" -setup {
    set garbled [file join $work garbled.mag]
    set handle [open $garbled w]
    puts $handle "magic\ntech sky130A\nrect 0 0 10\n"
    close $handle
} -body {
    husgen::cells::gds $garbled [file join $work garbled.gds]
} -returnCodes error -match glob -result "*mag_to_gds: *garbled.mag is not a Magic layout*"

test cells-gds-empty "a layout with no geometry fails" -setup {
    set empty [file join $work empty.mag]
    set handle [open $empty w]
    puts $handle "magic\ntech sky130A\ntimestamp 0\n<< end >>"
    close $handle
} -body {
    husgen::cells::gds $empty [file join $work empty.gds]
} -returnCodes error -match glob -result "*mag_to_gds: *empty.mag holds no geometry*"

cleanupTests

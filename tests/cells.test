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

# 2.00 fF/um2 and 0.19 fF/um from the kit's MiM generator give 207.6 fF for
# 10 x 10 um by hand; a factor of two or a wrong unit misses by far.
test cells-mim-capacitance "the unit MiM simulates within 2 % of its hand value" -body {
    set deck [file join $work mim.sp]
    set handle [open $deck w]
    puts $handle "* unit MiM capacitance
.lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt
.include [file join $root cells mim_unit.spice]
V1 top 0 dc 0 ac 1
X1 top 0 mim_unit
.control
set num_threads=1
ac lin 1 1k 1k
let farad = imag(-i(V1)) / (2 * pi * 1k)
echo \"farad = \$&farad\"
.endc
.end"
    close $handle
    set log [husgen::run $work {} [list ngspice -b $deck]]
    if {![regexp {farad = ([-0-9.eE+]+)} $log -> farad]} {
        error "no capacitance in the ngspice log"
    }
    expr {abs($farad / 207.6e-15 - 1) < 0.02}
} -result 1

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

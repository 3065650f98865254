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

test cells-gds-missing "a missing layout fails and no folder is made" -body {
    set folder [file join $work missing]
    list [catch {husgen::cells::gds [file join $work nothere.mag] [file join $folder nothere.gds]} message] \
        $message [file exists $folder]
} -match glob -result {1 {husgen: */nothere.mag: no such file} 0}

test cells-gds-garbled "a layout without its end marker fails" -setup {
    set garbled [file join $work garbled.mag]
    set handle [open $garbled w]
    puts $handle "magic\ntech sky130A\nrect 0 0 10\n"
    close $handle
} -body {
    husgen::cells::gds $garbled [file join $work garbled.gds]
} -returnCodes error -match glob -result "husgen: *garbled.mag: not a Magic layout*"

test cells-gds-garbled-line "a layout with a short rect line fails" -setup {
    set garbled [husgen::write_text [file join $work short_rect.mag] \
        "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10\nrect 0 0 10 10\n<< end >>\n"]
} -body {
    husgen::cells::gds $garbled [file join $work short_rect.gds]
} -returnCodes error -match glob -result "husgen: *short_rect.mag: line 4 is garbled (rect 0 0 10)"

test cells-gds-empty "a layout with no geometry fails" -setup {
    set empty [file join $work empty.mag]
    set handle [open $empty w]
    puts $handle "magic\ntech sky130A\ntimestamp 0\n<< end >>"
    close $handle
} -body {
    husgen::cells::gds $empty [file join $work empty.gds]
} -returnCodes error -match glob -result "husgen: *empty.mag: holds no geometry"

test cells-gds-kit "a layout drawn in a kit that is not the one in use fails" -setup {
    set other [husgen::write_text [file join $work other_kit.mag] \
        "magic\ntech nokit\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"]
} -body {
    husgen::cells::gds $other [file join $work other_kit.gds]
} -returnCodes error -match glob -result "husgen: *other_kit.mag: drawn in kit nokit, not sky130A"

test cells-gds-no-folder "a subcell folder that does not exist fails" -body {
    husgen::cells::gds [file join $root cells pfet_unit.mag] [file join $work pfet_unit.gds] \
        [list [file join $work nothere]]
} -returnCodes error -match glob -result "husgen: */nothere: no such folder"

# The missing subcell is only found by Magic, so these runs reach it.
set orphan [husgen::write_text [file join $work orphan.mag] \
    "magic\ntech sky130A\nuse nosuchcell nosuchcell_0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"]

test cells-gds-subcell "a layout whose subcell is found nowhere fails with Magic's banner left out" -body {
    catch {husgen::cells::gds $orphan [file join $work orphan.gds]} message
    list [llength [split $message \n]] $message
} -match glob -result "1 {mag_to_gds: *orphan.mag uses nosuchcell, found in no folder of its search path}"

test cells-gds-failed-folder "a failed run removes the folder it made" -body {
    set folder [file join $work failed_folder]
    catch {husgen::cells::gds $orphan [file join $folder deeper orphan.gds]}
    file exists $folder
} -result 0

test cells-gds-failed-stale "a failed run leaves no GDS behind" -body {
    set stale [husgen::write_text [file join $work stale orphan.gds] "left by an earlier run\n"]
    catch {husgen::cells::gds $orphan $stale}
    list [file exists $stale] [file isdirectory [file dirname $stale]]
} -result {0 1}

test cells-gds-output-folder "a GDS path that is a folder fails" -body {
    husgen::cells::gds [file join $root cells pfet_unit.mag] $work
} -returnCodes error -match glob -result "husgen: */cells: a folder, not a GDS file"

test cells-guard-missing "a missing GDS fails with the check's own line alone" -body {
    catch {husgen::cells::guard [file join $work nothere.gds]} message
    list [llength [split $message \n]] $message
} -match glob -result "1 {guard_ring: FAIL cannot read */nothere.gds: *}"

cleanupTests

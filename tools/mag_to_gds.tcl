# ==============================================================================
# mag_to_gds.tcl    Magic script that writes one cell as GDS
# ==============================================================================
#
# Run as
#   MAG=cells/pfet_unit.mag GDS=build/gds/pfet_unit.gds magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tools/mag_to_gds.tcl
# MAG_PATH may add folders of subcells, separated by colons.

proc give_up {message} {
    puts stderr "mag_to_gds: $message"
    exit 1
}

if {![info exists env(MAG)] || ![info exists env(GDS)]} {
    give_up "MAG and GDS must both be set"
}
set mag [file normalize $env(MAG)]
set gds [file normalize $env(GDS)]
if {![file readable $mag]} {
    give_up "no readable layout $mag"
}

# Magic reads a garbled .mag as an empty cell and goes on, so the header and
# the end marker are checked here, and a box left at its start-up size of one
# unit counts as an empty cell.
set handle [open $mag r]
set text [read $handle]
close $handle
if {[lindex [split $text \n] 0] ne "magic" || [string first "<< end >>" $text] < 0} {
    give_up "$mag is not a Magic layout"
}

addpath [file dirname $mag]
if {[info exists env(MAG_PATH)]} {
    foreach folder [split $env(MAG_PATH) :] {
        addpath [file normalize $folder]
    }
}
load [file rootname [file tail $mag]]

# Magic draws a subcell it can't find as an empty box and writes the GDS
# without it, so such a cell is refused.
set missing {}
foreach cell [cellname list allcells] {
    if {"not-found" in [cellname flags $cell]} {
        lappend missing $cell
    }
}
if {[llength $missing]} {
    give_up "$mag uses [join $missing {, }], found in no folder of its search path"
}

select top cell
lassign [box values] x1 y1 x2 y2
if {$x2 - $x1 <= 1 || $y2 - $y1 <= 1} {
    give_up "$mag holds no geometry"
}

file mkdir [file dirname $gds]
if {[catch {gds write $gds} message]} {
    file delete $gds
    give_up "GDS of $mag not written: [join [split [string trim $message] \n] { }]"
}
if {![file exists $gds] || [file size $gds] == 0} {
    file delete $gds
    give_up "Magic wrote no GDS for $mag"
}
quit -noprompt

# ==============================================================================
# cells.tcl    Leaf cells: drawing, GDS and guard-ring check
# ==============================================================================

namespace eval husgen::cells {
    variable names {pfet_unit mim_unit}
}

# Draws every leaf cell into folder and returns the .mag paths.
proc husgen::cells::draw {folder} {
    variable names
    file mkdir $folder
    husgen::magic $folder [file join $husgen::root cells draw_leaf_cells.tcl]
    set written {}
    foreach name $names {
        set mag [file join $folder $name.mag]
        if {![file exists $mag]} {
            error "husgen: Magic wrote no $mag"
        }
        lappend written $mag
    }
    return $written
}

# Writes the GDS of one .mag. Subcells are looked up beside it and in paths.
proc husgen::cells::gds {mag gds {paths {}}} {
    set environment [list MAG [file normalize $mag] GDS [file normalize $gds]]
    if {[llength $paths]} {
        lappend environment MAG_PATH [join [lmap path $paths {file normalize $path}] :]
    }
    file mkdir [file dirname $gds]
    husgen::magic [file dirname [file normalize $gds]] \
        [file join $husgen::root tools mag_to_gds.tcl] $environment
    return $gds
}

# Runs the guard-ring check on one GDS and returns its verdict line.
proc husgen::cells::guard {gds} {
    set output [husgen::klayout [pwd] [file join $husgen::root tools guard_ring.py] \
        [list gds [file normalize $gds]]]
    return [lindex [split [string trim $output] \n] end]
}

# The .mag text less the lines that change on every save.
proc husgen::cells::content {mag} {
    set handle [open $mag r]
    set text [read $handle]
    close $handle
    return [join [lsearch -all -inline -not -regexp [split $text \n] {^timestamp }] \n]
}

# ==============================================================================
# cells.tcl    Leaf cells: drawing, GDS and guard-ring check
# ==============================================================================

namespace eval husgen::cells {
    variable names {pfet_unit mirror_unit mim_unit nfet_unit precharge_switch}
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
# A bad input is refused before anything is written.
proc husgen::cells::gds {mag gds {paths {}}} {
    foreach path $paths {
        if {![file isdirectory $path]} {
            error "husgen: $path: no such folder"
        }
    }

    # layout text
    set text [husgen::read_text $mag]
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic" || [string first "<< end >>" $text] < 0} {
        error "husgen: $mag: not a Magic layout (no magic header or no << end >>)"
    }
    if {[regexp -line {^tech\s+(\S+)} $text -> kit] && $kit ne $husgen::kit} {
        error "husgen: $mag: drawn in kit $kit, not $husgen::kit"
    }
    set counts {rect 4 box 4 transform 6}
    set number 0
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        if {![dict exists $counts $keyword]} {
            continue
        }
        set numbers [lsearch -all -inline -regexp [lrange $fields 1 end] {^-?[0-9]+$}]
        if {[llength $fields] != [dict get $counts $keyword] + 1 ||
            [llength $numbers] != [dict get $counts $keyword]} {
            error "husgen: $mag: line $number is garbled ([string trim $line])"
        }
    }
    if {![regexp -line {^(rect|tri|use) } $text]} {
        error "husgen: $mag: holds no geometry"
    }

    # output
    if {[file isdirectory $gds]} {
        error "husgen: $gds: a folder, not a GDS file"
    }
    set folder [file dirname [file normalize $gds]]
    set made [husgen::new_folder $folder]

    set environment [list MAG [file normalize $mag] GDS [file normalize $gds]]
    if {[llength $paths]} {
        lappend environment MAG_PATH [join [lmap path $paths {file normalize $path}] :]
    }
    file mkdir $folder
    file delete $gds
    if {[catch {husgen::magic $folder [file join $husgen::root tools mag_to_gds.tcl] \
            $environment} message]} {
        # a GDS cut short by the failure, and a folder made for it alone
        file delete $gds
        husgen::drop_folder $made
        error $message
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        error "husgen: Magic wrote no GDS for $mag"
    }
    return $gds
}

# Runs the guard-ring check on one GDS and returns its verdict line. KLayout
# runs beside the GDS, where a log of several failures is kept.
proc husgen::cells::guard {gds} {
    set folder [file dirname [file normalize $gds]]
    if {![file isdirectory $folder]} {
        set folder [pwd]
    }
    set output [husgen::klayout $folder [file join $husgen::root tools guard_ring.py] \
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

# ==============================================================================
# common.tcl    Shared set-up of the husgen tests
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
if {[lsearch $auto_path [file join $root lib]] < 0} {
    lappend auto_path [file join $root lib]
}
package require husgen

interp alias {} read_text {} husgen::read_text

# Folder of one test file under build/tests, emptied first.
proc scratch {name} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

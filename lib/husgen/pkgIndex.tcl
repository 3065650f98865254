# ==============================================================================
# pkgIndex.tcl    husgen package index
# ==============================================================================

package ifneeded husgen 0.1 [list source [file join $dir husgen.tcl]]

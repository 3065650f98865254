# ==============================================================================
# husgen.tcl    husgen package, kit paths and tool runs
# ==============================================================================

namespace eval husgen {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable kit  sky130A
    namespace export main
}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

proc husgen::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "husgen: PDK_ROOT is not set"
    }
    return $env(PDK_ROOT)
}

proc husgen::kit_file {args} {
    variable kit
    return [kit_path $kit {*}$args]
}

# A file under libs.tech of the named kit, which must exist.
proc husgen::kit_path {name args} {
    set path [file join [pdk_root] $name libs.tech {*}$args]
    if {![file exists $path]} {
        error "husgen: no $path in the kit"
    }
    return $path
}

proc husgen::magicrc {} {
    variable kit
    return [kit_file magic $kit.magicrc]
}

# ------------------------------------------------------------------------------
# Tool runs
# ------------------------------------------------------------------------------

# Runs a command in folder with extra environment, and returns its output.
# A missing tool or a non-zero exit raises an error that carries the output.
proc husgen::run {folder environment command} {
    global env
    if {[auto_execok [lindex $command 0]] eq ""} {
        error "husgen: [lindex $command 0] is not on PATH"
    }
    # Only the keys set here are put back: unsetting all of env would stop
    # Tcl from passing env to child processes at all.
    set saved {}
    foreach {name value} $environment {
        if {[info exists env($name)]} {
            lappend saved $name $env($name)
        } else {
            lappend saved $name ""
        }
        set env($name) $value
    }
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command 2>@1} output]
    cd $here
    foreach {name value} $saved {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    if {$status} {
        error "husgen: [lindex $command 0] failed in $folder\n$output"
    }
    return $output
}

# Reads the whole of a file, refusing a missing one with one line.
proc husgen::read_text {path {missing "no such file"}} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "husgen: $path: $missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Writes text to path, making its folder, and returns path.
proc husgen::write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc husgen::magic {folder script {environment {}}} {
    return [run $folder $environment \
        [list magic -dnull -noconsole -rcfile [magicrc] [file normalize $script]]]
}

proc husgen::klayout {folder script {variables {}}} {
    set command [list klayout -b -r [file normalize $script]]
    foreach {name value} $variables {
        lappend command -rd $name=$value
    }
    return [run $folder {} $command]
}

source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] layout.tcl]
source [file join [file dirname [info script]] equations.tcl]
source [file join [file dirname [info script]] benches.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] main.tcl]

package provide husgen 0.1

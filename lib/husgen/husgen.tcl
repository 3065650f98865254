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
# A missing tool or a non-zero exit raises a one-line error. When script is
# one of ours, the lines it prints as "name: ..." give the fault and the
# tool's banner is left out.
proc husgen::run {folder environment command {script ""}} {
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

    # Magic reads commands from stdin after a script error, so stdin is
    # closed to end the run rather than leave it waiting.
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command < /dev/null 2>@1} output]
    cd $here
    foreach {name value} $saved {
        if {$value eq ""} {
            unset -nocomplain env($name)
        } else {
            set env($name) $value
        }
    }
    if {$status} {
        error [failure $folder [lindex $command 0] $output $script]
    }
    return $output
}

# One line for a failed run of tool in folder. A single line of the script's
# own stands alone. Otherwise the whole output is written to a log in folder
# and the line points to it.
proc husgen::failure {folder tool output {script ""}} {
    regsub {\n?child process exited abnormally$} $output {} output
    set own {}
    if {$script ne ""} {
        set own [lsearch -all -inline -regexp [split $output \n] {^[a-z][a-z0-9_]*: \S}]
        set log [file join $folder [file rootname [file tail $script]].log]
    } else {
        set log [file join $folder [file tail $tool].log]
    }
    if {[llength $own] == 1} {
        return [string trim [lindex $own 0]]
    }

    write_text $log $output
    if {[llength $own]} {
        return "[string trim [lindex $own end]] (details in $log)"
    }
    # ngspice closes on a generic fatal error after the lines that say why,
    # so the first of those is given instead.
    set lines [lmap line [split $output \n] {
        expr {[string trim $line] eq "" ? [continue] : [string trim $line]}
    }]
    set index [lsearch -regexp $lines {(?i)^error}]
    set first [lindex $lines $index]
    if {[regexp {(?i)fatal error in ngspice} $first]} {
        set before [lsearch -all -inline -not -regexp [lrange $lines 0 [expr {$index - 1}]] \
            {^(Netlist line no\.|Note:|Warning:|Circuit:|\*)}]
        if {[llength $before]} {
            set first [lindex $before 0]
        }
    }
    set cause [expr {$index < 0 ? "" : ": $first"}]
    return "husgen: [file tail $tool] failed in $folder$cause (log in $log)"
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

# The outermost folder that file mkdir would make for path, or "" when path
# is a folder already. A file in the way or a folder that can't be written
# to is refused.
proc husgen::new_folder {path} {
    set path [file normalize $path]
    set outermost ""
    set folder $path
    while {![file exists $folder]} {
        set outermost $folder
        set folder [file dirname $folder]
    }
    if {$folder eq $path && ![file isdirectory $path]} {
        error "husgen: $path: a file, not a folder"
    }
    if {![file isdirectory $folder]} {
        error "husgen: $path: $folder is a file, not a folder"
    }
    if {![file writable $folder]} {
        error "husgen: $path: $folder can't be written to"
    }
    return $outermost
}

# Removes folder, made by a run that failed, if it holds no file.
proc husgen::drop_folder {folder} {
    if {$folder eq "" || ![file isdirectory $folder]} {
        return
    }
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending next]
        foreach entry [glob -nocomplain -directory $next * .*] {
            if {[file tail $entry] in {. ..}} {
                continue
            }
            if {![file isdirectory $entry] || [file type $entry] eq "link"} {
                return
            }
            lappend pending $entry
        }
    }
    file delete -force $folder
}

# Magic ends with a zero exit after a Tcl error in its script, so the error
# line it prints is taken as a failure.
proc husgen::magic {folder script {environment {}}} {
    set output [run $folder $environment \
        [list magic -dnull -noconsole -rcfile [magicrc] [file normalize $script]] $script]
    if {[regexp -line {^Error parsing "} $output]} {
        error [failure $folder magic $output $script]
    }
    return $output
}

proc husgen::klayout {folder script {variables {}}} {
    set command [list klayout -b -r [file normalize $script]]
    foreach {name value} $variables {
        lappend command -rd $name=$value
    }
    return [run $folder {} $command $script]
}

source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] layout.tcl]
source [file join [file dirname [info script]] equations.tcl]
source [file join [file dirname [info script]] benches.tcl]
source [file join [file dirname [info script]] thd.tcl]
source [file join [file dirname [info script]] tune.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] spec.tcl]
source [file join [file dirname [info script]] response.tcl]
source [file join [file dirname [info script]] sizing.tcl]
source [file join [file dirname [info script]] main.tcl]

package provide husgen 0.1

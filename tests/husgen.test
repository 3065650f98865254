# ==============================================================================
# husgen.test    Command line and kit look-up
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch husgen]
set husgen [file join $root bin husgen]
set inputs [file join $work inputs]

test husgen-unbuilt-step "a step not built yet fails with one line" -body {
    exec tclsh [file join $root bin husgen] views 2>@1
} -returnCodes error -match glob -result "husgen: the views step is not built yet*"

test husgen-unknown-command "an unknown command fails with one line" -body {
    exec tclsh [file join $root bin husgen] shape 2>@1
} -returnCodes error -match glob -result "husgen: unknown command 'shape' (husgen help lists every command)\nchild process exited abnormally"

test husgen-help "help prints the usage" -body {
    exec tclsh [file join $root bin husgen] help
} -match glob -result "usage: husgen COMMAND*"

test husgen-wrong-kit "a kit that is not installed is refused" -setup {
    set saved $husgen::kit
    set husgen::kit nokit
} -body {
    husgen::magicrc
} -cleanup {
    set husgen::kit $saved
} -returnCodes error -match glob -result "husgen: no */nokit/libs.tech/magic/nokit.magicrc in the kit"

test husgen-no-pdk-root "a missing PDK_ROOT is refused" -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    husgen::magicrc
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "husgen: PDK_ROOT is not set"

test husgen-missing-tool "a tool that is not on PATH fails" -body {
    husgen::run [pwd] {} {no_such_tool_here -v}
} -returnCodes error -result "husgen: no_such_tool_here is not on PATH"

# ------------------------------------------------------------------------------
# Failed tool runs
# ------------------------------------------------------------------------------

# A stand-in for a tool that prints a banner and then the script's own lines.
proc fake_tool {own} {
    set lines [list "echo Magic 8.3 revision 629" "echo Using NULL graphics device."]
    foreach line $own {
        lappend lines "echo '$line' >&2"
    }
    lappend lines "exit 1"
    return [list sh -c [join $lines \n]]
}

test husgen-run-own-line "a failed run is reduced to the script's own line" -setup {
    set folder [file join $work run_own]
    file mkdir $folder
} -body {
    list [catch {husgen::run $folder {} [fake_tool {{probe: it broke}}] probe.tcl} message] \
        $message [glob -nocomplain -directory $folder *]
} -result {1 {probe: it broke} {}}

test husgen-run-several-lines "several lines of the script's own go to a log" -setup {
    set folder [file join $work run_several]
    file mkdir $folder
} -body {
    catch {husgen::run $folder {} [fake_tool {{probe: first} {probe: second}}] probe.tcl} message
    list $message [regexp -all {probe: } [read_text [file join $folder probe.log]]]
} -match glob -result {{probe: second (details in */run_several/probe.log)} 2}

test husgen-run-no-own-line "a failed run without a line of its own points to its log" -setup {
    set folder [file join $work run_none]
    file mkdir $folder
} -body {
    catch {husgen::run $folder {} [fake_tool {}] probe.tcl} message
    list $message [string match "*Magic 8.3*" [read_text [file join $folder probe.log]]]
} -match glob -result {{husgen: sh failed in */run_none (log in */run_none/probe.log)} 1}

test husgen-magic-own-line "a Magic script's error comes without the banner" -setup {
    set folder [file join $work magic_own]
    set script [husgen::write_text [file join $folder probe.tcl] \
        "puts stderr \"probe: it broke\"\nexit 1\n"]
} -body {
    list [catch {husgen::magic $folder $script} message] $message
} -result {1 {probe: it broke}}

# Magic leaves with a zero exit after a Tcl error in its script.
test husgen-magic-tcl-error "a Tcl error in a Magic script fails" -setup {
    set folder [file join $work magic_tcl]
    set script [husgen::write_text [file join $folder probe.tcl] "no_such_command\nquit -noprompt\n"]
} -body {
    catch {husgen::magic $folder $script} message
    set message
} -match glob -result "husgen: magic failed in */magic_tcl: Error parsing*no_such_command* (log in */magic_tcl/probe.log)"

# ------------------------------------------------------------------------------
# Refused inputs, command by command
# ------------------------------------------------------------------------------

file mkdir $inputs
set missing_mag   [file join $inputs nothere.mag]
set garbled_mag   [husgen::write_text [file join $inputs garbled.mag] \
    "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10\n<< end >>\n"]
set nokit_mag     [husgen::write_text [file join $inputs nokit_cell.mag] \
    "magic\ntech nokit\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"]
set orphan_mag    [husgen::write_text [file join $inputs orphan.mag] \
    "magic\ntech sky130A\nuse nosuchcell nosuchcell_0\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"]
set missing_gds   [file join $inputs nothere.gds]
set garbled_gds   [husgen::write_text [file join $inputs garbled.gds] "not a stream file\n"]
set missing_sizes [file join $inputs nothere_sizes.tcl]
set garbled_sizes [husgen::write_text [file join $inputs garbled_sizes.tcl] \
    "i_bias 0.6e-9\nsection1 \{\n    m1_series 2\n"]
set missing_model [file join $inputs nothere_model.tcl]
set garbled_model [husgen::write_text [file join $inputs garbled_model.tcl] "kit \{sky130A\n"]
set plain_sizes   [file join $root specs section_plain.tcl]
set file_folder   [husgen::write_text [file join $inputs a_file] "\n"]

# Runs bin/husgen in an empty folder and returns whether it failed, its
# stdout, the count of stderr lines, whether the first names word, and the
# files that the run folder and the inputs gained.
proc refused {word args} {
    set folder [file join $::work run]
    file delete -force $folder
    file mkdir $folder
    set errors [file join $::work errors.txt]
    set before [glob -nocomplain -directory $::inputs *]

    set here [pwd]
    cd $folder
    set failed [catch {exec tclsh $::husgen {*}$args 2> $errors} output]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output

    set lines [split [string trimright [read_text $errors] \n] \n]
    set written [glob -nocomplain -tails -directory $folder *]
    foreach path [glob -nocomplain -directory $::inputs *] {
        if {$path ni $before} {
            lappend written $path
        }
    }
    return [list $failed $output [llength $lines] \
        [expr {[string first $word [lindex $lines 0]] >= 0}] $written]
}

foreach {name description word arguments} {
    gds-missing         "a missing layout"                      nothere.mag
        {gds $missing_mag out/cell.gds}
    gds-garbled         "a garbled layout"                      garbled.mag
        {gds $garbled_mag out/cell.gds}
    gds-kit             "a layout drawn in another kit"         nokit_cell.mag
        {gds $nokit_mag out/cell.gds}
    gds-subcell         "a layout whose subcell is nowhere"     orphan.mag
        {gds $orphan_mag out/cell.gds}
    gds-folder          "a subcell folder that is missing"      nothere_cells
        {gds $orphan_mag out/cell.gds nothere_cells}
    gds-count           "one argument"                          gds
        {gds $orphan_mag}
    cells-file          "a file for the folder"                 a_file
        {cells $file_folder}
    cells-count         "two folders"                           cells
        {cells one two}
    guard-missing       "a missing GDS"                         nothere.gds
        {guard $missing_gds}
    guard-garbled       "a garbled GDS"                         garbled.gds
        {guard $garbled_gds}
    guard-count         "no GDS"                                guard
        {guard}
    netlist-missing     "a missing sizing file"                 nothere_sizes.tcl
        {netlist $missing_sizes out}
    netlist-garbled     "a garbled sizing file"                 garbled_sizes.tcl
        {netlist $garbled_sizes out}
    netlist-file        "a file for the folder"                 a_file
        {netlist $plain_sizes $file_folder}
    netlist-count       "no folder"                             netlist
        {netlist $plain_sizes}
    layout-missing      "a missing sizing file"                 nothere_sizes.tcl
        {layout $missing_sizes out}
    layout-garbled      "a garbled sizing file"                 garbled_sizes.tcl
        {layout $garbled_sizes out}
    layout-section      "a section the file lacks"              section9
        {layout $plain_sizes out 9}
    layout-count        "no folder"                             layout
        {layout $plain_sizes}
    benches-missing     "a missing sizing file"                 nothere_sizes.tcl
        {benches $missing_sizes out}
    benches-garbled     "a garbled sizing file"                 garbled_sizes.tcl
        {benches $garbled_sizes out}
    benches-count       "no folder"                             benches
        {benches $plain_sizes}
    model-kit           "a kit that is not installed"           nokit
        {model out -kit nokit}
    model-file          "a file for the folder"                 a_file
        {model $file_folder}
    model-count         "two folders"                           model
        {model one two}
    window-missing      "a missing model file"                  nothere_model.tcl
        {model window -model $missing_model 0.6e-9 2/1 2/1 2/16}
    window-garbled      "a garbled model file"                  garbled_model.tcl
        {model window -model $garbled_model 0.6e-9 2/1 2/1 2/16}
    window-count        "three sizes"                           "model window"
        {model window -model $missing_model 0.6e-9 2/1 2/1}
} {
    test husgen-refused-$name "$description is refused with one line naming it, writing nothing" -body {
        refused $word {*}[subst $arguments]
    } -result {1 {} 1 1 {}}
}

# The layout's own check of the MB strings runs after the sizing file is
# loaded, and its line names the section's device but not the file. Listed miss.
test husgen-refused-layout-plan "a sizing file the layout can't place is refused with one line naming it" -body {
    refused odd_mb_strings.tcl layout [file join $root tests cases sizes odd_mb_strings.tcl] out 1
} -result {1 {} 1 1 {}}

cleanupTests

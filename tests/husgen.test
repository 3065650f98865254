# ==============================================================================
# husgen.test    Command line and kit look-up
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

test husgen-unbuilt-step "a step not built yet fails with one line" -body {
    exec tclsh [file join $root bin husgen] size 2>@1
} -returnCodes error -match glob -result "husgen: the size step is not built yet*"

test husgen-unknown-command "an unknown command fails" -body {
    exec tclsh [file join $root bin husgen] shape 2>@1
} -returnCodes error -match glob -result "husgen: unknown command 'shape'*"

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

cleanupTests

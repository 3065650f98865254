# ==============================================================================
# all.tcl    Runs every husgen tcltest file
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests tmp]
configure -testdir [file join $root tests] -tmpdir [file join $root build tests tmp] \
    -singleproc 1 -verbose es
# Options of the command line (-file, -match) come after, so they win.
configure {*}$argv

# tcltest leaves the exit status at zero on failures, so the hook keeps the
# counts and the runner exits on them.
set failed 0
set skipped 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed $numTests(Failed)
    set ::passed $numTests(Passed)
    set ::skipped $numTests(Skipped)
}

runAllTests
# Skipped cases are the listed misses, each named in signoff/pending.
puts "tests: $skipped skipped as listed misses"
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]

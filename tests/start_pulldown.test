# ==============================================================================
# start_pulldown.test    Trace measurements of the start pull-down study
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work [scratch start_pulldown]

# The study's measurement procedures, read from between its own section titles
# so that the study itself runs no ngspice here.
set study [read_text [file join $root doc studies start_pulldown.tcl]]
set from [string first "# Traces and figures" $study]
set to [string first "# Runs\n" $study]
if {$from < 0 || $to < $from} {
    error "start_pulldown.test: the study has no section of trace measurements"
}
eval [string range $study $from $to-1]

# ------------------------------------------------------------------------------
# Settling, integral and extremes
# ------------------------------------------------------------------------------

test start-settle-inside "a trace never outside its band settles at the first sample" -body {
    settle_time {0 1 2} {1.0 1.0 1.0} 1.0 0.1
} -result 0.0

test start-settle-just-past "the last sample just past the band is interpolated to the band edge" -body {
    format %.3f [settle_time {0 1 2 3} {2.0 1.2 1.0 1.0} 1.0 0.1]
} -result 1.500

test start-settle-below "a trace that settles from below is timed the same way" -body {
    format %.3f [settle_time {0 1 2} {0.0 0.8 1.0} 1.0 0.1]
} -result 1.500

test start-settle-never "a trace outside its band at the end has no settling time" -body {
    settle_time {0 1 2} {0 0 0} 1.0 0.1
} -result {}

test start-settle-edge "values inside the band on both sides are settled" -body {
    settle_time {0 1} {1.05 0.95} 1.0 0.1
} -result 0.0

test start-integral-part "the integral stops at its end time" -body {
    integral {0 1 2} {1.0 1.0 3.0} 1.5
} -result 1.75

test start-extremes-order "the least and greatest come out the same in either order" -body {
    list [extremes {0 1 2} {3 1 2} 0 2] [extremes {0 1 2} {1 3 2} 0 2]
} -result {{1 3} {1 3}}

test start-extremes-window "samples outside the window are left out" -body {
    extremes {0 1 2} {9 1 2} 1 2
} -result {1 2}

test start-under-crossing "time under a level counts half of a crossing segment" -body {
    format %.3f [time_under {0 1 2} {0 -1 0} -0.5 0]
} -result 1.000

test start-under-start "time before the start is left out" -body {
    time_under {0 1 2} {-1 -1 0} -0.5 1
} -result 0.5

test start-kick-end "the kick ends at the last sample over the reference before the width" -body {
    kick_end {0 1 2 3} {5 5 0 5} 1 2.5
} -result 1

test start-kick-none "a pull-down never over the reference has no kick" -body {
    kick_end {0 1} {0 0} 1 2
} -result {}

test start-value-at "a value between samples is interpolated" -body {
    value_at {0 1 2} {0 2 4} 1.5
} -result 3.0

test start-value-outside "a time past the last sample is refused" -body {
    value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {husgen: no sample*}

# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

test start-traces-missing "a missing trace file is refused" -body {
    read_traces [file join $work none.txt]
} -returnCodes error -match glob -result {husgen: *no traces}

test start-traces-short-row "a row short of its names is refused" -body {
    husgen::write_text [file join $work short.txt] "time vb\n0 1\n1\n"
    read_traces [file join $work short.txt]
} -returnCodes error -match glob -result {husgen: *a row of 1 values under 2 names}

test start-traces-no-time "a trace file without a time column is refused" -body {
    husgen::write_text [file join $work notime.txt] "vb vcm\n0 1\n"
    read_traces [file join $work notime.txt]
} -returnCodes error -match glob -result {husgen: *no time column}

test start-printed-nan "a figure printed as nan is no number" -body {
    husgen::write_text [file join $work nan.log] "vb_op = 0.3\nvcm_op = nan\n"
    printed [file join $work nan.log] {vb_op vcm_op}
} -returnCodes error -match glob -result {husgen: *no number for vcm_op}

test start-printed-ok "a printed figure is read" -body {
    husgen::write_text [file join $work plain.log] "vb_op = 3.0e-01\n"
    printed [file join $work plain.log] vb_op
} -result {vb_op 3.0e-01}

cleanupTests

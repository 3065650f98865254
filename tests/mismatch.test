# ==============================================================================
# mismatch.test    Mismatch report of a signoff sim run
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch mismatch]
set cases  [file join $root tests cases mismatch]
set script [file join $root tools mismatch_report.tcl]
set config [file join $root tests cases mismatch shaper.toml]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs the report on a case folder, samples and benches, with options to
# replace any of them. Returns the exit code, the stderr lines and whether
# the report exists.
# A copy of a case folder under the scratch folder, with each sample's
# run.txt named run.log as signoff writes it. The cases keep .txt because the
# project never commits a .log file. A case that does not exist stays missing.
proc staged {case} {
    set folder [file join $::work cases $case]
    if {![file exists $folder] && [file exists [file join $::cases $case]]} {
        file mkdir [file dirname $folder]
        file copy [file join $::cases $case] $folder
        rename_logs $folder
    }
    return $folder
}

proc rename_logs {folder} {
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            rename_logs $path
        } elseif {[file tail $path] eq "run.txt"} {
            file rename $path [file join [file dirname $path] run.log]
        }
    }
}

proc report_run {name case samples benches args} {
    set report [file join $::work $name.md]
    set options [dict create -run [staged $case] -samples $samples -corner tt \
        -benches $benches -config $::config -command "signoff sim test"]
    foreach {option value} $args {
        dict set options $option $value
    }
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$options $report 2> [file join $::work $name.err]} \
            result details]} {
        set code [lindex [dict get $details -errorcode] 2]
    }
    set lines [split [string trim [read_text [file join $::work $name.err]]] \n]
    return [list exit $code lines [llength $lines] message [lindex $lines 0] \
        written [file exists $report] parts [llength [glob -nocomplain $report.*]]]
}

# Cells of the first table line of a report that starts with first, or of
# the first such line of width cells
proc line_of {name first {width 0}} {
    set text [read_text [file join $::work $name.md]]
    foreach line [split $text \n] {
        set parts [lrange [lmap cell [split $line |] {string trim $cell}] 1 end-1]
        if {[lindex $parts 0] eq $first && ($width == 0 || [llength $parts] == $width)} {
            return $parts
        }
    }
    return "no line for $first in $name.md"
}

# Column of a sampled row's line
proc column {line heading} {
    set headings {row figure limit unit yield mean sigma least greatest worst}
    return [lindex $line [lsearch $headings $heading]]
}

proc close_to {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance * abs($target)} {
        return 1
    }
    return "'$value' is not within [expr {100 * $tolerance}] % of $target"
}

# A refusal: non-zero exit, one line naming the fault, no report
proc refused {run pattern} {
    if {[dict get $run exit] == 0 || [dict get $run lines] != 1 || [dict get $run written]
            || [dict get $run parts] != 0 || ![string match $pattern [dict get $run message]]} {
        return $run
    }
    return refused
}

# ------------------------------------------------------------------------------
# Yield at the limits
# ------------------------------------------------------------------------------

report_run edges edges 4 ac

# Samples 1 to 4 sit just inside, just past, well inside and exactly on the
# limit of each row.
test mismatch-yield-max "a max row counts 7.999 and 8 inside and 8.001 outside" -body {
    column [line_of edges supply_current_mc] yield
} -result {3/4 (75.0 %)}

test mismatch-yield-min "a min row counts -3.999 and -4 inside and -4.001 outside" -body {
    column [line_of edges midband_gain_mc] yield
} -result {3/4 (75.0 %)}

test mismatch-yield-both "a row with both limits counts just inside each and refuses just past each" -body {
    column [line_of edges centre_frequency_mc] yield
} -result {2/4 (50.0 %)}

test mismatch-yield-ends "0.9 and 1.1 are inside 0.9 to 1.1, 1.1001 is not" -body {
    column [line_of edges section_match_mc] yield
} -result {3/4 (75.0 %)}

test mismatch-outside "the samples outside are listed for each row" -body {
    lmap name {supply_current_mc centre_frequency_mc midband_gain_mc section_match_mc} {
        lindex [line_of edges $name 2] 1
    }
} -result {2 {2, 4} 2 4}

# ------------------------------------------------------------------------------
# Worst, least and greatest in both orders
# ------------------------------------------------------------------------------

report_run rising rising 3 ac
report_run falling falling 3 ac

test mismatch-worst-max-last "the worst of a max row is its greatest, found last" -body {
    set line [line_of rising supply_current_mc]
    list [column $line least] [column $line greatest] [column $line worst]
} -result {{3.1 (1)} {3.9 (3)} {3.9 (3)}}

test mismatch-worst-max-first "the worst of a max row is its greatest, found first" -body {
    set line [line_of falling supply_current_mc]
    list [column $line least] [column $line greatest] [column $line worst]
} -result {{3.1 (3)} {3.9 (1)} {3.9 (1)}}

test mismatch-worst-min-first "the worst of a min row is its least, found first" -body {
    set line [line_of rising midband_gain_mc]
    list [column $line least] [column $line greatest] [column $line worst]
} -result {{-2.9 (1)} {-2.1 (3)} {-2.9 (1)}}

test mismatch-worst-min-last "the worst of a min row is its least, found last" -body {
    set line [line_of falling midband_gain_mc]
    list [column $line least] [column $line greatest] [column $line worst]
} -result {{-2.9 (3)} {-2.1 (1)} {-2.9 (3)}}

# 1240 Hz is 10 Hz from the max and 770 Hz is 20 Hz from the min.
test mismatch-worst-both-max "a two-sided row takes the value nearer its max, in either order" -body {
    list [column [line_of rising centre_frequency_mc] worst] [column [line_of falling centre_frequency_mc] worst]
} -result {{1240 (3)} {1240 (1)}}

# 0.905 is 0.005 from the min and 1.08 is 0.02 from the max.
test mismatch-worst-both-min "a two-sided row takes the value nearer its min, in either order" -body {
    list [column [line_of rising section_match_mc] worst] [column [line_of falling section_match_mc] worst]
} -result {{0.905 (1)} {0.905 (3)}}

# ------------------------------------------------------------------------------
# Mean and sigma
# ------------------------------------------------------------------------------

report_run stats stats 8 ac

# 2 4 4 4 5 5 7 9: mean 5, squares 32, sigma sqrt(32 / 7) = 2.13809 with
# n - 1 (2 with n).
test mismatch-mean "mean of eight samples by hand" -body {
    close_to [column [line_of stats supply_current_mc] mean] 5 1e-6
} -result 1

test mismatch-sigma "sigma with n - 1 by hand" -body {
    close_to [column [line_of stats supply_current_mc] sigma] [expr {sqrt(32.0 / 7)}] 1e-4
} -result 1

test mismatch-yield-stats "9 nA is the one sample past 8 nA" -body {
    column [line_of stats supply_current_mc] yield
} -result {7/8 (87.5 %)}

test mismatch-not-run "a sampled row whose bench the run left out is listed as not run" -body {
    regexp {were not run[^:]*: start_up_mc \(startup.t_settle_ms\)} [read_text [file join $work stats.md]]
} -result 1

test mismatch-run-facts "the report names its run, count and corner" -body {
    set text [read_text [file join $work stats.md]]
    list [line_of stats command] [line_of stats samples] [line_of stats corner] \
        [regexp {Written by tools/mismatch_report.tcl} $text]
} -result {{command {`signoff sim test`}} {samples 8} {corner tt} 1}

# ------------------------------------------------------------------------------
# Figures from the logs
# ------------------------------------------------------------------------------

report_run noise noise 3 {ac noise}

# 80, 90 and 160 uV: mean 110, squares 3800, sigma sqrt(1900) = 43.589.
# The decoy vin_uvrms_band of sample 2 must not be read.
test mismatch-log-figure "vin_uvrms of every sample is read from its log" -body {
    set line [line_of noise noise.vin_uvrms]
    list [close_to [lindex $line 3] 110 1e-6] [close_to [lindex $line 4] [expr {sqrt(1900.0)}] 1e-4] \
        [lindex $line 5] [lindex $line 6]
} -result {1 1 {80 (1)} {160 (3)}}

test mismatch-log-limit "the corner row's 150 uV is applied to each sample" -body {
    lrange [line_of noise noise.vin_uvrms] 7 9
} -result {input_noise {at most 150} {2/3 (66.7 %)}}

test mismatch-log-covered "f0_ratio is not read from the logs while section_match_mc holds it" -body {
    line_of noise ac.f0_ratio
} -result {no line for ac.f0_ratio in noise.md}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test mismatch-no-values "a run without values.csv is refused" -body {
    refused [report_run none none 3 ac] "*none/spec/values.csv: no such file"
} -result refused

test mismatch-garbled-number "a value that is no number is refused" -body {
    refused [report_run garbled garbled 3 ac] "*line 3: row supply_current_mc sample 2: '3.5x' is no number"
} -result refused

test mismatch-nan "nan is refused" -body {
    refused [report_run nan nan 3 ac] "*row midband_gain_mc sample 2: 'nan' is no number"
} -result refused

test mismatch-missing-sample "a sample that printed no value is refused" -body {
    refused [report_run gap gap 3 ac] "*row midband_gain_mc has 2 of 3 samples, sample 2 missing"
} -result refused

test mismatch-count-low "a run of more samples than asked is refused" -body {
    refused [report_run count_low edges 3 ac] "*row supply_current_mc has sample 4, past the 3 samples asked"
} -result refused

test mismatch-count-high "a run of fewer samples than asked is refused" -body {
    refused [report_run count_high rising 4 ac] "*row supply_current_mc has 3 of 4 samples, sample 4 missing"
} -result refused

test mismatch-twice "a sample given twice is refused" -body {
    refused [report_run twice twice 3 ac] "*row section_match_mc sample 2 given twice"
} -result refused

test mismatch-header "a header that is not signoff's is refused" -body {
    refused [report_run header header 3 ac] "*line 1: 'row,where,value,unit' is not the header*"
} -result refused

test mismatch-short-line "a line short of a field is refused" -body {
    refused [report_run short short 3 ac] "*line 6: * has not the 5 fields*"
} -result refused

test mismatch-corner "a sample at another corner is refused" -body {
    refused [report_run corner corner 3 ac] "*row supply_current_mc sample 1 is at ss, not at tt"
} -result refused

test mismatch-unknown-row "a sampled row the configuration does not know is refused" -body {
    refused [report_run unknown unknown 3 ac] "*row offset_mc has samples but is no sampled row*"
} -result refused

test mismatch-unnamed-bench "samples of a bench left out of -benches are refused" -body {
    refused [report_run unnamed unnamed 3 ac] "*row start_up_mc has samples, but its bench startup is not in -benches"
} -result refused

test mismatch-silent-row "a sampled row with no value at all is refused" -body {
    refused [report_run silent_row silent_row 3 ac] "*bench ac printed no ac.f0_ratio for row section_match_mc"
} -result refused

test mismatch-log-silent "a sample log without the figure is refused" -body {
    refused [report_run noise_silent noise_silent 3 {ac noise}] "*tt_sample_2/run.log: bench noise printed no vin_uvrms"
} -result refused

test mismatch-log-nan "nan in a sample log is refused" -body {
    refused [report_run noise_nan noise_nan 3 {ac noise}] "*tt_sample_2/run.log: vin_uvrms = 'nan' is no number"
} -result refused

test mismatch-log-count "more sample runs of a bench than asked are refused" -body {
    refused [report_run noise_extra noise_extra 3 {ac noise}] "*noise: 4 sample runs at tt, not the 3 asked"
} -result refused

test mismatch-garbled-config "a configuration line that is no TOML is refused" -body {
    refused [report_run garbled_config rising 3 ac -config [file join $cases garbled.toml]] \
        "*garbled.toml line 11: can't read 'max     1.1'"
} -result refused

test mismatch-statistic "a sampled row judged by a statistic is refused" -body {
    refused [report_run statistic rising 3 ac -config [file join $cases statistic.toml]] \
        "*row section_match_mc is judged by its statistic sigma*"
} -result refused

test mismatch-one-sample "one sample gives no sigma and is refused" -body {
    refused [report_run one rising 1 ac] "*-samples: '1' is no count of 2 or more"
} -result refused

test mismatch-old-report-kept "a refused run leaves an earlier report as it was" -body {
    set path [file join $work kept.md]
    husgen::write_text $path "earlier report\n"
    set run [report_run kept gap 3 ac]
    list [dict get $run exit] [read_text $path]
} -result [list 1 "earlier report\n"]

cleanupTests

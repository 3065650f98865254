# ==============================================================================
# benches.test    ac bench of one section and its measurement
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch benches]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set plain  [husgen::sizes::load [file join $root specs section_plain.tcl]]
set other  [husgen::sizes::load [file join $root tests cases benches section_other.tcl]]
set deck   [lindex [husgen::benches::write $plain 1 [file join $work decks]] 0]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Model, cell and corner lines that signoff would otherwise supply.
proc header {args} {
    return [list ".lib $::models tt" \
        ".include [file join $::root cells pfet_unit.spice]" \
        ".temp 27" ".param vdd=0.6" {*}$args]
}

# Runs deck with header put after its title line, in a folder of its own.
proc simulate {name deck header} {
    set folder [file join $::work runs $name]
    file mkdir $folder
    set lines [split [read_text $deck] \n]
    husgen::write_text [file join $folder run.sp] \
        [join [list [lindex $lines 0] {*}$header {*}[lrange $lines 1 end]] \n]
    return [husgen::run $folder {} {ngspice -b run.sp}]
}

# The value printed as "name = value", or empty when there is none.
proc figure {log name} {
    if {[regexp -line "^$name = (\\S+)\\s*\$" $log -> value]} {
        return $value
    }
    return ""
}

proc within {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance} {
        return 1
    }
    return "'$value' is not within $tolerance of $target"
}

# A second-order bandpass behind the ports of section1, peak gain exactly
# gain at f0 (Hz). The edges at -3 dB lie at f0 times 0.269 and 3.72 for a
# quality factor of 0.29.
proc stand_in {name f0 quality gain} {
    set capacitance 1e-6
    set inductance [expr {1.0 / (pow(2 * acos(-1) * $f0, 2) * $capacitance)}]
    set resistance [expr {$quality * sqrt($inductance / $capacitance)}]
    set path [file join $::work stand_in_$name.spice]
    husgen::write_text $path [join [list \
        ".subckt section1 INP INN OUTP OUTN VB VDD VSS" \
        "Edrive drive VSS INP INN $gain" \
        "Rband drive band [format %.10g $resistance]" \
        "Lband band VSS [format %.10g $inductance]" \
        "Cband band VSS $capacitance" \
        "Eoutp OUTP VSS band VSS 0.5" \
        "Eoutn OUTN VSS band VSS -0.5" \
        ".ends section1"] \n]\n
    return $path
}

# Exit code, stderr lines and decks written by a refused benches command.
proc refuse {path folder} {
    set errors [file join $::work refused.txt]
    set code 0
    if {[catch {exec tclsh [file join $::root bin husgen] benches $path $folder 1 2> $errors} \
            result options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trim [read_text $errors]] \n]
    return [list exit $code lines [llength $lines] message [lindex $lines 0] \
        decks [llength [glob -nocomplain -directory $folder *]]]
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test benches-ptat "the reference is ptat times its nominal and ptat has no default" -body {
    set text [read_text $deck]
    list [regexp -line {^Iref vb 0 \{ptat \* [0-9.eE+-]+\}$} $text] \
        [llength [regexp -all -inline -nocase ptat $text]]
} -result {1 1}

test benches-no-copies "the deck holds no models, cells or m=" -body {
    regexp -nocase -line {^\s*\.(lib|include|inc|subckt)\M|\sm\s*=} [read_text $deck]
} -result 0

test benches-dut "only the section and its own Vdd are on node vdd" -body {
    set users {}
    foreach line [split [read_text $deck] \n] {
        if {[regexp {^[A-Za-z]} $line] && "vdd" in [lrange [split $line] 1 end]} {
            lappend users $line
        }
    }
    return $users
} -result {{Xdut inp inn outp outn vb vdd 0 section1} {Vdd vdd 0 {vdd}}}

# ------------------------------------------------------------------------------
# Reference current
# ------------------------------------------------------------------------------

proc nominal {path} {
    regexp {\{ptat \* ([^\}]+)\}} [read_text $path] -> current
    return $current
}

proc units {path prefix} {
    llength [regexp -all -inline -line "^X${prefix}_\\d+_\\d+ " [read_text $path]]
}

# Plain sizes: 0.70 nA times (1/32) / (2/16) by hand.
test benches-reference-plain "the plain reference is I_B times the W/L ratio" -body {
    set current [nominal $deck]
    set hand [expr {[dict get $plain i_bias] * 0.25}]
    list [within $current $hand [expr {1e-6 * $hand}]] [units $deck ref] [units $deck cmb] [units $deck cm2]
} -result {1 32 32 2}

# Other counts: 1.2 nA times (2/24) / (3/8) is 0.26667 nA in section 1, and
# times (2/24) / (2/12) is 0.6 nA in section 2.
test benches-reference-other "other counts give their own reference per section" -body {
    set folder [file join $work other]
    set first  [lindex [husgen::benches::write $other 1 $folder] 0]
    set second [lindex [husgen::benches::write $other 2 $folder] 0]
    list [within [nominal $first] 2.66667e-10 1e-15] [within [nominal $second] 6e-10 1e-15] \
        [units $first ref] [units $first cmb] [units $first cm2] [units $second cmb]
} -result {1 1 48 24 2 24}

# ------------------------------------------------------------------------------
# Refused sizing files
# ------------------------------------------------------------------------------

set plain_text [read_text [file join $root specs section_plain.tcl]]

test benches-missing "a missing sizing file is refused with one line" -body {
    refuse [file join $work none.tcl] [file join $work refused_missing]
} -result [list exit 1 lines 1 message "husgen: [file join $work none.tcl]: no such file" decks 0]

test benches-garbled "a garbled sizing file is refused with one line" -body {
    set path [husgen::write_text [file join $work garbled.tcl] "$plain_text\nsection3 \{ m1_series 2\n"]
    refuse $path [file join $work refused_garbled]
} -result [list exit 1 lines 1 \
    message "husgen: [file join $work garbled.tcl]: not a dict of names and values" decks 0]

test benches-no-current "a sizing file without i_bias is refused with one line" -body {
    regsub -line {^i_bias .*$} $plain_text "" text
    refuse [husgen::write_text [file join $work no_current.tcl] $text] [file join $work refused_current]
} -result [list exit 1 lines 1 message "husgen: [file join $work no_current.tcl]: no i_bias" decks 0]

test benches-no-leg "a section without mb_parallel is refused with one line" -body {
    regsub -line {^\s*mb_parallel .*$} $plain_text "" text
    refuse [husgen::write_text [file join $work no_leg.tcl] $text] [file join $work refused_leg]
} -result [list exit 1 lines 1 \
    message "husgen: [file join $work no_leg.tcl]: section1 has no mb_parallel" decks 0]

# ------------------------------------------------------------------------------
# Measurement on stand-ins
# ------------------------------------------------------------------------------

test benches-measure-300 "a 300 Hz stand-in reads back its f0, peak and Q" -body {
    set log [simulate measure_300 $deck \
        [header ".param ptat=1" ".include [stand_in 300 300 0.29 0.8]"]]
    list [within [figure $log f0_hz] 300 3] \
        [within [figure $log k_db] [expr {20 * log10(0.8)}] 0.1] \
        [within [figure $log q] 0.29 0.003]
} -result {1 1 1}

test benches-measure-3k "a 3 kHz stand-in reads back its f0, peak and Q" -body {
    set log [simulate measure_3k $deck \
        [header ".param ptat=1" ".include [stand_in 3k 3000 0.4 1.6]"]]
    list [within [figure $log f0_hz] 3000 30] \
        [within [figure $log k_db] [expr {20 * log10(1.6)}] 0.1] \
        [within [figure $log q] 0.4 0.004]
} -result {1 1 1}

# 33 Hz puts the lower edge at 8.9 Hz, under the 10 Hz start of the sweep.
test benches-edge-low "a lower edge under the sweep fails the measure and prints nothing" -body {
    set log [simulate edge_low $deck \
        [header ".param ptat=1" ".include [stand_in low 33 0.29 0.8]"]]
    list [regexp {meas ac f_low [^\n]*failed} $log] [figure $log f0_hz] [figure $log k_db] \
        [figure $log q]
} -result {1 {} {} {}}

# 30 kHz puts the upper edge at 112 kHz, over the 100 kHz end of the sweep.
test benches-edge-high "an upper edge over the sweep fails the measure and prints nothing" -body {
    set log [simulate edge_high $deck \
        [header ".param ptat=1" ".include [stand_in high 30000 0.29 0.8]"]]
    list [regexp {meas ac f_high [^\n]*failed} $log] [figure $log f0_hz] [figure $log k_db] \
        [figure $log q]
} -result {1 {} {} {}}

test benches-no-ptat "a run without ptat fails" -body {
    simulate no_ptat $deck [header ".include [stand_in no_ptat 300 0.29 0.8]"]
} -returnCodes error -match glob -result {*Undefined parameter \[ptat\]*}

# ------------------------------------------------------------------------------
# Runs outside sign-off
# ------------------------------------------------------------------------------

set tiny [join [list "* tiny.sp    one resistor" "V1 a 0 1" "R1 a 0 1k" ".control" "op" \
    "let x = 2" "print x" "echo z = abc" ".endc" ".end"] \n]\n

test benches-simulate-figure "a printed figure is read back" -body {
    husgen::benches::simulate [file join $work tiny] read $tiny x
} -result {x 2.000000e+00}

test benches-simulate-missing "a figure that isn't printed is an error" -body {
    husgen::benches::simulate [file join $work tiny] missing $tiny {x y}
} -returnCodes error -result "husgen: [file join $work tiny missing.sp] printed no y"

test benches-simulate-garbled "a printed figure that isn't a number is an error" -body {
    husgen::benches::simulate [file join $work tiny] garbled $tiny z
} -returnCodes error -result "husgen: [file join $work tiny garbled.sp] printed z = abc, not a number"

test benches-simulate-failed "a deck that ngspice can't run is an error" -body {
    husgen::benches::simulate [file join $work tiny] failed "* failed.sp\nX1 a b nosuchcell\n.end\n" x
} -returnCodes error -match glob -result "husgen: ngspice failed in *"

test benches-standalone-corner "a deck at ss_cold takes ss, -20 C and the PTAT factor" -body {
    set text [husgen::benches::standalone $plain 1 ss_cold 0.6]
    list [regexp -line {^\.lib \S+/sky130\.lib\.spice ss$} $text] \
        [regexp -line {^\.temp -20$} $text] [regexp -line {^\.param vdd=0\.6 ptat=0\.843412$} $text] \
        [regexp -line {^\.subckt section1 } $text] [regexp -line {^Xdut .* section1$} $text]
} -result {1 1 1 1 1}

test benches-standalone-corner-unknown "an unknown corner is refused" -body {
    husgen::benches::standalone $plain 1 hot 0.6
} -returnCodes error -match glob -result "husgen: unknown corner 'hot' *"

test benches-standalone-vdd "a VDD of zero is refused" -body {
    husgen::benches::standalone $plain 1 tt 0
} -returnCodes error -result "husgen: VDD of '0' is not a positive number"

# ------------------------------------------------------------------------------
# Section at tt 27 C
# ------------------------------------------------------------------------------

# Two MB legs of I_B each give 2 I_B by hand. The plain sizes draw within
# 0.2 % of it at tt 27 C, so the 10 % window still catches a lost leg or a
# wrong mirror ratio.
test benches-section-current "the plain section draws 2 I_B at tt 27 C" -body {
    set figures [husgen::benches::simulate [file join $work section] section \
        [husgen::benches::standalone $plain 1 tt 0.6] idd_na]
    set hand [expr {2e9 * [dict get $plain i_bias]}]
    within [dict get $figures idd_na] $hand [expr {0.1 * $hand}]
} -result 1

cleanupTests

# ==============================================================================
# benches.test    ac bench of one section and its measurement
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch benches]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]
set plain  [husgen::sizes::load [file join $root specs section_plain.tcl]]
set other  [husgen::sizes::load [file join $root tests cases benches section_other.tcl]]
set deck   [lindex [husgen::benches::write $ladder 1 [file join $work decks]] 0]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Model, cell and corner lines that signoff would otherwise supply.
proc header {args} {
    return [list ".lib $::models tt" \
        ".include [file join $::root cells pfet_unit.spice]" \
        ".include [file join $::root cells mirror_unit.spice]" \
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
# quality factor of 0.29. levels sets the M1 sources and the outputs at dc,
# as {spp spn outp outn} in volts.
proc stand_in {name f0 quality gain {levels {0.45 0.45 0.2 0.2}}} {
    lassign $levels spp spn outp outn
    set capacitance 1e-6
    set inductance [expr {1.0 / (pow(2 * acos(-1) * $f0, 2) * $capacitance)}]
    set resistance [expr {$quality * sqrt($inductance / $capacitance)}]
    set path [file join $::work stand_in_$name.spice]
    husgen::write_text $path [join [list \
        ".subckt section1 INP INN OUTP OUTN VG VB VDD VSS" \
        "Edrive drive VSS INP INN $gain" \
        "Rband drive band [format %.10g $resistance]" \
        "Lband band VSS [format %.10g $inductance]" \
        "Cband band VSS $capacitance" \
        "Eoutp bandp VSS band VSS 0.5" \
        "Eoutn bandn VSS band VSS -0.5" \
        "Vlevelp OUTP bandp $outp" \
        "Vleveln OUTN bandn $outn" \
        "Vspp spp VSS $spp" \
        "Vspn spn VSS $spn" \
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
} -result {{Xdut inp inn outp outn vg1 vb vdd 0 section1} {Vdd vdd 0 {vdd}}}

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

# Ladder sizes: I_B times (1/32) / (2/16) by hand, both of mirror units.
test benches-reference-ladder "the ladder sizes' reference is I_B times the W/L ratio" -body {
    set current [nominal $deck]
    set hand [expr {[dict get $ladder i_bias] * 0.25}]
    list [within $current $hand [expr {1e-6 * $hand}]] [units $deck ref] [units $deck cmb] [units $deck cm2]
} -result {1 4 0 0}

# Other counts: 1.2 nA times (2/24) / (3/8) is 0.26667 nA in section 1, and
# times (2/24) / (2/12) is 0.6 nA in section 2. Section 2 takes its input
# level from copies of MB (3 strings of 8) and M2 (2 of 1) of section 1.
test benches-reference-other "other counts give their own reference per section" -body {
    set folder [file join $work other]
    set first  [lindex [husgen::benches::write $other 1 $folder] 0]
    set second [lindex [husgen::benches::write $other 2 $folder] 0]
    list [within [nominal $first] 2.66667e-10 1e-15] [within [nominal $second] 6e-10 1e-15] \
        [units $first ref] [units $first cmb] [units $second cmb] [units $second cm2]
} -result {1 1 48 0 24 2}

test benches-input-level "section 1 is driven at VCM and section 2 at the level of section 1" -body {
    set folder [file join $work other]
    set second [read_text [lindex [husgen::benches::write $other 2 $folder] 0]]
    list [regexp -all -line {^V(ip|in) in[pn] vcm } [read_text $deck]] \
        [regexp -all -line {^V(ip|in) in[pn] cm } $second] \
        [regexp -line {^Xdut inp inn outp outn vg2 vb vdd 0 section2$} $second] \
        [llength [regexp -all -inline -line {^Xcm2_\d+_\d+ \S+ vg1 \S+ cm pfet_unit$} $second]]
} -result {2 2 1 2}

# The plain sizes have no ladder, so every M2 gate is tied to VSS and VCM
# copies the output level of section 1 (2 strings of 16 and 1 of 2 units).
test benches-diode-tie "a sizing without a ladder gets the diode tie and a VCM copy" -body {
    set text [read_text [lindex [husgen::benches::write $plain 1 [file join $work plain]] 0]]
    list [regexp -all -line {^Vtie[12] vg[12] 0 0$} $text] \
        [llength [regexp -all -inline -line {^Xvcmb_\d+_\d+ \S+ vb \S+ vbench pfet_unit$} $text]] \
        [llength [regexp -all -inline -line {^Xvcm2_\d+_\d+ \S+ vg1 \S+ vcm pfet_unit$} $text]] \
        [regexp -all -line {^X(?:feed|nref)_} $text]
} -result {2 32 2 0}

# The ladder's devices come from the netlist writer, on the bench's nodes.
test benches-ladder "the bench places the ladder from vbench with the nfet unit's device" -body {
    set text [read_text $deck]
    set unit [read_text [file join $root cells nfet_unit.spice]]
    regexp -line {^XM0 D G S B (.*)$} $unit -> device
    list [llength [regexp -all -inline -line {^X(?:feed|vcm_d\d|vg\d_d\d)_\S+ .* mirror_unit$} $text]] \
        [llength [regexp -all -inline -line "^X\\S+ .* $device\$" $text]] \
        [regexp -line {^Xvcm_d1_1_01 vcm_d1_1_1 vcm vbench vbench mirror_unit$} $text] \
        [regexp -line {^Xvg2_k_1_01 \S+ nref 0 0 } $text]
} -result {16 16 1 1}

# ------------------------------------------------------------------------------
# Refused sizing files
# ------------------------------------------------------------------------------

set ladder_text [read_text [file join $root specs section_ladder.tcl]]

test benches-missing "a missing sizing file is refused with one line" -body {
    refuse [file join $work none.tcl] [file join $work refused_missing]
} -result [list exit 1 lines 1 message "husgen: [file join $work none.tcl]: no such file" decks 0]

test benches-garbled "a garbled sizing file is refused with one line" -body {
    set path [husgen::write_text [file join $work garbled.tcl] "$ladder_text\nsection3 \{ m1_series 2\n"]
    refuse $path [file join $work refused_garbled]
} -result [list exit 1 lines 1 \
    message "husgen: [file join $work garbled.tcl]: not a dict of names and values" decks 0]

test benches-no-current "a sizing file without i_bias is refused with one line" -body {
    regsub -line {^i_bias .*$} $ladder_text "" text
    refuse [husgen::write_text [file join $work no_current.tcl] $text] [file join $work refused_current]
} -result [list exit 1 lines 1 message "husgen: [file join $work no_current.tcl]: no i_bias" decks 0]

test benches-no-leg "a section without mb_parallel is refused with one line" -body {
    regsub -line {^\s*mb_parallel .*$} $ladder_text "" text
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

test benches-no-ptat "a run without ptat fails on the undefined parameter" -body {
    catch {simulate no_ptat $deck [header ".include [stand_in no_ptat 300 0.29 0.8]"]} message
    regexp {\(log in (\S+)\)} $message -> log
    list [string match {husgen: ngspice failed in *: Undefined parameter \[ptat\] (log in *)} $message] \
        [string match {*Undefined parameter \[ptat\]*} [read_text $log]]
} -result {1 1}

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
    set text [husgen::benches::standalone $ladder 1 ss_cold 0.6]
    list [regexp -line {^\.lib \S+/sky130\.lib\.spice ss$} $text] \
        [regexp -line {^\.temp -20$} $text] [regexp -line {^\.param vdd=0\.6 ptat=0\.843412$} $text] \
        [regexp -line {^\.subckt section1 } $text] [regexp -line {^Xdut .* section1$} $text]
} -result {1 1 1 1 1}

test benches-standalone-corner-unknown "an unknown corner is refused" -body {
    husgen::benches::standalone $ladder 1 hot 0.6
} -returnCodes error -match glob -result "husgen: unknown corner 'hot' *"

test benches-standalone-vdd "a VDD of zero is refused" -body {
    husgen::benches::standalone $ladder 1 tt 0
} -returnCodes error -result "husgen: VDD of '0' is not a positive number"

# ------------------------------------------------------------------------------
# Section at tt 27 C
# ------------------------------------------------------------------------------

# Two MB legs of I_B each give 2 I_B by hand. The ladder sizes draw 10 %
# under it at tt 27 C, because the reference diode sits at a V_SD of about
# 0.3 V and MB at about 0.13 V. The 20 % window still catches a lost leg or a
# doubled mirror ratio.
test benches-section-current "the ladder section draws 2 I_B at tt 27 C" -body {
    set figures [husgen::benches::simulate [file join $work section] section \
        [husgen::benches::standalone $ladder 1 tt 0.6] idd_na]
    set hand [expr {2e9 * [dict get $ladder i_bias]}]
    within [dict get $figures idd_na] $hand [expr {0.2 * $hand}]
} -result 1

# ------------------------------------------------------------------------------
# V_SD margin
# ------------------------------------------------------------------------------

# 4 U_T at 27 C by hand, in mV
set limit_27 [expr {4e3 * 1.380649e-23 * 300.15 / 1.602176634e-19}]

# The margin figures of the deck on a stand-in whose M1 sources and outputs
# sit at levels {spp spn outp outn} (V) under VDD = 0.6 V at 27 C.
proc margins {name levels} {
    set log [simulate margin_$name $::deck \
        [header ".param ptat=1" ".include [stand_in margin_$name 1000 0.29 0.8 $levels]"]]
    return [lmap figure {limit_mv vsd_mb_mv vsd_m1_mv vsd_m2_mv vsd_margin_mv} {figure $log $figure}]
}

# Levels that leave MB of the p half with limit plus offset (mV) and every
# other string with 200 mV or more.
proc mb_levels {offset} {
    set spp [expr {0.6 - ($::limit_27 + $offset) / 1e3}]
    return [list $spp 0.35 [expr {$spp - 0.2}] 0.15]
}

test benches-margin-limit "the limit is 4 U_T at the run's temperature" -body {
    within [lindex [margins limit {0.35 0.35 0.15 0.15}] 0] $limit_27 0.01
} -result 1

test benches-margin-over "MB 0.5 mV over 4 U_T gives a margin of +0.5 mV" -body {
    within [lindex [margins over [mb_levels 0.5]] end] 0.5 0.01
} -result 1

test benches-margin-under "MB 0.5 mV under 4 U_T gives a margin of -0.5 mV" -body {
    within [lindex [margins under [mb_levels -0.5]] end] -0.5 0.01
} -result 1

# Each device's figure is the lesser half, and the margin the least device.
test benches-margin-halves-p "M1 of the p half less than of the n half" -body {
    lassign [margins halves_p {0.45 0.45 0.31 0.30}] limit mb m1 m2 margin
    list [within $m1 140 0.01] [within $margin [expr {140 - $limit_27}] 0.01]
} -result {1 1}

test benches-margin-halves-n "M1 of the n half less than of the p half" -body {
    lassign [margins halves_n {0.45 0.45 0.30 0.31}] limit mb m1 m2 margin
    list [within $m1 140 0.01] [within $margin [expr {140 - $limit_27}] 0.01]
} -result {1 1}

test benches-margin-m2-least "M2 least of the three devices" -body {
    lassign [margins m2_least {0.35 0.35 0.12 0.13}] limit mb m1 m2 margin
    list [within $mb 250 0.01] [within $m1 220 0.01] [within $m2 120 0.01] \
        [within $margin [expr {120 - $limit_27}] 0.01]
} -result {1 1 1 1}

test benches-margin-mb-least "MB least of the three devices" -body {
    lassign [margins mb_least {0.48 0.47 0.2 0.2}] limit mb m1 m2 margin
    list [within $mb 120 0.01] [within $m1 270 0.01] [within $m2 200 0.01] \
        [within $margin [expr {120 - $limit_27}] 0.01]
} -result {1 1 1 1}

# A stand-in without the net spn leaves the probe v(xdut.spn) unknown.
test benches-margin-missing-probe "a missing probe prints no margin and fails the runner" -body {
    set path [stand_in missing 1000 0.29 0.8]
    husgen::write_text $path [string map {"Vspn spn VSS 0.45\n" ""} [read_text $path]]
    set text [join [list [lindex [split [read_text $deck] \n] 0] {*}[header ".param ptat=1" \
        ".include $path"] {*}[lrange [split [read_text $deck] \n] 1 end]] \n]
    husgen::benches::simulate [file join $work margin_missing] missing $text vsd_margin_mv
} -returnCodes error -match glob -result "husgen: * printed no vsd_margin_mv"

# A stand-in whose operating point can't be found leaves every probe empty,
# and ngspice ends in an error.
test benches-margin-no-value "a probe with no value fails the runner" -body {
    set path [stand_in no_value 1000 0.29 0.8]
    husgen::write_text $path [string map {"Vspn spn VSS 0.45" "Bspn spn VSS V=\{ln(v(VSS) - 1)\}"} \
        [read_text $path]]
    set text [join [list [lindex [split [read_text $deck] \n] 0] {*}[header ".param ptat=1" \
        ".include $path"] {*}[lrange [split [read_text $deck] \n] 1 end]] \n]
    husgen::benches::simulate [file join $work margin_no_value] no_value $text vsd_margin_mv
} -returnCodes error -match glob -result "husgen: ngspice failed in *margin_no_value*"

# 4 U_T at 85 C is 123.45 mV by hand.
test benches-margin-hot "the deck at tt_hot takes 4 U_T at 85 C" -body {
    set figures [husgen::benches::simulate [file join $work margin_hot] hot \
        [husgen::benches::standalone $ladder 1 tt_hot 0.6] limit_mv]
    within [dict get $figures limit_mv] [expr {4e3 * 1.380649e-23 * 358.15 / 1.602176634e-19}] 0.01
} -result 1

# The section at tt 27 C: every V_SD from the node voltages of a plain
# operating point of the same netlist, against the deck's own figures.
test benches-margin-hand "the margins at tt match a hand calculation from the operating point" -body {
    set text [husgen::benches::standalone $ladder 1 tt 0.6]
    set figures [husgen::benches::simulate [file join $work margin_hand] deck $text \
        {vsd_mb_mv vsd_m1_mv vsd_m2_mv vsd_margin_mv}]
    regsub {\.control.*} $text ".control\nset num_threads=1\nop\nlet spp = v(xdut.spp)\nlet spn = v(xdut.spn)\nlet outp = v(outp)\nlet outn = v(outn)\nprint spp spn outp outn\n.endc\n.end\n" plain
    set nodes [husgen::benches::simulate [file join $work margin_hand] nodes $plain {spp spn outp outn}]
    dict with nodes {
        set mb [expr {1e3 * min(0.6 - $spp, 0.6 - $spn)}]
        set m1 [expr {1e3 * min($spp - $outp, $spn - $outn)}]
        set m2 [expr {1e3 * min($outp, $outn)}]
    }
    set least [expr {min($mb, $m1, $m2) - $limit_27}]
    puts "benches.test: section 1 at tt 27 C by hand: MB $mb, M1 $m1, M2 $m2 mV, margin $least mV;\
        deck: [dict get $figures vsd_margin_mv] mV"
    list [within [dict get $figures vsd_mb_mv] $mb 0.01] [within [dict get $figures vsd_m1_mv] $m1 0.01] \
        [within [dict get $figures vsd_m2_mv] $m2 0.01] [within [dict get $figures vsd_margin_mv] $least 0.01]
} -result {1 1 1 1}

cleanupTests

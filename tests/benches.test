# ==============================================================================
# benches.test    Section bench, size-check deck and their measurement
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

test benches-standalone-corner "a deck at ss_cold takes ss with high passives, -20 C and the PTAT factor" -body {
    set text [husgen::benches::standalone $ladder 1 ss_cold 0.6]
    list [expr {[regexp -line {^\.include \S+/parameters_fet_ss\.spice$} $text]
            && [regexp -line {^\.include \S+/parameters_cap_high\.spice$} $text]
            && [regexp -line {^\.include \S+/rescap/res_high__cap_high\.spice$} $text]
            && ![regexp {_nom\.spice|typical} $text]}] \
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

# ------------------------------------------------------------------------------
# Size-check deck
# ------------------------------------------------------------------------------

# benches-margin-hand leaves a deck's text in plain, so the plain sizes are
# loaded again under a name of their own.
set check_hot [husgen::benches::shaper_check $ladder tt_hot 0.6]
set no_ladder [husgen::sizes::load [file join $root specs section_plain.tcl]]

test benches-check-corner "the check deck at tt_hot takes tt with nominal passives, 85 C and the PTAT factor" -body {
    list [expr {[regexp -line {^\.include \S+/parameters_fet_tt\.spice$} $check_hot]
            && [regexp -line {^\.include \S+/parameters_cap_nom\.spice$} $check_hot]
            && [regexp -line {^\.include \S+/rescap/res_typical__cap_typical\.spice$} $check_hot]}] \
        [regexp -line {^\.temp 85$} $check_hot] \
        [regexp -line {^\.param vdd=0\.6 ptat=1\.193237$} $check_hot] \
        [regexp -all -line {^\.param (vdd|ptat)} $check_hot]
} -result {1 1 1 1}

test benches-library-ff "ff takes the low resistor and capacitor parameters, as signoff runs it" -body {
    set lines [husgen::benches::library ff low]
    list [llength [lsearch -all -regexp $lines {parameters_(res|cap)_low\.spice$}]] \
        [llength [lsearch -all -regexp $lines {res_low__cap_low(__lin)?\.spice$}]] \
        [llength [lsearch -all -regexp $lines {_nom\.spice|typical}]]
} -result {2 2 0}

test benches-library-unknown "a process the kit has no section for is refused" -body {
    husgen::benches::library xx nom
} -returnCodes error -match glob -result "husgen: */sky130.lib.spice has no section xx"

# The bench lines carry ptat in the reference alone, so a deck without the
# header's .param can't run on a default.
test benches-check-ptat "the check bench has no ptat default" -body {
    set bench [join [husgen::benches::shaper_bench $ladder] \n]
    list [llength [regexp -all -inline -nocase ptat $bench]] \
        [regexp -line {^Iref iref 0 \{ptat \* 2\.25e-10\}$} $bench] \
        [regexp -nocase -line {^\s*\.param} $bench]
} -result {1 1 0}

test benches-check-cells "the deck holds the cells, the sections, the ladder and the shaper" -body {
    set includes [regexp -all -inline -line {^\.include \S+/cells/(\S+)$} $check_hot]
    list [lmap {- cell} $includes {set cell}] \
        [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+) } $check_hot] {set name}] \
        [regexp -all -inline -line {^Xdut .*$} $check_hot]
} -result {{pfet_unit.spice mirror_unit.spice mim_unit.spice nfet_unit.spice} {section1 section2 ladder shaper} {{Xdut inp inn outp outn vcm iref vdd 0 shaper}}}

test benches-check-sources "Vdd, the reference and the inputs around the shaper's own VCM" -body {
    regexp -all -inline -line {^[VIB]\S* .*$} $check_hot
} -result {{Vdd vdd 0 {vdd}} {Iref iref 0 {ptat * 2.25e-10}} {Vip inp vcm dc 0 ac 0.5} {Vin inn vcm dc 0 ac 0.5 180} {Btemp temp 0 V={temper}}}

# Other counts: 1.2 nA times (2/24) / (3/8) of section 1 is 0.26667 nA.
test benches-check-reference-other "the reference is I_B times the share of section 1" -body {
    set other_check [husgen::benches::shaper_check $other tt 0.6]
    regexp -line {^Iref iref 0 \{ptat \* ([^\}]+)\}$} $other_check -> current
    within $current 2.66667e-10 1e-15
} -result 1

test benches-check-no-multiplier "no instance of the check deck carries m=" -body {
    regexp -nocase {\sm\s*=} $check_hot
} -result 0

test benches-check-figures "the figures of two sections, in the order printed" -body {
    husgen::benches::check_figures $ladder
} -result {idd_na vcm_v vg1_v vg2_v limit_mv vsd_mb1_mv vsd_m1s1_mv vsd_m2s1_mv vsd_mb2_mv vsd_m1s2_mv vsd_m2s2_mv vsd_margin_mv k_db f_low_hz f_high_hz fc_hz f0_1_hz f0_2_hz vin_uvrms}

test benches-check-printed "every figure is printed by exactly one print line" -body {
    set printed {}
    foreach line [regexp -all -inline -line {^print .*$} $check_hot] {
        lappend printed {*}[lrange $line 1 end]
    }
    expr {$printed eq [husgen::benches::check_figures $ladder]}
} -result 1

test benches-check-no-ladder "a sizing without a ladder has no check deck" -body {
    husgen::benches::shaper_check $no_ladder tt 0.6
} -returnCodes error -match glob -result "husgen: */section_plain.tcl: no ladder"

test benches-check-corner-unknown "an unknown corner is refused" -body {
    husgen::benches::shaper_check $ladder hot 0.6
} -returnCodes error -match glob -result "husgen: unknown corner 'hot' *"

# ------------------------------------------------------------------------------
# Size-check measurement on stand-ins
# ------------------------------------------------------------------------------

# Levels of a stand-in section as {spp spn outp outn} (V), every V_SD well
# over 4 U_T at 27 C.
set levels_1 {0.45 0.45 0.2 0.2}
set levels_2 {0.44 0.44 0.19 0.19}

# A stand-in for the shaper: each section a second-order bandpass of
# {f0 quality gain levels} behind the nets the deck probes, from noiseless
# parts. One resistor of resistance ohms on a node of its own is added to
# OUTP, so the output noise is its thermal noise alone. The levels are
# VCM 0.33 V, VG1 0.07 V and VG2 0.01 V, and IREF is fed from VDD.
proc shaper_stand_in {sections resistance} {
    set lines {}
    set index 0
    foreach section $sections {
        incr index
        lassign $section f0 quality gain levels
        lassign $levels spp spn outp outn
        set capacitance 1e-6
        set inductance [expr {1.0 / (pow(2 * acos(-1) * $f0, 2) * $capacitance)}]
        set band [expr {$quality * sqrt($inductance / $capacitance)}]
        lappend lines ".subckt stand_in$index INP INN OUTP OUTN VSS" \
            "Edrive drive VSS INP INN $gain" \
            "Rband drive band [format %.10g $band] noisy=0" \
            "Lband band VSS [format %.10g $inductance]" \
            "Cband band VSS $capacitance" \
            "Eoutp bandp VSS band VSS 0.5" \
            "Eoutn bandn VSS band VSS -0.5" \
            "Vlevelp OUTP bandp $outp" \
            "Vleveln OUTN bandn $outn" \
            "Vspp spp VSS $spp" \
            "Vspn spn VSS $spn" \
            ".ends stand_in$index"
    }
    lappend lines ".subckt shaper INP INN OUTP OUTN VCM IREF VDD VSS" \
        "Vvcm VCM VSS 0.33" "Vvg1 vg1 VSS 0.07" "Vvg2 vg2 VSS 0.01" \
        "Rref VDD IREF 1meg noisy=0" \
        "Xsection1 INP INN out1p out1n VSS stand_in1" \
        "Xsection2 out1p out1n lastp OUTN VSS stand_in2" \
        "Enoise OUTP lastp noise VSS 1" \
        "Rnoise noise VSS $resistance" \
        ".ends shaper"
    return $lines
}

# Runs the check bench of the ladder sizes on a stand-in at temp (C) and
# returns ngspice's output whatever its exit.
proc check_stand_in {name sections {resistance 1meg} {temp 27} {parameters "vdd=0.6 ptat=1"}} {
    set folder [file join $::work check $name]
    file mkdir $folder
    husgen::write_text [file join $folder run.sp] [join [list "* $name" ".temp $temp" \
        ".param $parameters" {*}[shaper_stand_in $sections $resistance] \
        {*}[husgen::benches::shaper_bench $::ladder]] \n]\n
    catch {exec sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder}
    return [read_text [file join $folder run.log]]
}

proc figures {log names} {
    return [lmap name $names {figure $log $name}]
}

# Peak (dB) and -3 dB edges (Hz) of second-order bandpass sections
# {f0 quality gain ...} in cascade, as {peak_db f_low f_high}.
proc cascade {sections} {
    set gain_db {{f sections} {
        set total 0.0
        foreach section $sections {
            lassign $section f0 quality gain
            set x [expr {$f / $f0}]
            set total [expr {$total + 20 * log10($gain) - 10 * log10(1 + pow($quality * ($x - 1 / $x), 2))}]
        }
        return $total
    }}
    set steps 4000
    set best {}
    for {set step 0} {$step <= 6 * $steps} {incr step} {
        set f [expr {pow(10, double($step) / $steps)}]
        set value [apply $gain_db $f $sections]
        if {![llength $best] || $value > [lindex $best 1]} {
            set best [list $f $value]
        }
    }
    lassign $best peak_f peak_db
    set edges {}
    foreach far [list 1.0 1e6] {
        set near $peak_f
        for {set count 0} {$count < 60} {incr count} {
            set middle [expr {sqrt($near * $far)}]
            if {[apply $gain_db $middle $sections] > $peak_db - 3} {
                set near $middle
            } else {
                set far $middle
            }
        }
        lappend edges $near
    }
    return [list $peak_db {*}$edges]
}

set band_sections [list [list 700 0.29 0.8 $levels_1] [list 1400 0.4 1.25 $levels_2]]

test benches-check-levels "the stand-in's levels, current and 4 U_T are read back" -body {
    set log [check_stand_in levels $band_sections]
    lassign [figures $log {idd_na vcm_v vg1_v vg2_v limit_mv}] idd vcm vg1 vg2 limit
    list [within $idd 0.225 1e-4] [within $vcm 0.33 1e-6] [within $vg1 0.07 1e-6] \
        [within $vg2 0.01 1e-6] [within $limit $limit_27 0.01]
} -result {1 1 1 1 1}

# Each section's own f0 from its own transfer, unequal in both orders, and
# the peak and edges of the cascade against the two bandpasses by hand.
foreach {name sections} [list \
        700-1400 $band_sections \
        1400-700 [list [list 1400 0.4 1.25 $levels_1] [list 700 0.29 0.8 $levels_2]]] {
    test benches-check-band-$name "sections of $name Hz read back their own f0 and the cascade's band" -body {
        set log [check_stand_in band_$name $sections]
        lassign [cascade $sections] peak_db f_low f_high
        lassign [figures $log {k_db f_low_hz f_high_hz fc_hz f0_1_hz f0_2_hz}] k low high centre one two
        list [within $k $peak_db 0.01] [within $low $f_low [expr {0.002 * $f_low}]] \
            [within $high $f_high [expr {0.002 * $f_high}]] \
            [within $centre [expr {sqrt($f_low * $f_high)}] [expr {0.002 * $f_low}]] \
            [within $one [lindex $sections 0 0] 1] [within $two [lindex $sections 1 0] 1]
    } -result {1 1 1 1 1 1}
}

# V_SD of every string from the stand-in's levels. Each figure is the lesser
# half and the margin the least string of either section.
proc check_margins {name levels_1 levels_2} {
    set log [check_stand_in margin_$name [list [list 700 0.29 0.8 $levels_1] [list 1400 0.4 1.25 $levels_2]]]
    return [figures $log {vsd_mb1_mv vsd_m1s1_mv vsd_m2s1_mv vsd_mb2_mv vsd_m1s2_mv vsd_m2s2_mv vsd_margin_mv}]
}

test benches-check-vsd "every string's V_SD from the levels" -body {
    lassign [check_margins plain $levels_1 $levels_2] mb1 m1s1 m2s1 mb2 m1s2 m2s2 margin
    list [within $mb1 150 0.01] [within $m1s1 250 0.01] [within $m2s1 200 0.01] \
        [within $mb2 160 0.01] [within $m1s2 250 0.01] [within $m2s2 190 0.01] \
        [within $margin [expr {150 - $limit_27}] 0.01]
} -result {1 1 1 1 1 1 1}

test benches-check-halves-p "M1 of section 2 less in the p half" -body {
    lassign [check_margins halves_p $levels_1 {0.44 0.44 0.31 0.19}] - - - - m1s2 - margin
    list [within $m1s2 130 0.01] [within $margin [expr {130 - $limit_27}] 0.01]
} -result {1 1}

test benches-check-halves-n "M1 of section 2 less in the n half" -body {
    lassign [check_margins halves_n $levels_1 {0.44 0.44 0.19 0.31}] - - - - m1s2 - margin
    list [within $m1s2 130 0.01] [within $margin [expr {130 - $limit_27}] 0.01]
} -result {1 1}

test benches-check-least-first "MB of section 1 least, M2 of section 2 next" -body {
    lassign [check_margins least_first {0.48 0.48 0.2 0.2} {0.44 0.44 0.125 0.125}] mb1 - - - - m2s2 margin
    list [within $mb1 120 0.01] [within $m2s2 125 0.01] [within $margin [expr {120 - $limit_27}] 0.01]
} -result {1 1 1}

test benches-check-least-second "M2 of section 2 least, MB of section 1 next" -body {
    lassign [check_margins least_second {0.475 0.475 0.2 0.2} {0.44 0.44 0.12 0.12}] mb1 - - - - m2s2 margin
    list [within $mb1 125 0.01] [within $m2s2 120 0.01] [within $margin [expr {120 - $limit_27}] 0.01]
} -result {1 1 1}

# MB of section 2 at 4 U_T plus offset (mV), every other string 150 mV or more.
proc mb2_levels {offset} {
    set source [expr {0.6 - ($::limit_27 + $offset) / 1e3}]
    return [list $source $source [expr {$source - 0.25}] [expr {$source - 0.25}]]
}

test benches-check-margin-over "MB of section 2 0.5 mV over 4 U_T gives +0.5 mV" -body {
    within [lindex [check_margins over $levels_1 [mb2_levels 0.5]] end] 0.5 0.01
} -result 1

test benches-check-margin-under "MB of section 2 0.5 mV under 4 U_T gives -0.5 mV" -body {
    within [lindex [check_margins under $levels_1 [mb2_levels -0.5]] end] -0.5 0.01
} -result 1

# ------------------------------------------------------------------------------
# Band edges at the ends of the sweep
# ------------------------------------------------------------------------------

set ac_figures {k_db f_low_hz f_high_hz fc_hz f0_1_hz f0_2_hz}

# A quality factor of 0.29 puts a section's own edges at f0 times 0.269 and
# 3.717: 38 Hz gives 10.2 Hz, inside the 10 Hz start, and 36 Hz 9.7 Hz.
test benches-check-section-low-inside "section 1's own lower edge at 10.2 Hz is measured" -body {
    set log [check_stand_in section_low_inside [list [list 38 0.29 0.8 $levels_1] [list 300 0.29 1.25 $levels_2]]]
    within [figure $log f0_1_hz] 38 0.1
} -result 1

test benches-check-section-low "section 1's own lower edge at 9.7 Hz fails and prints no ac figure" -body {
    set log [check_stand_in section_low [list [list 36 0.29 0.8 $levels_1] [list 300 0.29 1.25 $levels_2]]]
    list [regexp {meas ac f_low1 [^\n]*failed} $log] [regexp {meas ac f_low [^\n]*failed} $log] \
        [figures $log $ac_figures]
} -result {1 0 {{} {} {} {} {} {}}}

# 26.5 kHz puts section 2's own upper edge at 98.5 kHz and 27.2 kHz at 101.1 kHz.
test benches-check-section-high-inside "section 2's own upper edge at 98.5 kHz is measured" -body {
    set log [check_stand_in section_high_inside [list [list 3000 0.29 0.8 $levels_1] [list 26500 0.29 1.25 $levels_2]]]
    within [figure $log f0_2_hz] 26500 30
} -result 1

test benches-check-section-high "section 2's own upper edge at 101.1 kHz fails and prints no ac figure" -body {
    set log [check_stand_in section_high [list [list 3000 0.29 0.8 $levels_1] [list 27200 0.29 1.25 $levels_2]]]
    list [regexp {meas ac f_high2 [^\n]*failed} $log] [regexp {meas ac f_high [^\n]*failed} $log] \
        [figures $log $ac_figures]
} -result {1 0 {{} {} {} {} {} {}}}

# Two equal sections of Q 0.29 put the cascade's edges at f0 times 0.3847 and
# 2.5996: 25.5 Hz gives 9.8 Hz and 38.6 kHz gives 100.3 kHz. Without the
# band the noise run has no range, so nothing after the op is printed.
foreach {name f0 measure} {low 25.5 f_low high 38600 f_high} {
    test benches-check-cascade-$name "the cascade's edge just past the sweep ($name) prints no ac or noise figure" -body {
        set log [check_stand_in cascade_$name [list [list $f0 0.29 0.8 $levels_1] [list $f0 0.29 1.25 $levels_2]]]
        list [regexp "meas ac $measure \[^\\n\]*failed" $log] [figures $log [list {*}$ac_figures vin_uvrms]] \
            [within [figure $log vsd_margin_mv] [expr {150 - $limit_27}] 0.01]
    } -result {1 {{} {} {} {} {} {} {}} 1}
}

test benches-check-no-ptat "a check bench without ptat fails on the undefined parameter" -body {
    set log [check_stand_in no_ptat $band_sections 1meg 27 vdd=0.6]
    list [string match {*Undefined parameter \[ptat\]*} $log] [figure $log idd_na]
} -result {1 {}}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

# The hand case: 1 Mohm alone on its node at 85 C gives 4 k T R of V^2/Hz
# at the output, integrated over the measured band and referred to the input
# by the peak gain.
test benches-check-noise "the input noise of one resistor matches sqrt(4 k T R (f2 - f1)) to 1 %" -body {
    set log [check_stand_in noise $band_sections 1meg 85]
    lassign [figures $log {k_db f_low_hz f_high_hz vin_uvrms}] k low high noise
    set hand [expr {1e6 * sqrt(4 * 1.380649e-23 * 358.15 * 1e6 * ($high - $low)) / pow(10, $k / 20)}]
    puts "benches.test: 1 Mohm at 85 C from $low to $high Hz over a peak of $k dB:\
        $noise uV against $hand uV by hand"
    within $noise $hand [expr {0.01 * $hand}]
} -result 1

test benches-check-noise-resistance "four times the resistance doubles the input noise" -body {
    set one [figure [check_stand_in noise_1m $band_sections 1meg 85] vin_uvrms]
    set four [figure [check_stand_in noise_4m $band_sections 4meg 85] vin_uvrms]
    within [expr {$four / $one}] 2 0.02
} -result 1

# 100 kohm alone on its node at 85 C, driven by a noiseless transconductor,
# under one noise run of ngspice from 123 to 4567 Hz. Returns the output.
proc resistor_noise {name sweep lines} {
    set folder [file join $::work check $name]
    file mkdir $folder
    husgen::write_text [file join $folder run.sp] [join [list "* $name" ".temp 85" \
        "Vin in 0 dc 0 ac 1" "G1 0 nz in 0 1e-6" "Rz nz 0 100k" ".control" \
        "set num_threads=1" "noise v(nz) vin $sweep 123 4567" {*}$lines ".endc" ".end"] \n]\n
    return [husgen::run $folder {} {ngspice -b run.sp}]
}

# ngspice ends a dec sweep on the first point past its stop, 123 Hz times
# 10^1.57 here, which is why the deck runs its noise on a lin sweep.
test benches-check-noise-dec "a dec noise sweep of ngspice ends past its stop" -body {
    set log [resistor_noise noise_dec "dec 100" \
        {"setplot previous" "let last = frequency\[length(frequency) - 1\]" "print last"}]
    within [figure $log last] [expr {123 * pow(10, 1.57)}] 0.5
} -result 1

# onoise_total of a lin sweep that ends on its stop is the rms voltage, not
# its square: 2.9648 uV by hand.
test benches-check-noise-total "ngspice's onoise_total over a band is in V" -body {
    set log [resistor_noise noise_total "lin 200" {"print onoise_total"}]
    set hand [expr {sqrt(4 * 1.380649e-23 * 358.15 * 1e5 * (4567 - 123))}]
    within [figure $log onoise_total] $hand [expr {0.01 * $hand}]
} -result 1

# ------------------------------------------------------------------------------
# Size-check runner
# ------------------------------------------------------------------------------

test benches-deal "corners are dealt to the workers in turn" -body {
    list [husgen::benches::deal {tt ss ff tt_cold tt_hot} 2] [husgen::benches::deal {tt} 3]
} -result {{{tt ff tt_hot} {ss tt_cold}} {tt {} {}}}

test benches-figures-missing "a figure missing from a log is an error naming deck and figure" -body {
    husgen::benches::figures deck.sp "k_db = -2.0\n" {k_db fc_hz}
} -returnCodes error -result "husgen: deck.sp printed no fc_hz"

foreach value {nan -inf 1.2.3} {
    test benches-figures-not-number-$value "a figure printed as $value is an error" -body {
        husgen::benches::figures deck.sp "fc_hz = $value\n" fc_hz
    } -returnCodes error -result "husgen: deck.sp printed fc_hz = $value, not a number"
}

foreach {name arguments message} [list \
        jobs-zero   {tt 0.6 0}        "husgen: jobs of '0' is not a count of workers" \
        jobs-word   {tt 0.6 two}      "husgen: jobs of 'two' is not a count of workers" \
        no-corner   {{} 0.6 1}        "husgen: no corner to check" \
        unknown     {{tt hot} 0.6 1}  "husgen: unknown corner 'hot' *" \
        twice       {{tt ss tt} 0.6 1} "husgen: corner tt is given twice" \
        vdd         {tt 0 1}          "husgen: VDD of '0' is not a positive number"] {
    test benches-run-checks-$name "run_checks refuses a bad input ($name) with one line and writes nothing" -body {
        set folder [file join $work check refused_$name]
        set code [catch {husgen::benches::run_checks $ladder $folder {*}$arguments} result]
        list $code [string match $message $result] [llength [split $result \n]] [file exists $folder]
    } -result {1 1 1 0}
}

test benches-run-checks-no-ladder "run_checks refuses a sizing without a ladder and writes nothing" -body {
    set folder [file join $work check refused_plain]
    set code [catch {husgen::benches::run_checks $no_ladder $folder tt 0.6 1} result]
    list $code [string match "husgen: */section_plain.tcl: no ladder" $result] [file exists $folder]
} -result {1 1 0}

# At ff the ladder's levels gave onoise_total as nan, which the deck's own
# integration of the spectrum must not.
test benches-run-checks-tt-ff "run_checks at tt and ff on two workers returns every figure as a number" -body {
    set folder [file join $work check run_tt_ff]
    set result [husgen::benches::run_checks $ladder $folder {tt ff} 0.6 2]
    dict for {corner figures} $result {
        puts "benches.test: size check at $corner: $figures"
    }
    list [dict keys $result] \
        [lmap corner {tt ff} {expr {[dict keys [dict get $result $corner]] eq [husgen::benches::check_figures $ladder]}}] \
        [lsort -unique [lmap value [concat {*}[lmap figures [dict values $result] {dict values $figures}]] {
            string is double -strict $value
        }]] \
        [lmap path {worker1/check_tt.sp worker1/check_tt.log worker2/check_ff.sp worker2/check_ff.log} {
            file exists [file join $folder $path]
        }]
} -result {{tt ff} {1 1} 1 {1 1 1 1}}

test benches-run-checks-band-low "a band under the sweep fails run_checks with one line naming deck and measure" -body {
    set sizes [husgen::sizes::load [file join $root tests cases benches low_current.tcl]]
    set code [catch {husgen::benches::run_checks $sizes [file join $work check low] tt 0.6 1} result]
    list $code [string match "husgen: ngspice failed on check_tt.sp: Error: measure  f_low  when*(log in *check_tt.log)" $result] \
        [llength [split $result \n]]
} -result {1 1 1}

# The current from Vdd against the current of every branch that Vdd feeds,
# read off the unit at the VDD end of each string in the same op: both legs
# of each section, the sink feed and each level of the ladder, and the
# mirror reference.
test benches-check-current-hand "idd_na is the sum of the branch currents at tt to 1 %" -body {
    set device xm0.msky130_fd_pr__pfet_01v8_lvt
    set strings {}
    foreach index [dict get $ladder sections] {
        foreach half {p n} {
            for {set string 1} {$string <= [dict get $ladder section$index mb_parallel]} {incr string} {
                lappend strings xsection$index.xmb${half}_${string}_01
            }
        }
    }
    for {set string 1} {$string <= [dict get $ladder ref_parallel]} {incr string} {
        lappend strings xladder.xfeed_${string}_01 xref_${string}_01
    }
    foreach level {vcm vg1 vg2} {
        for {set string 1} {$string <= [dict get $ladder ladder diode_parallel]} {incr string} {
            lappend strings xladder.x${level}_d1_${string}_01
        }
    }
    set lines [list "let branches_na = 0"]
    foreach string $strings {
        lappend lines "let branches_na = branches_na + 1e9 * abs(@m.xdut.$string.$device\[id\])"
    }
    lappend lines "print branches_na" ".endc"
    set text [husgen::benches::shaper_check $ladder tt 0.6]
    regexp {^(.*?\nprint idd_na[^\n]*\n)} $text -> head
    set figures [husgen::benches::simulate [file join $work check current] current \
        "$head[join $lines \n]\n.end\n" {idd_na branches_na}]
    dict with figures {
        puts "benches.test: shaper at tt: idd_na $idd_na nA, [llength $strings] branches $branches_na nA"
        within $idd_na $branches_na [expr {0.01 * $branches_na}]
    }
} -result 1

cleanupTests

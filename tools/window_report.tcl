#!/usr/bin/env tclsh
# ==============================================================================
# window_report.tcl    Operating window report from the device model
# ==============================================================================
#
# Usage: tclsh tools/window_report.tcl MODEL SIZES REPORT

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require husgen

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tools/window_report.tcl MODEL SIZES REPORT"
    exit 1
}
lassign $argv model_path sizes_path report_path

# Study sizes of the architecture's remedy 2 (Section 2)
set study {m1 5/1 m2 5/1 mb 2/16 current 0.6e-9}
set vdd 0.6
set five {tt ss ff tt_cold tt_hot}

# M1 and M2 of the search: up to 10 strings, since wider devices add gate
# capacitance comparable to C2 of the plain sizes.
set widths {1 2 3 4 5 6 8 10}

proc size_of {values device} {
    return [dict get $values ${device}_parallel]/[dict get $values ${device}_series]
}

proc millivolts {value} {
    return [format %.0f [expr {1000 * $value}]]
}

proc window_table {window} {
    set lines [list \
        "| corner | T (C) | I_B (nA) | V_SG M1 (V) | V_SG M2 (V) | V_SG MB (V) | 4 U_T (V) | V_SG margin (V) | V_SD MB (V) | V_SD margin (V) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    dict for {corner row} [dict get $window rows] {
        dict with row {
            lappend lines [format "| %s | %d | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" \
                $corner $temp [expr {$current * 1e9}] $vsg_m1 $vsg_m2 $vsg_mb $limit $hot $vsd_mb $cold]
        }
    }
    return [join $lines \n]
}

proc summary {window} {
    lassign [dict get $window hot] hot hot_corner
    lassign [dict get $window cold] cold cold_corner
    set state [expr {$hot >= 0 && $cold >= 0 ? "open" : "closed"}]
    return "The least V_SG margin is [millivolts $hot] mV (at $hot_corner) and the least V_SD margin\
        of MB is [millivolts $cold] mV (at $cold_corner), so the window is $state."
}

# What the best five-corner pair leaves, from its tt_cold and tt_hot rows.
proc conclusion {window margin} {
    set cold [dict get $window rows tt_cold]
    set hot [dict get $window rows tt_hot]
    set spread [expr {[dict get $cold vsg_m1] - [dict get $hot vsg_m1]}]
    set room [expr {([dict get $window vdd] - [dict get $cold limit]) / 2 - [dict get $hot limit]}]
    if {$margin >= 0} {
        return "The best pair opens the window over the five corners with [millivolts $margin] mV to spare."
    }
    return "No pair of the search opens the window over the five corners, and the best\
        falls [millivolts [expr {-$margin}]] mV short. V_SG of its M1 spreads by [millivolts $spread] mV from\
        tt_cold to tt_hot, while the two limits leave [millivolts $room] mV for a device that\
        equals its partner (from [husgen::model::rule limit_ut] U_T at 85 C up to half of VDD less [husgen::model::rule limit_ut] U_T at -20 C).\
        The sizing step therefore takes up remedy 2, a gate bias for M2 that raises\
        the output levels when hot."
}

proc command {window} {
    return [format "husgen model window %g %s %s %s" [dict get $window current] \
        [dict get $window m1] [dict get $window m2] [dict get $window mb]]
}

if {[catch {
    set model [husgen::model::load $model_path]
    set sizes [husgen::sizes::load $sizes_path]
    set section [husgen::sizes::section $sizes 1]
    set current [dict get $sizes i_bias]
    set plain [dict create m1 [size_of $section m1] m2 [size_of $section m2] mb [size_of $section mb]]

    set candidates {}
    foreach device [dict keys [dict get $model devices]] {
        if {[string match "string 1/*" $device]} {
            set count [string range $device 9 end]
            foreach width $widths {
                lappend candidates $width/$count
            }
        }
    }
    set all [dict keys [dict get $model corners]]
    set best_five [husgen::model::best_plain $model $current $vdd $candidates $five]
    set best_all [husgen::model::best_plain $model $current $vdd $candidates $all]

    set plain_window [husgen::model::window $model $current \
        [dict get $plain m1] [dict get $plain m2] [dict get $plain mb] $vdd]
    set study_window [husgen::model::window $model [dict get $study current] \
        [dict get $study m1] [dict get $study m2] [dict get $study mb] $vdd]
    set five_window [husgen::model::window $model $current \
        [lindex $best_five 0] [lindex $best_five 1] [dict get $plain mb] $vdd $five]
    set all_window [husgen::model::window $model $current \
        [lindex $best_all 0] [lindex $best_all 1] [dict get $plain mb] $vdd]
} message]} {
    puts stderr $message
    exit 1
}

set sizes_name [file tail $sizes_path]
set text "# Operating window of the section stack

<!-- Written by tools/window_report.tcl from build/model/model.tcl and specs/$sizes_name
(make window). Do not edit by hand. -->

## 1 Limits

Every M1 and M2 of the cascade runs with V_SD equal to its own V_SG, because the
output level of a section is the input level of the next and VCM copies it.
Both must keep V_SG of at least [husgen::model::rule limit_ut] U_T, which binds hot and fast. Under the stack of
a section, MB is left with V_SD = VDD - V_SG1 - V_SG2, which must also be at least
[husgen::model::rule limit_ut] U_T and binds cold and slow. VDD is $vdd V. Each MB carries I_B, which follows absolute
temperature from its value at 27 C.

Every V_SG below is read off the device model of build/model/model.tcl (`husgen model
build/model`, sweeps at V_SD = [husgen::model::rule vsd] V) for strings of the 1/1 unit as they are tiled. A
diode whose V_SG falls under [husgen::model::rule limit_ut] U_T is out of saturation and in fact needs more V_SG
than the model gives, so a negative V_SG margin is larger than it reads, but its sign
holds. Margins are in volts, and a negative margin is a miss.

## 2 Plain sizes of the section

The sizes of specs/$sizes_name (M1 [dict get $plain m1], M2 [dict get $plain m2], MB [dict get $plain mb],\
I_B = [format %.3g [expr {$current * 1e9}]] nA) give the following window (`[command $plain_window]`).

[window_table $plain_window]

[summary $plain_window]

## 3 Sizes of the remedy study

The architecture's study of remedy 2 uses M1 and M2 of [dict get $study m1] with MB of [dict get $study mb] at\
I_B = [format %.3g [expr {[dict get $study current] * 1e9}]] nA. With the diode tie it gives the following window\
(`[command $study_window]`).

[window_table $study_window]

[summary $study_window]

## 4 Best plain sizing

M1 and M2 were searched over every string length of the model and [join [lrange $widths 0 end-1] {, }] or [lindex $widths end]\
strings, with MB at [dict get $plain mb] and I_B at [format %.3g [expr {$current * 1e9}]] nA. The search keeps the pair\
whose least margin over the corners is largest, trying pairs of fewer units first\
and taking a larger pair only where it gains more than [millivolts [husgen::model::rule margin_tie]] mV (`husgen::model::best_plain`).

| corners searched | M1 | M2 | least margin (mV) |
|---|---|---|---|
| [join $five {, }] | [lindex $best_five 0] | [lindex $best_five 1] | [millivolts [lindex $best_five 2]] |
| [join $all {, }] | [lindex $best_all 0] | [lindex $best_all 1] | [millivolts [lindex $best_all 2]] |

The best pair over the five corners of the specification gives the following window\
at those corners (`[command $five_window]`, which prints the crossings too).

[window_table $five_window]

[summary $five_window]

The best pair with the crossings ss_cold and ff_hot gives the following window\
(`[command $all_window]`).

[window_table $all_window]

[summary $all_window]

[conclusion $five_window [lindex $best_five 2]]
"

if {[catch {husgen::write_text $report_path $text} message]} {
    puts stderr "window_report: $message"
    exit 1
}
puts "window_report: wrote $report_path"

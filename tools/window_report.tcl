#!/usr/bin/env tclsh
# ==============================================================================
# window_report.tcl    Operating window report from the device model
# ==============================================================================
#
# Usage: tclsh tools/window_report.tcl MODEL PLAIN LADDER REPORT

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require husgen

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/window_report.tcl MODEL PLAIN LADDER REPORT"
    exit 1
}
lassign $argv model_path sizes_path ladder_path report_path

# Study sizes of the architecture's remedy 2 (Section 2)
set study {m1 5/1 m2 5/1 mb 2/16 current 0.6e-9}
set vdd 0.6
set five {tt ss ff tt_cold tt_hot}

# M1 and M2 of the search: up to 10 strings, since wider devices add gate
# capacitance comparable to C2 of the plain sizes.
set widths {1 2 3 4 5 6 8 10}

# Candidate ladder diodes, W/L of one to four mirror units in series
set densities {1/8 1/16 1/24 1/32}

set unit_names {
    pfet_unit    {1/1 unit pfet}
    mirror_unit  {1/8 mirror unit}
}

proc size_of {values device} {
    return [dict get $values ${device}_parallel]/[dict get $values ${device}_series]
}

# How a size of a unit is built, for example "2 strings of 16 units of the 1/1 unit pfet"
proc built_from {size unit} {
    lassign [husgen::model::parse_size $size $unit] parallel count
    set name [dict get $::unit_names $unit]
    if {$parallel == 1 && $count == 1} {
        return "one $name"
    }
    if {$parallel == 1} {
        return "$count units of the $name in series"
    }
    return "$parallel strings of [expr {$count == 1 ? {1 unit} : "$count units"}] of the $name"
}

proc millivolts_signed {value} {
    return [format %+.0f [expr {1000 * $value}]]
}

# Device keys of the ladder window as written in the tables and in prose
proc device_label {device} {
    regexp {^(mb|m1s|m2s)([0-9]+)$} $device -> kind index
    return [dict get {mb MB m1s M1 m2s M2} $kind]\ s$index
}

proc device_prose {device} {
    regexp {^(mb|m1s|m2s)([0-9]+)$} $device -> kind index
    return "[dict get {mb MB m1s M1 m2s M2} $kind] of section $index"
}

proc least_prose {least} {
    lassign $least margin corner device
    return "[millivolts_signed $margin] mV ([device_prose $device] at $corner)"
}

proc ladder_sizes_table {window} {
    set plan [dict get $window sizes]
    set unit [dict get $plan unit]
    set lines [list "| device | W/L (um) | built as |" "|---|---|---|" \
        "| ladder diode | [dict get $plan diode] | [built_from [dict get $plan diode] $unit] |"]
    dict for {index section} [dict get $plan sections] {
        foreach {device cell} [list mb $unit m1 pfet_unit m2 pfet_unit] {
            set size [dict get $section $device]
            lappend lines "| [string toupper $device] of section $index | $size | [built_from $size $cell] |"
        }
    }
    return [join $lines \n]
}

proc levels_table {window} {
    set first [lindex [dict values [dict get $window rows]] 0]
    set names [lmap level [dict keys [dict get $first levels]] {string toupper $level}]
    set lines [list "| corner | T (C) | I_B/4 (nA) | V_SG diode (V) | [join [lmap name $names {string cat "$name (V)"}] { | }] | 4 U_T (V) |" \
        "|---|---|---|---|[string repeat ---| [llength $names]]---|"]
    dict for {corner row} [dict get $window rows] {
        set levels [lmap value [dict values [dict get $row levels]] {format %.3f $value}]
        lappend lines [format "| %s | %d | %.3f | %.3f | %s | %.3f |" $corner [dict get $row temp] \
            [expr {[dict get $row share] * 1e9}] [dict get $row vsg_diode] [join $levels { | }] \
            [dict get $row limit]]
    }
    return [join $lines \n]
}

# V_SD or its margin (key vsd or margins) of every device at every corner
proc devices_table {window key} {
    set first [lindex [dict values [dict get $window rows]] 0]
    set devices [dict keys [dict get $first $key]]
    set lines [list "| corner | [join [lmap device $devices {device_label $device}] { | }] |" \
        "|---|[string repeat ---| [llength $devices]]"]
    dict for {corner row} [dict get $window rows] {
        set values [lmap value [dict values [dict get $row $key]] {format %.3f $value}]
        lappend lines "| $corner | [join $values { | }] |"
    }
    return [join $lines \n]
}

proc candidates_table {five all unit} {
    set lines [list "| diode W/L (um) | built as | least margin, five corners (mV) | where | least margin, seven corners (mV) | where |" \
        "|---|---|---|---|---|---|"]
    dict for {size least} $five {
        lassign $least margin corner device
        lassign [dict get $all $size] margin_all corner_all device_all
        lappend lines "| $size | [built_from $size $unit] | [millivolts_signed $margin] | [device_prose $device] at $corner\
            | [millivolts_signed $margin_all] | [device_prose $device_all] at $corner_all |"
    }
    return [join $lines \n]
}

# Which candidate the model favours over the five corners, against the sizing
proc candidates_conclusion {five chosen} {
    set best {}
    dict for {size least} $five {
        if {![llength $best] || [lindex $least 0] > [lindex $best 1]} {
            set best [list $size [lindex $least 0]]
        }
    }
    lassign $best size margin
    set verdict [expr {$margin >= 0 ? "keeps every device over 4 U_T at the five corners"
        : "still leaves a device under 4 U_T at the five corners"}]
    if {$size eq $chosen} {
        return "Of the candidates, $size gives the largest least margin over the five corners and\
            $verdict. It is the diode of the sizing file."
    }
    return "Of the candidates, $size gives the largest least margin over the five corners and\
        $verdict. The sizing file has $chosen."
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
        equals its partner (from [husgen::sizing::rule limit_ut] U_T at 85 C up to half of VDD less [husgen::sizing::rule limit_ut] U_T at -20 C).\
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
    if {[dict get $sizes bias_unit] ne "pfet_unit"} {
        error "window_report: $sizes_path: bias_unit is [dict get $sizes bias_unit], and the plain window takes MB of the 1/1 unit pfet"
    }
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
    set best_five [husgen::sizing::best_plain $model $current $vdd $candidates $five]
    set best_all [husgen::sizing::best_plain $model $current $vdd $candidates $all]

    set ladder_sizes [husgen::sizes::load $ladder_path]
    set ladder_all [husgen::sizing::ladder_window $model $ladder_sizes $vdd]
    set ladder_five [husgen::sizing::ladder_window $model $ladder_sizes $vdd $five]
    set ladder_unit [dict get $ladder_sizes bias_unit]
    set reference [husgen::model::size_text $ladder_unit [dict get $ladder_sizes ref_parallel] \
        [dict get $ladder_sizes ref_series]]
    set mb [dict get $ladder_all sizes sections 1 mb]
    set reference_current [expr {[dict get $ladder_sizes i_bias] * [husgen::sizing::size_ratio $reference $ladder_unit]
        / [husgen::sizing::size_ratio $mb $ladder_unit]}]
    set ratios [lmap corner $all {
        set ptat [lindex [dict get $model corners $corner] 2]
        husgen::sizing::mirror_ratio $model $corner $reference $mb [expr {$reference_current * $ptat}] $ladder_unit
    }]
    set candidates_five [husgen::sizing::ladder_candidates $model $ladder_sizes $vdd $densities $five]
    set candidates_all [husgen::sizing::ladder_candidates $model $ladder_sizes $vdd $densities $all]

    set plain_window [husgen::sizing::window $model $current \
        [dict get $plain m1] [dict get $plain m2] [dict get $plain mb] $vdd]
    set study_window [husgen::sizing::window $model [dict get $study current] \
        [dict get $study m1] [dict get $study m2] [dict get $study mb] $vdd]
    set five_window [husgen::sizing::window $model $current \
        [lindex $best_five 0] [lindex $best_five 1] [dict get $plain mb] $vdd $five]
    set all_window [husgen::sizing::window $model $current \
        [lindex $best_all 0] [lindex $best_all 1] [dict get $plain mb] $vdd]
} message]} {
    puts stderr $message
    exit 1
}

set sizes_name [file tail $sizes_path]
set ladder_name [file tail $ladder_path]
set plain_built "M1 [built_from [dict get $plain m1] pfet_unit], M2 [built_from [dict get $plain m2] pfet_unit]\
    and MB [built_from [dict get $plain mb] pfet_unit]"
set least_all [lindex [dict get $ladder_all least] 0]
set least_five [lindex [dict get $ladder_five least] 0]
set held "every device keeps V_SD of at least [husgen::sizing::rule limit_ut] U_T"
if {$least_all >= 0} {
    set ladder_state "$held at every corner"
} elseif {$least_five >= 0} {
    set ladder_state "$held at the five corners and the crossings miss"
} else {
    set ladder_state "the ladder sizes miss at the five corners"
}

set text "# Operating window of the section stack

<!-- Written by tools/window_report.tcl from build/model/model.tcl, specs/$sizes_name
and specs/$ladder_name (make window). Do not edit by hand. -->

## 1 Limits

Every M1 and M2 of the cascade runs with V_SD equal to its own V_SG, because the
output level of a section is the input level of the next and VCM copies it.
Both must keep V_SG of at least [husgen::sizing::rule limit_ut] U_T, which binds hot and fast. Under the stack of
a section, MB is left with V_SD = VDD - V_SG1 - V_SG2, which must also be at least
[husgen::sizing::rule limit_ut] U_T and binds cold and slow. VDD is $vdd V. Each MB carries I_B, which follows absolute
temperature from its value at 27 C.

Every V_SG below is read off the device model of build/model/model.tcl (`husgen model
build/model`, sweeps at V_SD = [husgen::model::rule vsd] V) for strings as they are tiled, either of the
1/1 unit pfet or of the 1/8 mirror unit. Each size is given as W/L in um with the unit it is built from. A
diode whose V_SG falls under [husgen::sizing::rule limit_ut] U_T is out of saturation and in fact needs more V_SG
than the model gives, so a negative V_SG margin is larger than it reads, but its sign
holds. Margins are in volts, and a negative margin is a miss.

## 2 Plain sizes of the section

The sizes of specs/$sizes_name (M1 [dict get $plain m1], M2 [dict get $plain m2], MB [dict get $plain mb],\
I_B = [format %.3g [expr {$current * 1e9}]] nA) are built as $plain_built. They give the\
following window (`[command $plain_window]`).

[window_table $plain_window]

[summary $plain_window]

## 3 Sizes of the remedy study

The architecture's study of remedy 2 uses M1 and M2 of [dict get $study m1] ([built_from [dict get $study m1] pfet_unit])\
with MB of [dict get $study mb] ([built_from [dict get $study mb] pfet_unit]) at\
I_B = [format %.3g [expr {[dict get $study current] * 1e9}]] nA. With the diode tie it gives the following window\
(`[command $study_window]`).

[window_table $study_window]

[summary $study_window]

## 4 Best plain sizing

M1 and M2 were searched over every string length of the 1/1 unit pfet in the model and [join [lrange $widths 0 end-1] {, }] or [lindex $widths end]\
strings, with MB at [dict get $plain mb] and I_B at [format %.3g [expr {$current * 1e9}]] nA. The search keeps the pair\
whose least margin over the corners is largest, trying pairs of fewer units first\
and taking a larger pair only where it gains more than [millivolts [husgen::sizing::rule margin_tie]] mV (`husgen::sizing::best_plain`).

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

## 5 Ladder sizes of the sections

The sizes of specs/$ladder_name bias M2 of each section from a ladder of diode strings that\
hangs from VDD, at I_B = [format %.3g [expr {[dict get $ladder_sizes i_bias] * 1e9}]] nA (27 C, PTAT). They are built as\
given in the following table.

[ladder_sizes_table $ladder_all]

Each ladder diode carries I_B/4 with its well on its own source. VCM and the M2 gate\
levels VG1 and VG2 sit one, two and three diodes under VDD, and a level that the diodes\
cannot hold is clipped at VSS (0 V) by its nfet sink. In section s the source of M1 sits at\
SP = IN + V_SG(M1) and the output at OUT = VG_s + V_SG(M2), where IN is VCM for section 1\
and the output of section 1 for section 2. MB is then left with V_SD = VDD - SP, M1 with\
SP - OUT and M2 with OUT. M1, M2 and MB carry I_B. The model holds V_SD at\
[husgen::model::rule vsd] V, so a device near or under [husgen::sizing::rule limit_ut] U_T is not modelled well, and a\
negative margin shows a miss but not its size (`husgen::sizing::ladder_window`).

Note that strings of different lengths do not mirror in the ratio of their W/L. MB of\
$mb mirrored from the $reference reference ([built_from $reference $ladder_unit]) carries\
[format %.3f [tcl::mathfunc::min {*}$ratios]] to [format %.3f [tcl::mathfunc::max {*}$ratios]] of I_B over the corners in the model\
(`husgen::sizing::mirror_ratio`), while the tables below take I_B.

The levels at each corner are given in the following table.

[levels_table $ladder_all]

The V_SD of each device (V) is given in the following table.

[devices_table $ladder_all vsd]

The margins of V_SD over [husgen::sizing::rule limit_ut] U_T (V) are given in the following table.

[devices_table $ladder_all margins]

The least margin is [least_prose [dict get $ladder_all least]] over the seven corners\
and [least_prose [dict get $ladder_five least]] over the five corners of the specification,\
so $ladder_state.

The density of the ladder diode sets how far the levels sit under VDD, so it is a sizing\
variable. The following table gives the least margin for each candidate diode, with the\
other sizes of specs/$ladder_name (`husgen::sizing::ladder_candidates`).

[candidates_table $candidates_five $candidates_all $ladder_unit]

[candidates_conclusion $candidates_five [dict get $ladder_all sizes diode]]
"

if {[catch {husgen::write_text $report_path $text} message]} {
    puts stderr "window_report: $message"
    exit 1
}
puts "window_report: wrote $report_path"

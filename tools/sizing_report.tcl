#!/usr/bin/env tclsh
# ==============================================================================
# sizing_report.tcl    Sizing report from the record and its check
# ==============================================================================
#
# Usage: tclsh tools/sizing_report.tcl FOLDER REPORT

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require husgen

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/sizing_report.tcl FOLDER REPORT"
    exit 1
}
lassign $argv folder report_path

set five      $husgen::sizing::five
set crossings $husgen::sizing::crossings
set devices   {mb1 m1s1 m2s1 mb2 m1s2 m2s2}

proc device_label {device} {
    regexp {^(mb|m1s|m2s)([0-9]+)$} $device -> kind index
    return "[dict get {mb MB m1s M1 m2s M2} $kind] s$index"
}

proc device_prose {device} {
    regexp {^(mb|m1s|m2s)([0-9]+)$} $device -> kind index
    return "[dict get {mb MB m1s M1 m2s M2} $kind] of section $index"
}

proc mv {value} {
    return [format %.1f [expr {1000 * $value}]]
}

proc built_from {unit parallel series} {
    set name [dict get {pfet_unit {1/1 unit pfet} mirror_unit {1/8 mirror unit} nfet_unit {1/1 unit nfet}} $unit]
    set units [expr {$series == 1 ? "1 unit" : "$series units"}]
    if {$parallel == 1} {
        return "$units of the $name in series"
    }
    return "$parallel strings of $units of the $name"
}

proc size {unit parallel series} {
    set length [dict get {pfet_unit 1 mirror_unit 8 nfet_unit 1} $unit]
    return $parallel/[expr {$length * $series}]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

proc spec_table {spec} {
    set rows {
        idd_na        {supply current from VDD, most (nA)}
        fc_tolerance  {centre frequency, most offset from fc_hz}
        gain_db       {midband gain of the cascade, least (dB)}
        noise_uv      {input noise over the -3 dB band, most (uVrms)}
        linear_mv     {input peak at 1 % THD, least (mV)}
        settle_ms     {start-up, most (ms)}
        band_hz       {-3 dB band of the cascade, most (Hz)}
    }
    set lines [list "| figure | limit | target |" "|---|---|---|"]
    foreach {field label} $rows {
        set limit [expr {[dict exists $spec limits $field] ? [dict get $spec limits $field] : "-"}]
        set target [expr {[dict exists $spec targets $field] ? [dict get $spec targets $field] : "-"}]
        lappend lines "| $label | $limit | $target |"
    }
    return [join $lines \n]
}

proc sizes_table {sizes} {
    set unit [dict get $sizes bias_unit]
    set section [dict get $sizes section1]
    set ladder [dict get $sizes ladder]
    set lines [list "| device | W/L (um) | built as |" "|---|---|---|"]
    foreach {label cell parallel series} [list \
            "M1" pfet_unit [dict get $section m1_parallel] [dict get $section m1_series] \
            "M2" pfet_unit [dict get $section m2_parallel] [dict get $section m2_series] \
            "MB" $unit [dict get $section mb_parallel] [dict get $section mb_series] \
            "mirror reference" $unit [dict get $sizes ref_parallel] [dict get $sizes ref_series] \
            "ladder diode" $unit [dict get $ladder diode_parallel] [dict get $ladder diode_series] \
            "ladder sink" nfet_unit [dict get $ladder sink_parallel] [dict get $ladder sink_series]] {
        lappend lines "| $label | [size $cell $parallel $series] | [built_from $cell $parallel $series] |"
    }
    return [join $lines \n]
}

proc figures_table {rows corners} {
    set lines [list "| corner | I_DD (nA) | fc (Hz) | K (dB) | noise (uVrms) | f0 s1 (Hz) | f0 s2 (Hz) |" \
        "|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set row [dict get $rows $corner]
        lassign [dict get $row f0s] f1 f2
        lappend lines [format "| %s | %.3f | %.1f | %.2f | %.1f | %.1f | %.1f |" $corner \
            [expr {[dict get $row idd] * 1e9}] [dict get $row fc] [dict get $row k_db] \
            [dict get $row vin_uvrms] $f1 $f2]
    }
    return [join $lines \n]
}

proc point_table {rows corners} {
    set lines [list "| corner | 4 U_T (mV) | VCM (V) | VG1 (V) | VG2 (V) | [join [lmap device $::devices {device_label $device}] { | }] |" \
        "|---|---|---|---|---|[string repeat ---| [llength $::devices]]"]
    foreach corner $corners {
        set row [dict get $rows $corner]
        set margins [lmap device $::devices {format %+.1f [expr {1000 * [dict get $row margins $device]}]}]
        lappend lines [format "| %s | %.1f | %.3f | %.3f | %.3f | %s |" $corner [expr {1000 * [dict get $row limit]}] \
            [dict get $row levels vcm] [dict get $row levels vg1] [dict get $row levels vg2] [join $margins { | }]]
    }
    return [join $lines \n]
}

proc check_table {record simulated corners} {
    set lines [list "| corner | fc (Hz) | K (dB) | noise (uVrms) | I_DD (nA) | VCM (V) | VG1 (V) | VG2 (V) | least V_SD margin (mV) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set predicted [husgen::sizing::predicted $record $corner]
        set row [dict get $record schematic $corner]
        set least [lindex [dict get $row least] 0]
        if {![dict exists $simulated $corner]} {
            continue
        }
        set sim [dict get $simulated $corner]
        set cells {}
        foreach {figure format} {fc_hz %.1f k_db %.2f vin_uvrms %.1f idd_na %.3f vcm_v %.3f vg1_v %.3f vg2_v %.3f} {
            lappend cells "[format $format [dict get $predicted $figure]] / [format $format [dict get $sim $figure]]"
        }
        lappend cells "[format %+.1f [expr {1000 * $least}]] / [format %+.1f [dict get $sim vsd_margin_mv]]"
        lappend lines "| $corner | [join $cells { | }] |"
    }
    return [join $lines \n]
}

proc shortlist_table {shortlist} {
    set lines [list "| M1 | M2 | diode | units | least margin (mV) | where | C1/C2 for the gain |" \
        "|---|---|---|---|---|---|---|"]
    foreach entry $shortlist {
        lassign $entry margin units choice least ratio
        dict with choice {
            set m1 [size pfet_unit $m1_parallel $m1_series]
            set m2 [size pfet_unit $m2_parallel $m2_series]
            set diode [size mirror_unit 1 $diode_series]
        }
        lassign $least margin corner device
        set needed [expr {$ratio eq "Inf" ? "none reaches it" : [format %.2f $ratio]}]
        lappend lines [format "| %s | %s | %s | %d | %+.1f | %s at %s | %s |" $m1 $m2 $diode $units \
            [expr {1000 * $margin}] [device_prose $device] $corner $needed]
    }
    return [join $lines \n]
}

proc mismatch_table {mismatch} {
    set sigmas [dict get $mismatch sigmas]
    set lines [list "| MB strings | gate of MB (um2) | sigma of f0_ratio | $sigmas sigma |" "|---|---|---|---|"]
    foreach entry [dict get $mismatch tried] {
        lassign $entry strings area sigma
        lappend lines [format "| %d | %g | %.4f | %.3f |" $strings $area $sigma [expr {$sigmas * $sigma}]]
    }
    return [join $lines \n]
}

proc capacitors_table {attempts} {
    set lines [list "| C1 (units) | C2 (units) | I_B (nA) | least K (dB) | where | noise at tt_hot (uVrms) | most I_DD (nA) | least margin (mV) |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach attempt $attempts {
        dict with attempt {
            lappend lines [format "| %d | %d | %.4f | %.2f | %s | %.1f | %.3f | %+.1f |" $c1_units $c2_units \
                [expr {$i_bias * 1e9}] $k_db $k_corner $noise_uv $idd_na [expr {1000 * [lindex $least 0]}]]
        }
    }
    return [join $lines \n]
}

# A sentence on the misses of a group at a set of corners.
proc misses_text {misses group where} {
    if {![llength $misses]} {
        return "Every $group is met $where."
    }
    set items [lmap miss $misses {
        lassign $miss field corner value bound
        format "%s at %s (%.4g against %g)" $field $corner $value $bound
    }]
    return "The ${group}s missed $where are [join $items {, }]."
}

proc femto {name} {
    return [format %.0f [expr {[dict get $husgen::sizing::extraction $name] * 1e15}]]
}

proc noise_range {} {
    set values {}
    dict for {cell table} $husgen::sizing::noise_factors {
        dict for {series factors} $table {
            if {$series >= 2} {
                lappend values {*}$factors
            }
        }
    }
    set values [lsort -real $values]
    return "[lindex $values 0] to [lindex $values end]"
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

if {[catch {
    set record [husgen::sizing::load_record [file join $folder sizing.tcl]]
    set simulated [husgen::sizes::read_dict [file join $folder check.tcl]]
    if {![dict exists $record mismatch]} {
        error "sizing_report: [file join $folder sizing.tcl] has no mismatch choice of MB, size it again"
    }
} message]} {
    puts stderr $message
    exit 1
}

set spec [dict get $record spec]
set sizes [dict get $record sizes]
set section [dict get $sizes section1]
set unit [husgen::sizing::unit_capacitance tt]
set c1 [dict get $section c1_units]
set c2 [dict get $section c2_units]
lassign [dict get $record least] least least_corner least_device
lassign [dict get $record crossing_least] crossing crossing_corner crossing_device
set last [lindex [dict get $record rounds] end]
set plain_five [dict get $record plain five]
set plain_all [dict get $record plain all]
set spec_name [file tail [dict get $spec file]]
set all [concat $five $crossings]
set mismatch [dict get $record mismatch]
set leg_gate [expr {[dict get $section mb_series] * [dict get $section mb_parallel] * 8}]
set ref_gate [expr {[dict get $sizes ref_series] * [dict get $sizes ref_parallel] * 8}]

set text "# Sizing of the shaper

<!-- Written by tools/sizing_report.tcl from build/size/sizing.tcl and build/size/check.tcl
(make report, after husgen size specs/$spec_name build/size and husgen size check build/size).
Do not edit by hand. -->

The sizing step (`husgen size`) chooses every size of the two-section shaper from
the specification of specs/$spec_name and the device model of build/model/model.tcl.
Two identical sections are biased by the level ladder and the mirror reference. M1
and M2 are strings of the 1/1 unit pfet, MB, the reference and the ladder diodes
strings of the 1/8 mirror unit, the ladder sinks strings of the 1/1 unit nfet, and
C1 and C2 counts of the 10 x 10 um MiM unit, split into two halves with swapped plates.

## 1 Specification

The limits are those of the specification table, and the targets are the design's
aim inside them. The following table gives both.

[spec_table $spec]

The centre frequency is [dict get $spec fc_hz] Hz and VDD is [dict get $spec vdd] V.

## 2 Chosen sizes

I_B is [format %.4f [expr {[dict get $sizes i_bias] * 1e9}]] nA at 27 C, following absolute temperature, and the\
reference draws [format %.4f [expr {[dict get $sizes i_bias] * 1e9 * [husgen::sizes::reference_share $sizes 1]}]] nA from IREF. Each section\
has C1 of $c1 units ([format %.3f [expr {$c1 * $unit * 1e12}]] pF) and C2 of $c2 units\
([format %.3f [expr {$c2 * $unit * 1e12}]] pF), so C1/C2 is [format %.1f [expr {double($c1) / $c2}]]. The devices are\
given in the following table, the same in both sections.

[sizes_table $sizes]

MB and the reference take their gate from mismatch (design review R9). The current of a leg has\
a sigma of A_VT / sqrt(W L) / (n U_T) at 27 C, with A_VT of [format %.2f [expr {1000 * [dict get $mismatch a_vt]}]] mV um for pfet_01v8_lvt in the kit's\
model and n of [format %.3f [dict get $mismatch n]] for the [dict get $mismatch device] string at tt. The centre frequency of a section\
follows the mean of its two legs, so the ratio of the two sections has the sigma of one leg, and the\
reference, common to both, drops out of it. MB takes the fewest strings of [dict get $mismatch series] mirror units, in\
an even count, whose sigma of f0_ratio times [dict get $mismatch sigmas] stays within [dict get $mismatch width], the half-width of\
section_match. The counts tried are given in the following table.

[mismatch_table $mismatch]

MB has [dict get $mismatch strings] strings and [format %g [dict get $mismatch area]] um2 of gate, with a predicted sigma of f0_ratio of\
[format %.4f [dict get $mismatch sigma]]. The hand sigma leaves out MB's own V_SD feedback, which lowers the spread.\
Seeds 1 to 30 of the size-check deck in the kit's tt_mm section gave a sigma of f0_ratio of 0.039 with MB\
of 32 um2, where the hand sigma is 0.051, and 0.026 with 64 um2, where it is 0.036 (run of 2026-12-23).\
Note that f0_ratio sits at about 1.03 without mismatch, which the rule leaves out, so the greatest of\
those 30 samples came to 1.099. The reference has a quarter of MB's W/L and $ref_gate um2 of gate, never less than\
the $leg_gate um2 of a leg.

## 3 Method

Each step is a procedure of husgen::sizing and reads the device model at every\
corner. V_SG, gds/gm and the diode V_SG come from the drain sweeps of each string\
at its own current and V_SD, and gm from n at the leg current (design review E1).

- Operating point. The reference sets VB as a diode would, and each MB carries the\
  current that its string passes at VB and its own V_SD, so the mirror error is in\
  every leg. The shaper holds the reference at the V_SD of section 1's MB instead,\
  which the second simulation of Section 5 includes. The ladder levels sit one, two and three diode V_SG under VDD, each diode at\
  the reference current, and a level that the diodes can't hold sits at VSS with\
  the current of its diodes across VDD. The stack and the leg currents are solved\
  in [husgen::sizing::rule steps] passes. The supply current is both legs of each section, the\
  reference, the ladder's copy of it and the three level branches.
- Window. Every M1 and M2 of up to [lindex $husgen::sizing::widths end] strings of [join $husgen::sizing::lengths {, }] units and every ladder\
  diode of [lindex $husgen::sizing::diodes 0] to [lindex $husgen::sizing::diodes end] mirror units is screened with the window of the 0.2 V\
  sweeps at the five corners. The best [husgen::sizing::rule shortlist] are judged on the full operating point, and\
  of those whose gain target needs C1/C2 of [husgen::sizing::rule ratio_max] or less, the one with the\
  largest least margin of V_SD over [husgen::sizing::rule limit_ut] U_T is kept. Margins within\
  [mv [husgen::sizing::rule margin_tie]] mV count as equal, and of two equal the one whose gain needs the\
  lesser C1/C2 is kept, then the one of fewer units. The gain's C1/C2 is taken\
  at the I_B of the round before, so a choice whose capacitors can't meet the\
  targets gives way to the next in this order. M1 and M2 take an even count\
  of units, which the tiler's common centroid needs.
- Capacitors. C1/C2 follows from the gain target with the output conductance,\
  K = r / (r (gm2 + gds1 + gds2) / gm1 + 1 + gds1 / gm1) for r = C1/C2 (architecture\
  Section 2), at the worst corner. C2 is then taken from the fewest MiM units up,\
  each with the least even C1 from that ratio whose gain meets the target at every\
  corner and whose noise meets it at tt_hot, both after extraction. More\
  capacitance only raises I_B, so a pair whose supply passes its target or whose\
  window closes ends the search.
- I_B. Eq. 11 with gm from n at the leg current puts f0 at the centre frequency\
  with the capacitance that extraction adds, taken from the extracted section1 of\
  C1 of 20 and C2 of 2 units: [femto per_unit] fF per MiM unit on each capacitor and\
  [femto outputs] fF more between the outputs, floating, and [femto source] fF per MiM unit of C1 at\
  each M1 source and [femto output] fF at each output, to ground. I_B is then scaled so that the\
  lowest and highest fc after extraction over the five corners sit equally far\
  from the centre frequency.
- Figures. fc, K, the centre frequency of each section and the input noise come\
  from the nodal equations of each section with gm, gds and the capacitors\
  (husgen::response). The noise is the drain noise of MB, M1 and M2 of each\
  string, 2 q I_D times the factor that the kit's models give that string at 1 kHz\
  ([noise_range] for strings of 2 to 4 units from -20 to 85 C, doc/studies/string_noise.tcl),\
  integrated over the -3 dB band and divided by the midband gain. The MiM unit\
  is taken at the capacitor class of each corner, as signoff runs it.

The window, the capacitors and I_B are repeated [husgen::sizing::rule rounds] times in turn, since each moves the\
others. The following table gives the window's shortlist of the last round.

[shortlist_table [dict get $record shortlist]]

The capacitor pairs tried in the last round are given in the following table, with\
figures after extraction.

[capacitors_table [dict get $record capacitors]]

## 4 Predicted figures

The following table gives the figures predicted after extraction at the five corners and\
the crossings ss_cold and ff_hot.

[figures_table [dict get $record extracted] $all]

[misses_text [dict get $record targets] target {at the five corners}] [misses_text [dict get $record crossing_limits] limit {at the crossings}]

The following table gives the levels and the margin of V_SD over [husgen::sizing::rule limit_ut] U_T of every MB, M1 and M2\
(mV), which extraction does not change in the prediction.

[point_table [dict get $record extracted] $all]

The least margin at the five corners is [mv $least] mV ([device_prose $least_device] at $least_corner). At the crossings it\
is [mv $crossing] mV ([device_prose $crossing_device] at $crossing_corner), which is written as it stands.

## 5 Second simulation

Each predicted figure is compared with ngspice on the two sections with the ladder\
and the mirror reference on the schematic (`husgen size check build/size`, the deck of\
husgen::benches::shaper_check) at every corner of the record. The prediction here is\
for the schematic, without the extraction estimate. Each cell of the following table\
gives the prediction, then the simulation.

[check_table $record $simulated $all]

At tt and tt_hot the check holds fc within [format %.0f [expr {100 * [lindex $husgen::sizing::tolerances 2]}]] %, K within [lindex $husgen::sizing::tolerances 5] dB and each level\
within [format %.0f [expr {1000 * [lindex $husgen::sizing::tolerances 8]}]] mV of the prediction, and `husgen size check` fails otherwise.

## 6 Attempts

The architecture's Section 2 records four ways to open the window. The sizing reruns\
the first and the fourth, and the other two are cited from the plan and were not rerun.

1. Plain diode tie, M2 gates at VSS. The best pair of M1 and M2 of the same search\
   grid at the chosen I_B is [lindex $plain_five 0] and [lindex $plain_five 1], whose least margin over the five corners is\
   [mv [lindex $plain_five 2]] mV. With the crossings the best pair is [lindex $plain_all 0] and [lindex $plain_all 1] at [mv [lindex $plain_all 2]] mV.
2. Flat output targets held by clamp replicas from a divider of 20 unit diodes. The\
   plan's study met the ac rows, but the divider current is set by the corner\
   (0.003 nA at tt -20 C, 2.5 nA at ff 85 C) and the levels take 1 to 3 ms to settle.
3. Levels built up from VSS by diodes on a fraction of I_B. They fall with\
   temperature where the levels must rise, and the plan's study missed the gain at ff\
   and tt 85 C (-4.23 and -6.79 dB).
4. The level ladder from VDD with the chosen sizes, whose window is open at the\
   five corners with [mv $least] mV to spare and closed at the crossings.
"

if {[catch {husgen::write_text $report_path $text} message]} {
    puts stderr $message
    exit 1
}
puts "sizing_report: wrote $report_path"

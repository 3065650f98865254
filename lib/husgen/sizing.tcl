# ==============================================================================
# sizing.tcl    Sizing of the shaper from a specification
# ==============================================================================

namespace eval husgen::sizing {
    variable rules [dict create]
    dict set rules limit_ut        4          ;# V_SG and V_SD of at least this many U_T
    dict set rules margin_tie      0.001      ;# margins closer than this are a tie (V)
    dict set rules ratio_max       14         ;# most C1/C2, start-up bound (review R10)
    dict set rules sections        2          ;# sections in cascade
    dict set rules rounds          3          ;# rounds of window, capacitors and I_B
    dict set rules steps           4          ;# passes of the operating point
    dict set rules shortlist       24         ;# screened sizes evaluated in full

    # Gate of MB and the reference from mismatch (review R9), A_VT as the
    # kit's model gives it. The hand sigma leaves out MB's own V_SD feedback
    # and runs high: 0.051 at 32 um2 against 0.039 from seeds 1 to 30 of the
    # size-check deck at tt_mm, and 0.036 at 64 um2 against 0.026.
    variable mismatch [dict create]
    dict set mismatch a_vt         10.89e-3   ;# pfet_01v8_lvt threshold mismatch (V um, kit model)
    dict set mismatch sigmas       2.5        ;# f0_ratio sigmas inside the row
    dict set mismatch width        0.1        ;# half-width of section_match (0.9 to 1.1)
    dict set mismatch string       2          ;# mirror units in series per MB string
    dict set mismatch most         16         ;# most MB strings tried

    # Capacitance that extraction adds to a section (F), from the extracted
    # section1 of C1 of 20 and C2 of 2 units (signoff run of 2026-12-23)
    variable extraction [dict create]
    dict set extraction per_unit  13e-15     ;# floating, per MiM unit of C1 and of C2
    dict set extraction outputs   20e-15     ;# floating, between the outputs
    dict set extraction source    5e-15      ;# to ground at each M1 source, per MiM unit of C1
    dict set extraction output    60e-15     ;# to ground at each output

    # MiM unit by cap corner (F), .ac of cells/mim_unit.spice on the kit's
    # continuous cap_nom, cap_high and cap_low parameters
    variable mim {nom 206.045e-15 high 234.061e-15 low 179.963e-15}

    # Drain noise of a string in saturation at 1 kHz, white and flicker, over
    # 2 q I_D in the kit's models, at -20, 27 and 85 C, by units in series
    # (doc/studies/string_noise.tcl, run of 2026-12-23, tt)
    variable noise_factors {
        pfet_unit    {1 {0.688 0.780 0.891}  2 {0.381 0.443 0.504}
                      3 {0.305 0.359 0.411}  4 {0.271 0.321 0.369}}
        mirror_unit  {2 {0.344 0.420 0.490}  4 {0.331 0.394 0.449}}
    }
    variable noise_temps {-20 27 85}

    variable five      {tt ss ff tt_cold tt_hot}
    variable crossings {ss_cold ff_hot}

    # Search grid: strings and units in series of M1 and M2 (1/1 units), mirror
    # units in series of a ladder diode, and MiM units of C2
    variable widths    {2 3 4 5 6 8}
    variable lengths   {1 2 3}
    variable diodes    {1 2 3 4 5 6}
    variable c2_counts {2 4 6 8}

    # The ladder sinks, 1/4 of the unit nfet
    variable sink {sink_series 4 sink_parallel 1}
}

proc husgen::sizing::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# ------------------------------------------------------------------------------
# Plain window
# ------------------------------------------------------------------------------

# Margins of the two limits for V_SG of M1 and M2 at temp, as
# {hot cold vsd_mb limit}: V_SG of both over limit_ut U_T (each one's V_SD
# equals its V_SG), and V_SD of MB, what VDD leaves under the stack, over it.
proc husgen::sizing::margins {vsg1 vsg2 vdd temp} {
    set limit [expr {[rule limit_ut] * [husgen::equations::thermal_voltage $temp]}]
    set vsd_mb [expr {$vdd - $vsg1 - $vsg2}]
    return [list [expr {min($vsg1, $vsg2) - $limit}] [expr {$vsd_mb - $limit}] $vsd_mb $limit]
}

proc husgen::sizing::check_bias {current vdd} {
    if {![string is double -strict $current] || $current <= 0} {
        error "husgen: I_B of '$current' is not a positive current"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "husgen: VDD of '$vdd' is not a positive voltage"
    }
}

# The window of a section stack at I_B (27 C, PTAT) for M1, M2 and MB sizes,
# at corners (default every corner of the model). Returns rows per corner and
# the least margin of each limit with its corner.
proc husgen::sizing::window {model current m1 m2 mb vdd {corners {}}} {
    check_bias $current $vdd
    if {![llength $corners]} {
        set corners [dict keys [dict get $model corners]]
    }
    set rows [dict create]
    set hot {}
    set cold {}
    foreach corner $corners {
        lassign [corner_values $model $corner] process temp ptat
        set bias [expr {$current * $ptat}]
        set vsg1 [husgen::model::string_vsg $model $corner $m1 $bias]
        set vsg2 [husgen::model::string_vsg $model $corner $m2 $bias]
        set vsgb [husgen::model::string_vsg $model $corner $mb $bias]
        lassign [margins $vsg1 $vsg2 $vdd $temp] hot_margin cold_margin vsd_mb limit
        dict set rows $corner [list temp $temp current $bias vsg_m1 $vsg1 vsg_m2 $vsg2 \
            vsg_mb $vsgb limit $limit vsd_mb $vsd_mb hot $hot_margin cold $cold_margin]
        if {![llength $hot] || $hot_margin < [lindex $hot 0]} {
            set hot [list $hot_margin $corner]
        }
        if {![llength $cold] || $cold_margin < [lindex $cold 0]} {
            set cold [list $cold_margin $corner]
        }
    }
    return [dict create current $current vdd $vdd m1 $m1 m2 $m2 mb $mb \
        rows $rows hot $hot cold $cold]
}

proc husgen::sizing::window_text {window} {
    set lines [list [format "operating window at I_B = %.3g nA (27 C, PTAT), VDD = %g V" \
        [expr {[dict get $window current] * 1e9}] [dict get $window vdd]] \
        "M1 [dict get $window m1], M2 [dict get $window m2], MB [dict get $window mb] (W/L in um, strings of the 1/1 unit)" \
        "" [format "%-8s %5s %7s %7s %7s %7s %7s %7s %7s %7s" \
            corner temp I_B/nA vsg_m1 vsg_m2 vsg_mb 4U_T hot vsd_mb cold]]
    dict for {corner row} [dict get $window rows] {
        dict with row {
            lappend lines [format "%-8s %5d %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f" \
                $corner $temp [expr {$current * 1e9}] $vsg_m1 $vsg_m2 $vsg_mb $limit $hot $vsd_mb $cold]
        }
    }
    lassign [dict get $window hot] hot hot_corner
    lassign [dict get $window cold] cold cold_corner
    lappend lines "" \
        [format "least V_SG margin      %7.3f V at %s" $hot $hot_corner] \
        [format "least V_SD(MB) margin  %7.3f V at %s" $cold $cold_corner] \
        "window [expr {$hot >= 0 && $cold >= 0 ? {open} : {closed}}]"
    return [join $lines \n]
}

# The M1 and M2 sizes from candidates whose window over corners has the
# largest least margin, as {m1 m2 margin}. Candidates are tried from the fewest
# units up, and a pair must beat the best so far by the tie margin to replace it.
proc husgen::sizing::best_plain {model current vdd candidates corners} {
    check_bias $current $vdd
    set candidates [lsort -command husgen::sizing::compare_units $candidates]
    set vsg [dict create]
    foreach size $candidates {
        foreach corner $corners {
            set ptat [lindex [corner_values $model $corner] 2]
            dict set vsg $size $corner [husgen::model::string_vsg $model $corner $size [expr {$current * $ptat}]]
        }
    }
    set best {}
    foreach m1 $candidates {
        foreach m2 $candidates {
            set least {}
            foreach corner $corners {
                set temp [lindex [dict get $model corners $corner] 1]
                lassign [margins [dict get $vsg $m1 $corner] [dict get $vsg $m2 $corner] $vdd $temp] hot cold
                set margin [expr {min($hot, $cold)}]
                if {![llength $least] || $margin < $least} {
                    set least $margin
                }
            }
            if {![llength $best] || $least > [lindex $best 2] + [rule margin_tie]} {
                set best [list $m1 $m2 $least]
            }
        }
    }
    return $best
}

proc husgen::sizing::compare_units {one other} {
    lassign [husgen::model::parse_size $one] parallel count
    lassign [husgen::model::parse_size $other] other_parallel other_count
    return [expr {$parallel * $count - $other_parallel * $other_count}]
}

# ------------------------------------------------------------------------------
# Ladder window
# ------------------------------------------------------------------------------

# The ladder diode and the M1, M2 and MB of each section of a sizing, as W/L
# in um. MB and the diodes are strung from the sizing's bias unit.
proc husgen::sizing::ladder_sizes {sizes} {
    set ladder [husgen::sizes::ladder $sizes]
    set unit [dict get $sizes bias_unit]
    set result [dict create unit $unit \
        diode [husgen::model::size_text $unit [dict get $ladder diode_parallel] [dict get $ladder diode_series]]]
    foreach index [dict get $sizes sections] {
        set values [husgen::sizes::section $sizes $index]
        foreach {device cell} [list m1 pfet_unit m2 pfet_unit mb $unit] {
            dict set result sections $index $device \
                [husgen::model::size_text $cell [dict get $values ${device}_parallel] [dict get $values ${device}_series]]
        }
    }
    return $result
}

# Levels and V_SD of every device of a ladder-biased cascade at corners
# (default every corner of the model). Level k sits k diodes under VDD and its
# sink clips it at VSS: VCM is level 1 and the M2 gate of section s is level
# s + 1. Returns rows per corner and the least margin over 4 U_T as
# {margin corner device}.
proc husgen::sizing::ladder_window {model sizes vdd {corners {}}} {
    set current [dict get $sizes i_bias]
    check_bias $current $vdd
    set plan [ladder_sizes $sizes]
    set unit [dict get $plan unit]
    if {![llength $corners]} {
        set corners [dict keys [dict get $model corners]]
    }
    set rows [dict create]
    set least {}
    foreach corner $corners {
        lassign [corner_values $model $corner] process temp ptat
        set bias [expr {$current * $ptat}]
        set share [expr {$bias * [husgen::sizes::reference_share $sizes [lindex [dict get $sizes sections] 0]]}]
        set limit [expr {[rule limit_ut] * [husgen::equations::thermal_voltage $temp]}]
        set diode [husgen::model::string_vsg $model $corner [dict get $plan diode] $share $unit]

        # levels
        set levels [dict create vcm [expr {max($vdd - $diode, 0.0)}]]
        set step 2
        dict for {index section} [dict get $plan sections] {
            dict set levels vg$index [expr {max($vdd - $step * $diode, 0.0)}]
            incr step
        }

        # sections in cascade
        set input [dict get $levels vcm]
        set vsd [dict create]
        dict for {index section} [dict get $plan sections] {
            set source [expr {$input + [husgen::model::string_vsg $model $corner [dict get $section m1] $bias]}]
            set output [expr {[dict get $levels vg$index] + [husgen::model::string_vsg $model $corner [dict get $section m2] $bias]}]
            dict set vsd mb$index [expr {$vdd - $source}]
            dict set vsd m1s$index [expr {$source - $output}]
            dict set vsd m2s$index $output
            set input $output
        }

        set margins [dict map {device value} $vsd {expr {$value - $limit}}]
        dict for {device margin} $margins {
            if {![llength $least] || $margin < [lindex $least 0]} {
                set least [list $margin $corner $device]
            }
        }
        dict set rows $corner [dict create temp $temp current $bias share $share \
            vsg_diode $diode limit $limit levels $levels vsd $vsd margins $margins]
    }
    return [dict create current $current vdd $vdd sizes $plan rows $rows least $least]
}

# The least ladder margin over corners for each candidate diode size (W/L of
# the bias unit), as a dict of size and {margin corner device}.
proc husgen::sizing::ladder_candidates {model sizes vdd candidates corners} {
    set unit [dict get $sizes bias_unit]
    set ladder [husgen::sizes::ladder $sizes]
    set result [dict create]
    foreach size $candidates {
        lassign [husgen::model::parse_size $size $unit] parallel count
        dict set ladder diode_parallel $parallel
        dict set ladder diode_series $count
        dict set sizes ladder $ladder
        dict set result $size [dict get [ladder_window $model $sizes $vdd $corners] least]
    }
    return $result
}

# The current of a mirror output over its ideal value at corner, both sizes
# as W/L of unit. The reference carries current and the output is read at
# the reference's V_SG. Strings of different lengths do not scale as W/L.
proc husgen::sizing::mirror_ratio {model corner reference output current {unit pfet_unit}} {
    lassign [husgen::model::string_device $model $output $unit] device parallel
    set vsg [husgen::model::string_vsg $model $corner $reference $current $unit]
    set ideal [expr {$current * [size_ratio $output $unit] / [size_ratio $reference $unit]}]
    return [expr {$parallel * [husgen::model::current_at $model $corner $device $vsg] / $ideal}]
}

proc husgen::sizing::size_ratio {size unit} {
    lassign [husgen::model::parse_size $size $unit] parallel count
    return [expr {double($parallel) * [husgen::model::unit_value $unit w] / ($count * [husgen::model::unit_value $unit l])}]
}

# ------------------------------------------------------------------------------
# Bias strings
# ------------------------------------------------------------------------------

# Current sigma of one leg, relative, from the threshold mismatch of MB's
# gate area (um2) at n and 27 C. It is also the sigma of f0_ratio, since f0
# of a section follows the mean of its two legs and the reference is common.
proc husgen::sizing::leg_sigma {area n a_vt} {
    husgen::equations::positive "gate area" $area
    husgen::equations::positive n $n
    husgen::equations::positive A_VT $a_vt
    return [expr {$a_vt / sqrt($area) / ($n * [husgen::equations::thermal_voltage 27])}]
}

# The fewest MB strings of series units of unit, an even count, whose leg
# sigma times sigmas stays within width. values can override the mismatch
# constants. Returns the constants, the string, the count, the area and
# sigma of the choice, and {strings area sigma} of each count tried.
proc husgen::sizing::mb_strings {unit series n {values {}}} {
    variable mismatch
    foreach key [dict keys $values] {
        if {![dict exists $mismatch $key]} {
            error "husgen: '$key' is not a mismatch constant ([join [dict keys $mismatch] {, }])"
        }
    }
    set constants [dict merge $mismatch $values]
    set a_vt [husgen::equations::positive A_VT [dict get $constants a_vt]]
    set sigmas [husgen::equations::positive "f0_ratio sigmas" [dict get $constants sigmas]]
    set width [husgen::equations::positive "section_match half-width" [dict get $constants width]]
    set most [whole "most MB strings" [dict get $constants most]]
    husgen::equations::positive n $n
    whole "MB string" $series
    if {$most < 2} {
        error "husgen: most MB strings of $most leaves no even count to try"
    }

    set gate [expr {$series * [husgen::model::unit_value $unit w] * [husgen::model::unit_value $unit l]}]
    set tried {}
    for {set strings 2} {$strings <= $most} {incr strings 2} {
        set area [expr {$strings * $gate}]
        set sigma [leg_sigma $area $n $a_vt]
        lappend tried [list $strings $area $sigma]
        if {$sigma * $sigmas <= $width} {
            return [dict create a_vt $a_vt sigmas $sigmas width $width series $series \
                strings $strings area $area sigma $sigma tried $tried]
        }
    }
    error [format "husgen: no even count of MB strings up to %d keeps %g sigma of f0_ratio within %g (%.4f at %g um2)" \
        $most $sigmas $width $sigma $area]
}

proc husgen::sizing::whole {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "husgen: $name of '$value' is not a whole count"
    }
    return $value
}

# MB of strings strings of series units of a bias unit and the mirror
# reference of the fewest units at share of MB's W/L and never less gate than
# a leg. MB has an even count of strings, which the tiler places in common
# centroid. Returns the sizing's keys.
proc husgen::sizing::bias_strings {unit series strings share} {
    husgen::model::unit_value $unit w
    whole "MB string" $series
    whole "MB strings" $strings
    husgen::equations::positive "reference share" $share
    if {$strings % 2} {
        error "husgen: MB of $strings strings is not an even count for a common centroid"
    }
    set units [expr {$series * $strings}]
    set ratio [expr {$share * $strings / double($series)}]
    for {set count 1} {$count <= 8 * $units} {incr count} {
        set parallel [expr {$ratio * $count}]
        if {abs($parallel - round($parallel)) > 1e-9 || round($parallel) < 1} {
            continue
        }
        set parallel [expr {int(round($parallel))}]
        if {$parallel * $count >= $units} {
            return [dict create mb_series $series mb_parallel $strings ref_series $count ref_parallel $parallel]
        }
    }
    error "husgen: no mirror reference of $unit has a share of $share of MB's W/L and the gate of a leg"
}

# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

proc husgen::sizing::corner_values {model corner} {
    if {![dict exists $model corners $corner]} {
        error "husgen: the model has no corner $corner"
    }
    return [dict get $model corners $corner]
}

# V_SD held inside the drain sweeps, so a collapsed stack still reads a V_SG.
proc husgen::sizing::swept {model vsd} {
    return [expr {max($vsd, [lindex [lsort -real $husgen::model::drains] 0])}]
}

# Levels and branch currents of the ladder at corner. Level k sits k diodes
# under VDD. Where k diodes at the branch current need more than VDD, the sink
# falls into triode and the level sits at VSS with the current that k diodes
# pass across VDD.
proc husgen::sizing::ladder_levels {model sizes vdd corner feed} {
    set ladder [husgen::sizes::ladder $sizes]
    set unit [dict get $sizes bias_unit]
    set diode [husgen::model::unit_device $unit [dict get $ladder diode_series]]
    set parallel [dict get $ladder diode_parallel]
    set vsg [husgen::model::diode_vsg $model $corner $diode [expr {$feed / $parallel}]]
    set levels [dict create]
    set branches [dict create]
    set names [list vcm {*}[lmap index [dict get $sizes sections] {string cat vg $index}]]
    set count 0
    foreach name $names {
        incr count
        set level [expr {$vdd - $count * $vsg}]
        if {$level > 0} {
            dict set levels $name $level
            dict set branches $name $feed
        } else {
            set across [expr {double($vdd) / $count}]
            dict set levels $name 0.0
            dict set branches $name [expr {$parallel * [off_current $model $corner $diode $across]}]
        }
    }
    return [dict create vsg_diode $vsg levels $levels branches $branches]
}

# Current of a diode-connected string at V_SG vsg, taken as nothing under
# the least current of its sweeps (1 pA), as in a clipped ladder branch.
proc husgen::sizing::off_current {model corner device vsg} {
    set vsd [swept $model $vsg]
    set sweeps [husgen::model::drain_sweeps $model $corner $device]
    set floor [husgen::model::vsg_at_drain $model $corner $device [lindex $sweeps 1 0] $vsd]
    if {$vsg < $floor} {
        return 0.0
    }
    return [husgen::model::current_at_drain $model $corner $device $vsg $vsd]
}

# The operating point of the ladder-biased cascade at corner: the reference,
# each section's leg current through its MB at MB's own V_SD, the levels, and
# V_SG and V_SD of every MB, M1 and M2 string, with the supply current. The
# stack and the leg currents depend on each other, so the point is passed over
# a fixed number of times.
proc husgen::sizing::operating_point {model sizes vdd corner} {
    lassign [corner_values $model $corner] process temp ptat
    set unit [dict get $sizes bias_unit]
    set bias [expr {[dict get $sizes i_bias] * $ptat}]
    set first [lindex [dict get $sizes sections] 0]
    set share [husgen::sizes::reference_share $sizes $first]
    set limit [expr {[rule limit_ut] * [husgen::equations::thermal_voltage $temp]}]

    # reference diode, with the ladder's feed taken at its current
    set reference [expr {$bias * $share}]
    set ref_device [husgen::model::unit_device $unit [dict get $sizes ref_series]]
    set vsg_ref [husgen::model::diode_vsg $model $corner $ref_device \
        [expr {$reference / [dict get $sizes ref_parallel]}]]
    set ladder [ladder_levels $model $sizes $vdd $corner $reference]
    set levels [dict get $ladder levels]

    set vsd [dict create]
    foreach index [dict get $sizes sections] {
        foreach name {mb m1s m2s} {
            dict set vsd $name$index 0.2
        }
    }
    for {set step 0} {$step < [rule steps]} {incr step} {
        set input [dict get $levels vcm]
        set legs [dict create]
        set vsg [dict create]
        foreach index [dict get $sizes sections] {
            set values [husgen::sizes::section $sizes $index]
            set mb [husgen::model::unit_device $unit [dict get $values mb_series]]
            set leg [expr {[dict get $values mb_parallel] * [husgen::model::current_at_drain $model $corner \
                $mb $vsg_ref [swept $model [dict get $vsd mb$index]]]}]
            dict set legs $index $leg
            foreach name {m1 m2} {
                set string [husgen::model::unit_device pfet_unit [dict get $values ${name}_series]]
                dict set vsg ${name}s$index [husgen::model::vsg_at_drain $model $corner $string \
                    [expr {$leg / [dict get $values ${name}_parallel]}] \
                    [swept $model [dict get $vsd ${name}s$index]]]
            }
            set source [expr {$input + [dict get $vsg m1s$index]}]
            set output [expr {[dict get $levels vg$index] + [dict get $vsg m2s$index]}]
            dict set vsd mb$index [expr {$vdd - $source}]
            dict set vsd m1s$index [expr {$source - $output}]
            dict set vsd m2s$index $output
            set input $output
        }
    }

    # supply of the legs, the reference, the ladder's feed and its branches
    set idd [expr {$reference * 2}]
    dict for {index leg} $legs {
        set idd [expr {$idd + 2 * $leg}]
    }
    dict for {name current} [dict get $ladder branches] {
        set idd [expr {$idd + $current}]
    }

    set margins [dict map {name value} $vsd {expr {$value - $limit}}]
    set least {}
    dict for {name margin} $margins {
        if {![llength $least] || $margin < [lindex $least 0]} {
            set least [list $margin $name]
        }
    }
    return [dict create corner $corner temp $temp bias $bias reference $reference \
        vsg_reference $vsg_ref vsg_diode [dict get $ladder vsg_diode] levels $levels \
        branches [dict get $ladder branches] legs $legs vsg $vsg vsd $vsd limit $limit \
        margins $margins least $least idd $idd]
}

# ------------------------------------------------------------------------------
# Small-signal values and figures
# ------------------------------------------------------------------------------

proc husgen::sizing::unit_capacitance {corner} {
    variable mim
    return [dict get $mim [husgen::benches::rescap $corner]]
}

# C1 and C2 of a section in F, floating, and the capacitance to ground at
# each M1 source and each output, with what extraction adds when asked, as
# {c1 c2 cs co}.
proc husgen::sizing::capacitances {values corner extracted} {
    variable extraction
    set unit [unit_capacitance $corner]
    set c1_units [dict get $values c1_units]
    set c2_units [dict get $values c2_units]
    set c1 [expr {$c1_units * $unit}]
    set c2 [expr {$c2_units * $unit}]
    if {!$extracted} {
        return [list $c1 $c2 0.0 0.0]
    }
    dict with extraction {
        return [list [expr {$c1 + $c1_units * $per_unit}] \
            [expr {$c2 + $c2_units * $per_unit + $outputs}] \
            [expr {$c1_units * $source}] $output]
    }
}

# gm from n at the leg current (review E1) and gds from the drain sweeps at
# each string's own V_SD, as the values of husgen::response.
proc husgen::sizing::section_values {model sizes point index extracted} {
    set corner [dict get $point corner]
    set temp [dict get $point temp]
    set values [husgen::sizes::section $sizes $index]
    set leg [dict get $point legs $index]
    set result [dict create current $leg]
    foreach {name unit key} [list m1 pfet_unit m1s m2 pfet_unit m2s mb [dict get $sizes bias_unit] mb] {
        set string [husgen::model::unit_device $unit [dict get $values ${name}_series]]
        set current [expr {$leg / [dict get $values ${name}_parallel]}]
        set n [husgen::model::n_at $model $corner $string $current]
        set gm [husgen::equations::gm $leg $n $temp]
        set vsd [swept $model [dict get $point vsd $key$index]]
        set ratio [husgen::model::gds_ratio $model $corner $string $current $vsd]
        dict set result n_$name $n
        dict set result noise[expr {$name eq "mb" ? "b" : [string index $name 1]}] \
            [noise_factor $unit [dict get $values ${name}_series] $temp]
        if {$name eq "mb"} {
            dict set result gdsb [expr {max(0.0, $ratio * $gm)}]
        } else {
            dict set result gm[string index $name 1] $gm
            dict set result gds[string index $name 1] [expr {max(0.0, $ratio * $gm)}]
        }
    }
    lassign [capacitances $values $corner $extracted] c1 c2 cs co
    dict set result c1 $c1
    dict set result c2 $c2
    dict set result cs $cs
    dict set result co $co
    return $result
}

# Drain noise over 2 q I_D of a string of count units of cell at temp, from
# the table, linear in temperature and clamped at its ends. A string longer
# than the table takes its longest.
proc husgen::sizing::noise_factor {cell count temp} {
    variable noise_factors
    variable noise_temps
    if {![dict exists $noise_factors $cell]} {
        error "husgen: no drain noise of $cell strings"
    }
    set table [dict get $noise_factors $cell]
    set lengths [lsort -integer [dict keys $table]]
    set key [lindex $lengths end]
    foreach length $lengths {
        if {$length >= $count} {
            set key $length
            break
        }
    }
    set values [dict get $table $key]
    set temp [expr {min(max($temp, [lindex $noise_temps 0]), [lindex $noise_temps end])}]
    foreach t0 [lrange $noise_temps 0 end-1] t1 [lrange $noise_temps 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$temp <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($temp - $t0) / ($t1 - $t0)}]
        }
    }
}

# Predicted figures of an operating point: the point with fc, K, the section
# centre frequencies and the input noise of the cascade.
proc husgen::sizing::figures {model sizes point extracted} {
    set sections [lmap index [dict get $sizes sections] {
        section_values $model $sizes $point $index $extracted
    }]
    set figures [husgen::response::cascade $sections]
    return [dict merge $point [dict create sections $sections] $figures]
}

proc husgen::sizing::predict {model sizes vdd corner {extracted 0}} {
    return [figures $model $sizes [operating_point $model $sizes $vdd $corner] $extracted]
}

# ------------------------------------------------------------------------------
# I_B and capacitors
# ------------------------------------------------------------------------------

# I_B that puts f0 of Eq. 11 of section index at fc with the capacitance
# extraction adds, at tt: gm from n at the leg current, and the leg current
# over I_B as the mirror gives it at the present point.
proc husgen::sizing::bias_current {model sizes vdd fc} {
    set values [husgen::sizes::section $sizes 1]
    lassign [capacitances $values tt 1] c1 c2 cs co
    set c1 [expr {$c1 + $cs / 2}]
    set c2 [expr {$c2 + $co / 2}]
    for {set step 0} {$step < [rule steps]} {incr step} {
        set point [operating_point $model $sizes $vdd tt]
        set leg [dict get $point legs 1]
        set string [husgen::model::unit_device pfet_unit [dict get $values m1_series]]
        set n [husgen::model::n_at $model tt $string [expr {$leg / [dict get $values m1_parallel]}]]
        set wanted [leg_current $fc $c1 $c2 $n 27]
        dict set sizes i_bias [expr {[dict get $sizes i_bias] * $wanted / $leg}]
    }
    return [dict get $sizes i_bias]
}

# I_B that centres the predicted fc after extraction over corners: the
# geometric mean of the lowest and highest on fc, since fc follows I_B.
proc husgen::sizing::center_current {model sizes vdd fc corners} {
    for {set pass 0} {$pass < 2} {incr pass} {
        set rows [predictions $model $sizes $vdd $corners 1]
        set low [lindex [worst $rows fc min] 0]
        set high [lindex [worst $rows fc max] 0]
        dict set sizes i_bias [expr {[dict get $sizes i_bias] * $fc / sqrt($low * $high)}]
    }
    return [dict get $sizes i_bias]
}

# The leg current of Eq. 11 for f0 at floating C1 and C2: gm = 4 pi f0
# sqrt(C1 C2) and I = gm n U_T.
proc husgen::sizing::leg_current {f0 c1 c2 n temp} {
    foreach {name value} [list f0 $f0 C1 $c1 C2 $c2 n $n] {
        husgen::equations::positive $name $value
    }
    set pi [expr {acos(-1)}]
    return [expr {4 * $pi * $f0 * sqrt($c1 * $c2) * $n * [husgen::equations::thermal_voltage $temp]}]
}

# C1/C2 that gives a section gain k with the output conductance, from
# K = r / (r a + b), with a = (gm2 + gds1 + gds2) / gm1 and b = 1 + gds1 / gm1
# (architecture Section 2). Refuses a gain the section can't reach.
proc husgen::sizing::ratio_for_gain {k a b} {
    foreach {name value} [list K $k a $a b $b] {
        husgen::equations::positive $name $value
    }
    if {$k * $a >= 1} {
        error [format "husgen: a section gain of %.4f needs K a under 1 (a = %.4f)" $k $a]
    }
    return [expr {$k * $b / (1 - $k * $a)}]
}

# Refuses a C1/C2 over the start-up bound, naming what asked for it.
proc husgen::sizing::check_ratio {ratio what} {
    if {$ratio > [rule ratio_max] * (1 + 1e-9)} {
        error [format "husgen: %s needs C1/C2 of %.2f, over the start-up bound of %g (review R10)" \
            $what $ratio [rule ratio_max]]
    }
    return $ratio
}

# The worst of figure over rows (a dict of corner and figure dict), as
# {value corner}: the least, or the greatest with sense max.
proc husgen::sizing::worst {rows figure sense} {
    if {$sense ni {min max}} {
        error "husgen: the worst of a figure is its min or max, not '$sense'"
    }
    set result {}
    dict for {corner row} $rows {
        set value [dict get $row $figure]
        if {![llength $result]
                || ($sense eq "min" && $value < [lindex $result 0])
                || ($sense eq "max" && $value > [lindex $result 0])} {
            set result [list $value $corner]
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Every section of sizes with the same values for keys.
proc husgen::sizing::set_sections {sizes values} {
    foreach index [dict get $sizes sections] {
        dict set sizes section$index [dict merge [dict get $sizes section$index] $values]
    }
    return $sizes
}

proc husgen::sizing::units_of {choice} {
    dict with choice {
        return [expr {$m1_series * $m1_parallel + $m2_series * $m2_parallel + $diode_series}]
    }
}

# Operating points at corners, as a dict of corner and point.
proc husgen::sizing::points {model sizes vdd corners} {
    set result [dict create]
    foreach corner $corners {
        dict set result $corner [operating_point $model $sizes $vdd $corner]
    }
    return $result
}

# The least margin of operating points or predictions (a dict of corner and
# point), as {margin corner device}.
proc husgen::sizing::least_of {points} {
    set least {}
    dict for {corner point} $points {
        lassign [dict get $point least] margin device
        if {![llength $least] || $margin < [lindex $least 0]} {
            set least [list $margin $corner $device]
        }
    }
    return $least
}

# M1, M2 and the ladder diode of the widest window over corners whose gain
# needs no more C1/C2 than the start-up bound. Every candidate is screened
# with the window of the model's 0.2 V sweeps, and the best of them are
# judged on the full operating point with the gain ratio of gain_db. Returns
# the shortlist and, best first, those of it whose gain ratio is in bound
# (the one of least ratio when none is).
proc husgen::sizing::search_window {model sizes vdd gain corners} {
    variable widths
    variable lengths
    variable diodes
    # The tiler places each pair in common centroid, so a device of an odd
    # count of units has no place.
    set strings {}
    foreach series $lengths {
        foreach parallel $widths {
            if {$series * $parallel % 2 == 0} {
                lappend strings [list $series $parallel]
            }
        }
    }

    # screen
    set screened {}
    foreach diode $diodes {
        dict set sizes ladder diode_series $diode
        dict set sizes ladder diode_parallel 1
        foreach m1 $strings {
            foreach m2 $strings {
                set choice [dict create m1_series [lindex $m1 0] m1_parallel [lindex $m1 1] \
                    m2_series [lindex $m2 0] m2_parallel [lindex $m2 1] diode_series $diode]
                set trial [set_sections $sizes [dict remove $choice diode_series]]
                lassign [dict get [ladder_window $model $trial $vdd $corners] least] margin
                lappend screened [list $margin [units_of $choice] $choice]
            }
        }
    }
    set screened [lsort -command husgen::sizing::rank $screened]

    # full operating point and gain ratio of the shortlist
    set shortlist {}
    set eligible {}
    foreach entry [lrange $screened 0 [rule shortlist]-1] {
        set choice [lindex $entry 2]
        dict set sizes ladder diode_series [dict get $choice diode_series]
        set trial [set_sections $sizes [dict remove $choice diode_series]]
        set points [points $model $trial $vdd $corners]
        set least [least_of $points]
        set ratio [gain_ratio $model $trial $points $gain]
        set result [list [lindex $least 0] [units_of $choice] $choice $least $ratio]
        lappend shortlist $result
        if {$ratio <= [rule ratio_max]} {
            lappend eligible $result
        }
    }
    if {[llength $eligible]} {
        set ranked [lsort -command husgen::sizing::order_choices $eligible]
    } else {
        set ranked [lrange [lsort -real -index 4 $shortlist] 0 0]
    }
    return [dict create ranked $ranked shortlist $shortlist]
}

proc husgen::sizing::order_choices {one other} {
    if {[better_choice $one $other]} {
        return -1
    }
    if {[better_choice $other $one]} {
        return 1
    }
    return 0
}

# The better of two shortlisted results {margin units choice least ratio}:
# the larger margin, and of two within the tie margin the one whose gain
# needs the lesser C1/C2, which has the lesser output conductance, then the
# one of fewer units.
proc husgen::sizing::better_choice {one other} {
    if {![llength $other]} {
        return 1
    }
    lassign $one margin units choice least ratio
    lassign $other other_margin other_units other_choice other_least other_ratio
    if {abs($margin - $other_margin) > [rule margin_tie]} {
        return [expr {$margin > $other_margin}]
    }
    if {abs($ratio - $other_ratio) > 0.01} {
        return [expr {$ratio < $other_ratio}]
    }
    return [expr {$units < $other_units}]
}

# Order of results {margin units ...}: margins in steps of the tie margin,
# larger first, then fewer units.
proc husgen::sizing::rank {one other} {
    set step [rule margin_tie]
    set difference [expr {entier(floor([lindex $other 0] / $step)) - entier(floor([lindex $one 0] / $step))}]
    if {$difference} {
        return [expr {$difference > 0 ? 1 : -1}]
    }
    return [expr {[lindex $one 1] - [lindex $other 1]}]
}

# Predicted figures at corners, as a dict of corner and prediction, from the
# operating points when they are given.
proc husgen::sizing::predictions {model sizes vdd corners extracted {points {}}} {
    if {![dict size $points]} {
        set points [points $model $sizes $vdd $corners]
    }
    return [dict map {corner point} $points {figures $model $sizes $point $extracted}]
}

# C1/C2 that the gain target needs at the worst of operating points (a dict
# of corner and point), from their output conductance after extraction.
proc husgen::sizing::gain_ratio {model sizes points gain} {
    set k [expr {pow(10, $gain / (20.0 * [rule sections]))}]
    set ratio 0
    dict for {corner point} $points {
        foreach index [dict get $sizes sections] {
            set values [section_values $model $sizes $point $index 1]
            dict with values {
                set a [expr {($gm2 + $gds1 + $gds2) / $gm1}]
                set b [expr {1 + $gds1 / $gm1}]
            }
            # A section that can't reach the gain at any ratio counts as endless.
            if {$k * $a >= 1} {
                return Inf
            }
            set ratio [expr {max($ratio, [ratio_for_gain $k $a $b])}]
        }
    }
    return $ratio
}

# C1 and C2 in MiM units for the gain and noise targets: C2 from the fewest
# units up, each with the least even C1 from the gain's C1/C2 whose gain meets
# the target at every corner and whose noise meets it at tt_hot, both after
# extraction. I_B follows each pair so that the centre frequency holds. The
# first C2 that meets both gives the least I_B, since C1/C2 is bounded, and a
# pair whose supply passes the target or whose window closes ends the search.
# Returns the sizes and the attempts.
proc husgen::sizing::choose_capacitors {model sizes spec corners} {
    variable c2_counts
    set vdd [dict get $spec vdd]
    set fc [dict get $spec fc_hz]
    set gain [dict get $spec targets gain_db]
    set noise [dict get $spec targets noise_uv]
    set supply [dict get $spec targets idd_na]
    set ratio [gain_ratio $model $sizes [points $model $sizes $vdd $corners] $gain]
    check_ratio $ratio "[dict get $spec file]: targets gain_db of $gain dB"

    set attempts {}
    foreach c2 $c2_counts {
        set c1 [expr {2 * int(ceil($ratio * $c2 / 2.0))}]
        while {$c1 <= [rule ratio_max] * $c2} {
            set trial [set_sections $sizes [dict create c1_units $c1 c2_units $c2]]
            dict set trial i_bias [bias_current $model $trial $vdd $fc]
            dict set trial i_bias [center_current $model $trial $vdd $fc $corners]
            set rows [predictions $model $trial $vdd $corners 1]
            lassign [worst $rows k_db min] k_worst k_corner
            lassign [worst $rows idd max] idd_worst idd_corner
            set least [least_of $rows]
            set hot [dict get $rows tt_hot vin_uvrms]
            lappend attempts [dict create c1_units $c1 c2_units $c2 i_bias [dict get $trial i_bias] \
                k_db $k_worst k_corner $k_corner noise_uv $hot idd_na [expr {$idd_worst * 1e9}] \
                least $least]

            # More capacitance only raises I_B, so a pair over the supply
            # target or with its window closed ends the search.
            if {$idd_worst * 1e9 > $supply || [lindex $least 0] < 0} {
                break
            }
            if {$k_worst >= $gain && $hot <= $noise} {
                return [dict create sizes $trial ratio $ratio attempts $attempts]
            }
            incr c1 2
        }
        if {$idd_worst * 1e9 > $supply || [lindex $least 0] < 0} {
            break
        }
    }
    set last [lindex $attempts end]
    error [format "husgen: %s: targets gain_db of %g dB and noise_uv of %g uV are not both met within targets idd_na of %g nA and an open window (last tried C1 of %d and C2 of %d units: %.2f dB at %s, %.1f uV at tt_hot, %.3f nA, least margin %.1f mV)" \
        [dict get $spec file] $gain $noise $supply [dict get $last c1_units] [dict get $last c2_units] \
        [dict get $last k_db] [dict get $last k_corner] [dict get $last noise_uv] [dict get $last idd_na] \
        [expr {1000 * [lindex [dict get $last least] 0]}]]
}

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# MB strings from mismatch, with n of the MB string from the model's fit at
# tt, as mb_strings returns them with n added.
proc husgen::sizing::mismatch_choice {model unit} {
    variable mismatch
    set series [dict get $mismatch string]
    set device [husgen::model::unit_device $unit $series]
    if {![dict exists $model fits tt $device n]} {
        error "husgen: the model has no fit of $device at tt"
    }
    set n [dict get $model fits tt $device n]
    return [dict merge [mb_strings $unit $series $n] [dict create n $n device $device]]
}

# The sizes that a search starts from: the bias strings, the ladder's sinks,
# and M1, M2, the diode and the capacitors at the middle of their ranges.
proc husgen::sizing::start {spec mismatch} {
    variable sink
    set unit mirror_unit
    set share $husgen::sizes::reference_fraction
    set bias [bias_strings $unit [dict get $mismatch series] [dict get $mismatch strings] $share]
    set sizes [dict create i_bias 1e-9 bias_unit $unit \
        ref_series [dict get $bias ref_series] ref_parallel [dict get $bias ref_parallel] \
        ladder [dict merge {diode_series 2 diode_parallel 1} $sink]]
    set sections {}
    for {set index 1} {$index <= [rule sections]} {incr index} {
        dict set sizes section$index [dict create m1_series 2 m1_parallel 4 m2_series 2 m2_parallel 4 \
            mb_series [dict get $bias mb_series] mb_parallel [dict get $bias mb_parallel] \
            c1_units 20 c2_units 2]
        lappend sections $index
    }
    dict set sizes sections $sections
    dict set sizes file [dict get $spec file]
    return $sizes
}

# Refuses sizes whose window is closed at a corner of corners.
proc husgen::sizing::check_window {spec least} {
    lassign $least margin corner device
    if {$margin < 0} {
        regexp {^(mb|m1s|m2s)([0-9]+)$} $device -> kind index
        error [format "husgen: %s: no sizing keeps the window open at %s: %s of section %s is %.1f mV under %g U_T" \
            [dict get $spec file] $corner [dict get {mb MB m1s M1 m2s M2} $kind] $index \
            [expr {-1000 * $margin}] [rule limit_ut]]
    }
}

# Each figure against a limit or target group of the specification, as a
# list of {field corner value bound}, one for every corner that misses.
proc husgen::sizing::misses {spec group rows} {
    set bounds [dict get $spec $group]
    set fc [dict get $spec fc_hz]
    set result {}
    dict for {corner row} $rows {
        set offset [expr {abs(double([dict get $row fc]) / $fc - 1)}]
        foreach {field value bound bad} [list \
                idd_na [expr {[dict get $row idd] * 1e9}] [dict get $bounds idd_na] \
                    {$value > $bound} \
                fc_tolerance $offset [dict get $bounds fc_tolerance] {$value > $bound} \
                gain_db [dict get $row k_db] [dict get $bounds gain_db] {$value < $bound} \
                noise_uv [dict get $row vin_uvrms] [dict get $bounds noise_uv] {$value > $bound}] {
            if $bad {
                lappend result [list $field $corner $value $bound]
            }
        }
    }
    return $result
}

# The first of the ranked window results whose capacitors meet the targets,
# as {choice least capacitors}. The window's gain ratio is taken at the I_B
# of the round before, so a choice whose capacitors can't meet the targets
# gives way to the next in rank. A closed window ends the walk, and when no
# choice is left the first one's failure is raised.
proc husgen::sizing::first_feasible {model sizes spec ranked} {
    variable five
    set failure {}
    foreach result $ranked {
        lassign $result - - choice least
        if {[lindex $least 0] < 0} {
            break
        }
        set trial $sizes
        dict set trial ladder diode_series [dict get $choice diode_series]
        set trial [set_sections $trial [dict remove $choice diode_series]]
        if {![catch {choose_capacitors $model $trial $spec $five} capacitors]} {
            return [list $choice $least $capacitors]
        }
        if {![llength $failure]} {
            set failure $capacitors
        }
    }
    if {![llength $failure]} {
        error "husgen: [dict get $spec file]: no window result to choose capacitors for"
    }
    error $failure
}

# Sizes the shaper of spec from the device model. Returns the sizing record:
# the sizes, the predicted figures per corner on the schematic and after
# extraction, the attempts, the checks and the mismatch choice of MB.
proc husgen::sizing::size {spec model} {
    variable five
    variable crossings
    set vdd [dict get $spec vdd]
    set fc [dict get $spec fc_hz]
    set mismatch [mismatch_choice $model mirror_unit]
    set sizes [start $spec $mismatch]
    dict set sizes i_bias [bias_current $model $sizes $vdd $fc]

    # window, capacitors and I_B in turn
    set rounds {}
    for {set round 0} {$round < [rule rounds]} {incr round} {
        set search [search_window $model $sizes $vdd [dict get $spec targets gain_db] $five]
        check_window $spec [lindex [dict get $search ranked] 0 3]

        lassign [first_feasible $model $sizes $spec [dict get $search ranked]] choice least capacitors
        set sizes [dict get $capacitors sizes]
        lappend rounds [dict create i_bias [dict get $sizes i_bias] choice $choice \
            least $least ratio [dict get $capacitors ratio] \
            c1_units [dict get $sizes section1 c1_units] c2_units [dict get $sizes section1 c2_units]]
    }

    # checks
    set all [concat $five $crossings]
    set points [points $model $sizes $vdd $all]
    set schematic [predictions $model $sizes $vdd $all 0 $points]
    set extracted [predictions $model $sizes $vdd $all 1 $points]
    set five_rows [dict filter $extracted script {corner row} {expr {$corner in $five}}]
    set crossing_rows [dict filter $extracted script {corner row} {expr {$corner in $crossings}}]
    set least [least_of $five_rows]
    check_window $spec $least
    set missed [misses $spec limits $five_rows]
    if {[llength $missed]} {
        lassign [lindex $missed 0] field corner value bound
        error [format "husgen: %s: the chosen sizes miss limits %s at %s (%.4g against %g)" \
            [dict get $spec file] $field $corner $value $bound]
    }

    # I_B against the supply at the crossings (review L4)
    foreach corner $crossings {
        set idd [expr {[dict get $extracted $corner idd] * 1e9}]
        if {$idd > [dict get $spec limits idd_na]} {
            error [format "husgen: %s: I_B of %.4g nA draws %.3f nA at %s, over limits idd_na of %g nA (review L4)" \
                [dict get $spec file] [expr {[dict get $sizes i_bias] * 1e9}] $idd $corner \
                [dict get $spec limits idd_na]]
        }
    }

    # plain diode tie, the first attempt, at the chosen I_B
    set candidates {}
    foreach series $husgen::sizing::lengths {
        foreach parallel $husgen::sizing::widths {
            lappend candidates $parallel/$series
        }
    }
    set plain [dict create \
        five [best_plain $model [dict get $sizes i_bias] $vdd $candidates $five] \
        all [best_plain $model [dict get $sizes i_bias] $vdd $candidates $all]]

    return [dict create spec $spec sizes $sizes schematic $schematic extracted $extracted \
        least $least crossing_least [least_of $crossing_rows] \
        targets [misses $spec targets $five_rows] crossing_limits [misses $spec limits $crossing_rows] \
        rounds $rounds shortlist [dict get $search shortlist] \
        capacitors [dict get $capacitors attempts] plain $plain mismatch $mismatch]
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

# The sizes in the form of a sizing file, which husgen netlist, layout and
# benches read.
proc husgen::sizing::sizes_text {record} {
    set sizes [dict get $record sizes]
    set spec [file tail [dict get $record spec file]]
    set lines [list "# [string repeat = 78]" \
        "# shaper.tcl    Sizes chosen by husgen size, per section" \
        "# [string repeat = 78]" "#" \
        "# Written by husgen size from $spec, do not edit by hand. M1 and M2 are" \
        "# counts of the 1/1 unit pfet, MB, the reference and the ladder diodes of" \
        "# the [dict get $sizes bias_unit], the sinks of the 1/1 unit nfet and the" \
        "# capacitors of the 10 x 10 um MiM unit." "" \
        [format "%-15s %.4e" i_bias [dict get $sizes i_bias]]]
    foreach key {bias_unit ref_series ref_parallel} {
        lappend lines [format "%-15s %s" $key [dict get $sizes $key]]
    }
    lappend lines "" "ladder \{"
    dict for {key value} [dict get $sizes ladder] {
        lappend lines [format "    %-15s %s" $key $value]
    }
    lappend lines "\}"
    foreach index [dict get $sizes sections] {
        lappend lines "" "section$index \{"
        dict for {key value} [dict get $sizes section$index] {
            lappend lines [format "    %-15s %s" $key $value]
        }
        lappend lines "\}"
    }
    return [join $lines \n]\n
}

# Reads a sizing record written by write and checks that it holds each part.
proc husgen::sizing::load_record {path} {
    set record [husgen::sizes::read_dict $path]
    foreach key {spec sizes schematic extracted least crossing_least targets crossing_limits
            rounds shortlist capacitors plain} {
        if {![dict exists $record $key]} {
            error "husgen: $path: no $key, not a record written by husgen size"
        }
    }
    return $record
}

# Writes folder/shaper.tcl and folder/sizing.tcl, the record, and returns
# their paths.
proc husgen::sizing::write {record folder} {
    set sizes [husgen::write_text [file join $folder shaper.tcl] [sizes_text $record]]
    set lines [list "# sizing.tcl    Sizing record of husgen size" \
        "# Written by husgen size, do not edit by hand."]
    dict for {key value} $record {
        lappend lines [list $key $value]
    }
    set path [husgen::write_text [file join $folder sizing.tcl] [join $lines \n]\n]
    return [list $sizes $path]
}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

namespace eval husgen::sizing {
    # figure       kind      tolerance   (prediction against the size-check deck)
    variable tolerances {
        fc_hz      relative  0.10
        k_db       absolute  0.5
        vcm_v      absolute  0.015
        vg1_v      absolute  0.015
        vg2_v      absolute  0.015
    }
    variable held {tt tt_hot}
}

# The predicted figures of a record at corner under the deck's names.
proc husgen::sizing::predicted {record corner} {
    set row [dict get $record schematic $corner]
    set result [dict create idd_na [expr {[dict get $row idd] * 1e9}] fc_hz [dict get $row fc] \
        k_db [dict get $row k_db] vin_uvrms [dict get $row vin_uvrms]]
    dict for {name level} [dict get $row levels] {
        dict set result ${name}_v $level
    }
    dict for {name vsd} [dict get $row vsd] {
        dict set result vsd_${name}_mv [expr {1000 * $vsd}]
    }
    return $result
}

# Each held figure of the record against the simulation at the held corners,
# as a list of {corner figure predicted simulated} that miss its tolerance. A
# figure missing from either side is an error.
proc husgen::sizing::compare {record simulated} {
    variable tolerances
    variable held
    set result {}
    foreach corner $held {
        if {![dict exists $simulated $corner]} {
            error "husgen: the size check has no run at $corner"
        }
        set predicted [predicted $record $corner]
        foreach {figure kind tolerance} $tolerances {
            foreach {side values} [list prediction $predicted simulation [dict get $simulated $corner]] {
                if {![dict exists $values $figure]} {
                    error "husgen: the $side at $corner has no $figure"
                }
            }
            set want [dict get $predicted $figure]
            set got [dict get $simulated $corner $figure]
            set error [expr {$kind eq "relative" ? abs(double($got) / $want - 1) : abs($got - $want)}]
            if {$error > $tolerance} {
                lappend result [list $corner $figure $want $got]
            }
        }
    }
    return $result
}

proc husgen::sizing::write_check {simulated folder} {
    set lines [list "# check.tcl    Size-check simulation per corner" \
        "# Written by husgen size check, do not edit by hand."]
    dict for {corner figures} $simulated {
        lappend lines [list $corner $figures]
    }
    return [husgen::write_text [file join $folder check.tcl] [join $lines \n]\n]
}

# The held figures side by side at the held corners, as lines of text.
proc husgen::sizing::compare_text {record simulated} {
    variable tolerances
    variable held
    set lines [list [format "%-8s %-10s %12s %12s" corner figure predicted simulated]]
    foreach corner $held {
        if {![dict exists $simulated $corner]} {
            continue
        }
        set predicted [predicted $record $corner]
        foreach {figure kind tolerance} $tolerances {
            if {[dict exists $predicted $figure] && [dict exists $simulated $corner $figure]} {
                lappend lines [format "%-8s %-10s %12.4g %12.4g" $corner $figure \
                    [dict get $predicted $figure] [dict get $simulated $corner $figure]]
            }
        }
    }
    return $lines
}

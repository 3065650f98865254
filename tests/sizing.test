# ==============================================================================
# sizing.test    Sizing steps, the whole sizing and its second simulation
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch sizing]
set husgen [file join $root bin husgen]
set spec_path [file join $root specs shaper_1khz.tcl]

proc within {value target fraction} {
    return [expr {abs($value - $target) <= $fraction * abs($target)}]
}

# A copy of the 1 kHz specification with fields changed, in the scratch folder.
proc spec_with {name changes} {
    set spec [husgen::sizes::read_dict $::spec_path]
    foreach {path value} $changes {
        dict set spec {*}$path $value
    }
    set lines {}
    dict for {key value} $spec {
        lappend lines [list $key $value]
    }
    return [husgen::write_text [file join $::work $name.tcl] [join $lines \n]\n]
}

# ------------------------------------------------------------------------------
# The paper's own case
# ------------------------------------------------------------------------------

# C1 = 10 C2 = 6 pF, floating, n = 1.6 and 1 nA give f0 of 1013.5 Hz by
# Eq. 11 (equations report), so 1 kHz wants 0.987 nA and K of 10/11 wants
# C1/C2 = 10 with no output conductance.
test sizing-paper-ratio "the paper's K gives back C1/C2 = 10" -body {
    within [husgen::sizing::ratio_for_gain [expr {10.0 / 11}] 1.0 1.0] 10 0.05
} -result 1

test sizing-paper-current "the paper's 1 kHz at C1 = 10 C2 = 6 pF gives about 1 nA" -body {
    within [husgen::sizing::leg_current 1000 6e-12 0.6e-12 1.6 27] 1e-9 0.05
} -result 1

test sizing-ratio-gds "C1/C2 for K with output conductance meets K of the closed form" -body {
    set a [expr {1 + 0.03 + 0.02}]
    set b 1.03
    set ratio [husgen::sizing::ratio_for_gain 0.85 $a $b]
    within [expr {$ratio / ($ratio * $a + $b)}] 0.85 1e-9
} -result 1

test sizing-ratio-unreachable "a gain that no ratio reaches is refused" -body {
    husgen::sizing::ratio_for_gain 0.9 1.12 1.0
} -returnCodes error -result "husgen: a section gain of 0.9000 needs K a under 1 (a = 1.1200)"

# ------------------------------------------------------------------------------
# Start-up bound
# ------------------------------------------------------------------------------

test sizing-ratio-bound-at "C1/C2 of 14 is taken" -body {
    husgen::sizing::check_ratio 14 "the gain"
} -result 14

test sizing-ratio-bound-past "C1/C2 just over 14 is refused" -body {
    husgen::sizing::check_ratio 14.01 "the gain"
} -returnCodes error -result "husgen: the gain needs C1/C2 of 14.01, over the start-up bound of 14 (review R10)"

# ------------------------------------------------------------------------------
# Worst, choice and rank
# ------------------------------------------------------------------------------

test sizing-worst-least "the least figure is found in either order" -body {
    list [husgen::sizing::worst {tt {k -2.1} ss {k -2.4}} k min] \
        [husgen::sizing::worst {ss {k -2.4} tt {k -2.1}} k min]
} -result {{-2.4 ss} {-2.4 ss}}

test sizing-worst-greatest "the greatest figure is found in either order" -body {
    list [husgen::sizing::worst {tt {fc 1000} ff {fc 1130}} fc max] \
        [husgen::sizing::worst {ff {fc 1130} tt {fc 1000}} fc max]
} -result {{1130 ff} {1130 ff}}

test sizing-worst-sense "a sense other than min or max is refused" -body {
    husgen::sizing::worst {tt {fc 1000}} fc least
} -returnCodes error -result "husgen: the worst of a figure is its min or max, not 'least'"

test sizing-better-choice-margin "of two shortlisted choices the larger margin wins in either order" -body {
    list [husgen::sizing::better_choice {0.015 30 a {} 12.0} {0.012 10 b {} 9.0}] \
        [husgen::sizing::better_choice {0.012 10 b {} 9.0} {0.015 30 a {} 12.0}]
} -result {1 0}

test sizing-better-choice-ratio "within the tie margin the lesser C1/C2 wins in either order" -body {
    list [husgen::sizing::better_choice {0.0120 30 a {} 9.0} {0.0125 10 b {} 12.0}] \
        [husgen::sizing::better_choice {0.0125 10 b {} 12.0} {0.0120 30 a {} 9.0}]
} -result {1 0}

test sizing-better-choice-units "at equal margin and C1/C2 the fewer units win in either order" -body {
    list [husgen::sizing::better_choice {0.0120 10 a {} 9.0} {0.0120 30 b {} 9.005}] \
        [husgen::sizing::better_choice {0.0120 30 b {} 9.005} {0.0120 10 a {} 9.0}]
} -result {1 0}

test sizing-order-choices "the ranked window results put the better first from either order" -body {
    set one {0.015 30 a {0.015 tt mb1} 12.0}
    set other {0.012 10 b {0.012 tt mb1} 9.0}
    list [lmap result [lsort -command husgen::sizing::order_choices [list $one $other]] {lindex $result 2}] \
        [lmap result [lsort -command husgen::sizing::order_choices [list $other $one]] {lindex $result 2}] \
        [husgen::sizing::order_choices $one $one]
} -result {{a b} {a b} 0}

# A stand-in for the capacitor choice that fails for the choices of M1 of
# one unit in series, so the walk over the ranked results can be followed.
proc feasible_walk {ranked} {
    rename husgen::sizing::choose_capacitors real_choose_capacitors
    proc husgen::sizing::choose_capacitors {model sizes spec corners} {
        if {[dict get $sizes section1 m1_series] == 1} {
            error "husgen: no capacitors for M1 of [dict get $sizes section1 m1_parallel]/1"
        }
        return [dict create sizes $sizes ratio 10 attempts {}]
    }
    set sizes [husgen::sizes::load [file join $::root specs section_ladder.tcl]]
    set spec [dict create file shaper.tcl]
    set code [catch {husgen::sizing::first_feasible {} $sizes $spec $ranked} result]
    rename husgen::sizing::choose_capacitors {}
    rename real_choose_capacitors husgen::sizing::choose_capacitors
    return [list $code $result]
}

proc walk_result {margin m1_series m1_parallel} {
    set choice [dict create m1_series $m1_series m1_parallel $m1_parallel m2_series 2 m2_parallel 4 \
        diode_series 2]
    return [list $margin 10 $choice [list $margin tt mb1] 10.0]
}

test sizing-first-feasible-next "a choice whose capacitors fail gives way to the next in rank" -body {
    lassign [feasible_walk [list [walk_result 0.016 1 2] [walk_result 0.014 2 4]]] code result
    lassign $result choice least capacitors
    list $code [dict get $choice m1_series] [dict get $choice m1_parallel] [lindex $least 0] \
        [dict get $capacitors sizes section1 m1_parallel] [dict get $capacitors sizes ladder diode_series]
} -result {0 2 4 0.014 4 2}

test sizing-first-feasible-first "the first choice is kept when its capacitors are found" -body {
    lassign [feasible_walk [list [walk_result 0.016 2 6] [walk_result 0.014 2 4]]] code result
    list $code [dict get [lindex $result 0] m1_parallel]
} -result {0 6}

test sizing-first-feasible-none "when every choice fails the first one's failure is raised" -body {
    feasible_walk [list [walk_result 0.016 1 2] [walk_result 0.014 1 4]]
} -result {1 {husgen: no capacitors for M1 of 2/1}}

test sizing-first-feasible-closed "a closed window ends the walk before its choice is tried" -body {
    feasible_walk [list [walk_result 0.016 1 2] [walk_result -0.001 2 4]]
} -result {1 {husgen: no capacitors for M1 of 2/1}}

test sizing-first-feasible-empty "no window result at all is refused with one line" -body {
    feasible_walk {}
} -result {1 {husgen: shaper.tcl: no window result to choose capacitors for}}

test sizing-rank "rank orders by margin step, then units" -body {
    lsort -command husgen::sizing::rank {{0.0031 20 a} {0.0120 30 b} {0.0125 10 c} {0.0031 8 d}}
} -result {{0.0125 10 c} {0.0120 30 b} {0.0031 8 d} {0.0031 20 a}}

# ------------------------------------------------------------------------------
# Bias strings and noise factors
# ------------------------------------------------------------------------------

# The tests take n of 1.5, except the kit's own case. The bound sits where
# A_VT / sqrt(64) / (n U_T) times 2.5 is 0.1, so a hair either side of that
# A_VT or width puts 4 strings of 2 mirror units (64 um2) in or out.
set kit_n 1.4619
set edge [expr {0.1 / 2.5 * sqrt(64) * 1.5 * [husgen::equations::thermal_voltage 27]}]

test sizing-mb-strings-kit "the kit's A_VT at n of the mirror 1/16 string takes 4 strings of 64 um2" -body {
    set choice [husgen::sizing::mb_strings mirror_unit 2 $kit_n]
    list [dict get $choice strings] [dict get $choice area] [format %.4f [dict get $choice sigma]] \
        [lmap entry [dict get $choice tried] {format "%d %g %.4f" {*}$entry}]
} -result {4 64 0.0360 {{2 32 0.0509} {4 64 0.0360}}}

test sizing-mb-strings-avt-inside "an A_VT just inside the bound at 64 um2 takes 4 strings" -body {
    dict get [husgen::sizing::mb_strings mirror_unit 2 1.5 [list a_vt [expr {$edge * (1 - 1e-6)}]]] strings
} -result 4

test sizing-mb-strings-avt-past "an A_VT just past the bound at 64 um2 takes 6 strings" -body {
    dict get [husgen::sizing::mb_strings mirror_unit 2 1.5 [list a_vt [expr {$edge * (1 + 1e-6)}]]] strings
} -result 6

test sizing-mb-strings-width-inside "a half-width just over the 2.5 sigma of 64 um2 takes 4 strings" -body {
    set sigma [husgen::sizing::leg_sigma 64 1.5 10.89e-3]
    dict get [husgen::sizing::mb_strings mirror_unit 2 1.5 [list width [expr {2.5 * $sigma * (1 + 1e-6)}]]] strings
} -result 4

test sizing-mb-strings-width-past "a half-width just under the 2.5 sigma of 64 um2 takes 6 strings" -body {
    set sigma [husgen::sizing::leg_sigma 64 1.5 10.89e-3]
    dict get [husgen::sizing::mb_strings mirror_unit 2 1.5 [list width [expr {2.5 * $sigma * (1 - 1e-6)}]]] strings
} -result 6

test sizing-mb-strings-even "every count tried is even, from 2 up" -body {
    lmap entry [dict get [husgen::sizing::mb_strings mirror_unit 2 1.5 [list a_vt [expr {$edge * 1.8}]]] tried] {
        lindex $entry 0
    }
} -result {2 4 6 8 10 12 14}

test sizing-mb-strings-none "no even count within the most strings is refused" -body {
    husgen::sizing::mb_strings mirror_unit 2 1.5 {a_vt 0.1}
} -returnCodes error -result "husgen: no even count of MB strings up to 16 keeps 2.5 sigma of f0_ratio within 0.1 (0.1611 at 256 um2)"

test sizing-mb-strings-garbled-avt "an A_VT that is no number is refused" -body {
    husgen::sizing::mb_strings mirror_unit 2 1.5 {a_vt 10.89mV}
} -returnCodes error -result "husgen: A_VT of '10.89mV' is not a positive number"

test sizing-mb-strings-garbled-width "a half-width that is no number is refused" -body {
    husgen::sizing::mb_strings mirror_unit 2 1.5 {width {}}
} -returnCodes error -result "husgen: section_match half-width of '' is not a positive number"

test sizing-mb-strings-garbled-n "an n that is no number is refused" -body {
    husgen::sizing::mb_strings mirror_unit 2 n/a
} -returnCodes error -result "husgen: n of 'n/a' is not a positive number"

test sizing-mb-strings-unknown "a constant the rule does not have is refused" -body {
    husgen::sizing::mb_strings mirror_unit 2 1.5 {avt 10.89e-3}
} -returnCodes error -result "husgen: 'avt' is not a mismatch constant (a_vt, sigmas, width, string, most)"

test sizing-mismatch-no-fit "a model without the MB string at tt is refused" -body {
    husgen::sizing::mismatch_choice {fits {tt {{mirror 1/8} {n 1.45}}}} mirror_unit
} -returnCodes error -result "husgen: the model has no fit of mirror 1/16 at tt"

test sizing-bias-strings "4 strings of 2 mirror units take a reference of 2 strings of 4" -body {
    husgen::sizing::bias_strings mirror_unit 2 4 0.25
} -result {mb_series 2 mb_parallel 4 ref_series 4 ref_parallel 2}

test sizing-bias-strings-two "2 strings of 2 mirror units take a reference of one string of 4" -body {
    husgen::sizing::bias_strings mirror_unit 2 2 0.25
} -result {mb_series 2 mb_parallel 2 ref_series 4 ref_parallel 1}

test sizing-bias-strings-reference "the reference is at a quarter of MB's W/L and never has less gate than a leg" -body {
    lmap {series strings} {2 2  2 4  2 6  2 8  4 2  1 4  3 2} {
        set bias [husgen::sizing::bias_strings mirror_unit $series $strings 0.25]
        dict with bias {
            list [expr {abs(double($ref_parallel) / $ref_series / (double($mb_parallel) / $mb_series) - 0.25) < 1e-12}] \
                [expr {$ref_series * $ref_parallel >= $mb_series * $mb_parallel}]
        }
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test sizing-bias-strings-odd "an odd count of MB strings is refused" -body {
    husgen::sizing::bias_strings mirror_unit 2 3 0.25
} -returnCodes error -result "husgen: MB of 3 strings is not an even count for a common centroid"

test sizing-bias-strings-garbled "a count of strings that is no whole number is refused" -body {
    husgen::sizing::bias_strings mirror_unit 2 four 0.25
} -returnCodes error -result "husgen: MB strings of 'four' is not a whole count"

# The sizing's MiM unit at each capacitor class against .ac of the unit at
# tt, ss (high) and ff (low), with the passives that signoff's corners take.
test sizing-mim-classes "the MiM unit of each capacitor class is the simulated one within 0.1 %" -body {
    lmap corner {tt ss ff} {
        set unit [dict get [husgen::benches::simulate [file join $work mim] mim_$corner \
            [husgen::benches::unit_capacitance $corner] c_unit] c_unit]
        within $unit [husgen::sizing::unit_capacitance $corner] 1e-3
    }
} -result {1 1 1}

test sizing-noise-factor "the noise factor follows temperature and clamps at the table's ends" -body {
    lmap temp {27 56 85 125 -40} {format %.4f [husgen::sizing::noise_factor pfet_unit 2 $temp]}
} -result {0.4430 0.4735 0.5040 0.5040 0.3810}

test sizing-noise-factor-long "a string longer than the table takes its longest" -body {
    expr {[husgen::sizing::noise_factor pfet_unit 6 27] == [husgen::sizing::noise_factor pfet_unit 4 27]}
} -result 1

test sizing-noise-factor-cell "an unknown cell is refused" -body {
    husgen::sizing::noise_factor nfet_unit 2 27
} -returnCodes error -result "husgen: no drain noise of nfet_unit strings"

# ------------------------------------------------------------------------------
# Limits and targets
# ------------------------------------------------------------------------------

set spec [husgen::spec::load $spec_path]

proc row {idd fc k noise} {
    return [dict create idd [expr {$idd * 1e-9}] fc $fc k_db $k vin_uvrms $noise]
}

test sizing-misses-none "figures at the limits miss nothing" -body {
    husgen::sizing::misses $spec limits [dict create tt [row 8 1250 -4 150] ss [row 8 750 -4 150]]
} -result {}

test sizing-misses-past "a figure just past each limit is a miss" -body {
    lmap miss [husgen::sizing::misses $spec limits [dict create \
        tt [row 8.01 1000 -3 100] ss [row 4 749 -3 100] ff [row 4 1000 -4.01 100] tt_hot [row 4 1000 -3 150.1]]] {
        lrange $miss 0 1
    }
} -result {{idd_na tt} {fc_tolerance ss} {gain_db ff} {noise_uv tt_hot}}

test sizing-misses-targets "targets are judged against their own bounds" -body {
    lmap miss [husgen::sizing::misses $spec targets [dict create tt [row 6.1 1160 -3.1 101]]] {
        lindex $miss 0
    }
} -result {idd_na fc_tolerance gain_db noise_uv}

test sizing-window-closed "a closed window is refused naming the corner and device" -body {
    husgen::sizing::check_window $spec {-0.0042 tt_hot m1s2}
} -returnCodes error -result "husgen: $spec_path: no sizing keeps the window open at tt_hot: M1 of section 2 is 4.2 mV under 4 U_T"

test sizing-window-open "an open window passes" -body {
    husgen::sizing::check_window $spec {0.0001 tt_cold mb2}
} -result {}

# ------------------------------------------------------------------------------
# Comparison with the second simulation
# ------------------------------------------------------------------------------

proc record_at {fc k vcm} {
    set row [dict create idd 4e-9 fc $fc k_db $k vin_uvrms 80 levels [dict create vcm $vcm vg1 0.1 vg2 0.0] \
        vsd [dict create mb1 0.13]]
    return [dict create schematic [dict create tt $row tt_hot $row]]
}

proc simulated_at {fc k vcm} {
    set figures [dict create fc_hz $fc k_db $k vcm_v $vcm vg1_v 0.1 vg2_v 0.0]
    return [dict create tt $figures tt_hot $figures]
}

test sizing-compare-inside "figures just inside each tolerance pass" -body {
    husgen::sizing::compare [record_at 1000 -2.0 0.300] [simulated_at 1099 -2.49 0.3149]
} -result {}

test sizing-compare-past "figures just past each tolerance miss, in either direction" -body {
    list [lmap miss [husgen::sizing::compare [record_at 1000 -2.0 0.300] [simulated_at 1101 -2.51 0.3151]] {
        lrange $miss 0 1
    }] [lmap miss [husgen::sizing::compare [record_at 1000 -2.0 0.300] [simulated_at 899 -1.49 0.2849]] {
        lrange $miss 0 1
    }]
} -result {{{tt fc_hz} {tt k_db} {tt vcm_v} {tt_hot fc_hz} {tt_hot k_db} {tt_hot vcm_v}} {{tt fc_hz} {tt k_db} {tt vcm_v} {tt_hot fc_hz} {tt_hot k_db} {tt_hot vcm_v}}}

test sizing-compare-missing-figure "a figure the simulation lacks is an error" -body {
    set simulated [simulated_at 1000 -2.0 0.3]
    dict unset simulated tt k_db
    husgen::sizing::compare [record_at 1000 -2.0 0.3] $simulated
} -returnCodes error -result "husgen: the simulation at tt has no k_db"

test sizing-compare-missing-corner "a corner the simulation lacks is an error" -body {
    husgen::sizing::compare [record_at 1000 -2.0 0.3] [dict remove [simulated_at 1000 -2.0 0.3] tt_hot]
} -returnCodes error -result "husgen: the size check has no run at tt_hot"

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

test sizing-cli-missing-model "a missing model file fails with one line and writes nothing" -body {
    set folder [file join $work cli_missing]
    set status [catch {exec tclsh $husgen size $spec_path $folder -model [file join $work nosuch.tcl] 2>@1} message]
    list $status [llength [split [string trim [regsub {child process exited abnormally} $message {}]] \n]] \
        [string match "husgen: *nosuch.tcl*" $message] [file exists $folder]
} -result {1 1 1 0}

test sizing-cli-garbled-model "a garbled model file fails with one line and writes nothing" -body {
    set folder [file join $work cli_garbled]
    set model [husgen::write_text [file join $work garbled_model.tcl] "kit sky130A\nvsd \{0.2\n"]
    set status [catch {exec tclsh $husgen size $spec_path $folder -model $model 2>@1} message]
    list $status [llength [split [string trim [regsub {child process exited abnormally} $message {}]] \n]] \
        [string match "husgen: *garbled_model.tcl*" $message] [file exists $folder]
} -result {1 1 1 0}

test sizing-cli-check-no-record "a size check of a folder whose record lacks a part fails with one line" -body {
    set folder [file join $work cli_record]
    file mkdir $folder
    file copy -force [file join $root specs section_ladder.tcl] [file join $folder shaper.tcl]
    husgen::write_text [file join $folder sizing.tcl] "spec {vdd 0.6}\nsizes {}\n"
    set status [catch {exec tclsh $husgen size check $folder 2>@1} message]
    list $status [string trim [regsub {child process exited abnormally} $message {}]]
} -match glob -result {1 {husgen: */cli_record/sizing.tcl: no schematic, not a record written by husgen size}}

test sizing-cli-bad-spec "a bad specification fails with one line and writes nothing" -body {
    set folder [file join $work cli_spec]
    set status [catch {exec tclsh $husgen size [file join $root tests cases spec nokit.tcl] $folder \
        -model [file join $work nosuch.tcl] 2>@1} message]
    list $status [string match "husgen: *nokit*" $message] [file exists $folder]
} -result {1 1 0}

# ------------------------------------------------------------------------------
# The whole sizing on a model of strings
# ------------------------------------------------------------------------------

# Strings of the 1/1 unit and of the mirror unit that the search tries, at
# every corner. The first test that asks builds it; a failed build fails every
# test that needs it.
set model {}
proc model {} {
    global model work
    if {![llength $model]} {
        husgen::model::build [file join $work model] \
            {-jobs 2 -lengths {} -ratios {} -series {1 2 3} -mirror {1 2 3 4 5 6}}
        set model [husgen::model::load [file join $work model model.tcl]]
    }
    return $model
}

set record {}
proc record {} {
    global record spec
    if {![llength $record]} {
        set record [husgen::sizing::size $spec [model]]
    }
    return $record
}

test sizing-spec-window "the 1 kHz specification is sized with the window open at the five corners" -body {
    set least [dict get [record] least]
    list [expr {[lindex $least 0] >= 0}] [expr {[lindex $least 1] in {tt ss ff tt_cold tt_hot}}]
} -result {1 1}

test sizing-spec-limits "the predicted figures after extraction meet every limit at the five corners" -body {
    husgen::sizing::misses $spec limits [dict filter [dict get [record] extracted] script {corner row} {
        expr {$corner in {tt ss ff tt_cold tt_hot}}
    }]
} -result {}

test sizing-spec-written "the sizes are written in the form the netlist writer reads, both sections equal" -body {
    set folder [file join $work written]
    file mkdir $folder
    husgen::sizing::write [record] $folder
    set sizes [husgen::sizes::load [file join $folder shaper.tcl]]
    list [dict get $sizes sections] [expr {[dict get $sizes section1] eq [dict get $sizes section2]}] \
        [dict exists $sizes ladder] [dict get $sizes bias_unit]
} -result {{1 2} 1 1 mirror_unit}

test sizing-spec-mismatch "MB takes the strings of the mismatch rule and the reference a quarter of its W/L" -body {
    set mismatch [dict get [record] mismatch]
    set sizes [dict get [record] sizes]
    set expected [husgen::sizing::mb_strings mirror_unit 2 [dict get [model] fits tt {mirror 1/16} n]]
    list [expr {[dict get $mismatch strings] == [dict get $expected strings]}] \
        [dict get $sizes section1 mb_parallel] [dict get $sizes section1 mb_series] \
        [format %.2f [husgen::sizes::reference_share $sizes 1]] \
        [expr {[dict get $sizes ref_series] * [dict get $sizes ref_parallel] >=
            [dict get $sizes section1 mb_series] * [dict get $sizes section1 mb_parallel]}]
} -result {1 4 2 0.25 1}

test sizing-spec-crossing-current "I_B holds the supply limit at the crossings (review L4)" -body {
    lmap corner {ss_cold ff_hot} {
        expr {[dict get [record] extracted $corner idd] * 1e9 <= [dict get $spec limits idd_na]}
    }
} -result {1 1}

test sizing-noise-step "a noise target just under the chosen figure at tt_hot takes more capacitance" -body {
    set sizes [dict get [record] sizes]
    set hot [dict get [record] extracted tt_hot vin_uvrms]
    set tight $spec
    dict set tight targets noise_uv [format %.1f [expr {$hot - 1}]]
    set result [husgen::sizing::choose_capacitors [model] $sizes $tight {tt ss ff tt_cold tt_hot}]
    set chosen [dict get $result sizes]
    set last [lindex [dict get $result attempts] end]
    list [expr {[dict get $chosen section1 c1_units] * [dict get $chosen section1 c2_units]
            > [dict get $sizes section1 c1_units] * [dict get $sizes section1 c2_units]}] \
        [expr {[dict get $last noise_uv] <= [dict get $tight targets noise_uv]}]
} -result {1 1}

test sizing-gm-leg "gm of M1 is its leg current over n U_T, with n at that current (review E1)" -body {
    set sizes [dict get [record] sizes]
    set point [husgen::sizing::operating_point [model] $sizes 0.6 tt]
    set values [husgen::sizing::section_values [model] $sizes $point 1 0]
    set leg [dict get $point legs 1]
    set section [dict get $sizes section1]
    set n [husgen::model::n_at [model] tt "string 1/[dict get $section m1_series]" \
        [expr {$leg / [dict get $section m1_parallel]}]]
    within [dict get $values gm1] [expr {$leg / ($n * [husgen::equations::thermal_voltage 27])}] 1e-9
} -result 1

test sizing-crossing-current-past "a supply limit just under the predicted current at ff_hot is refused (review L4)" -body {
    set idd [expr {[dict get [record] extracted ff_hot idd] * 1e9}]
    set limit [format %.3f [expr {$idd - 0.01}]]
    husgen::sizing::size [husgen::spec::load [spec_with low_supply [list limits [dict merge \
        [dict get $spec limits] [list idd_na $limit]] targets [dict merge [dict get $spec targets] \
        [list idd_na $limit]]]]] [model]
} -returnCodes error -match glob -result "husgen: */low_supply.tcl: I_B of * nA draws * nA at ff_hot, over limits idd_na of * nA (review L4)"

test sizing-closed-window "a VDD that closes the window is refused naming the corner and device" -body {
    husgen::sizing::size [husgen::spec::load [spec_with low_vdd {vdd 0.45}]] [model]
} -returnCodes error -match glob -result "husgen: */low_vdd.tcl: no sizing keeps the window open at *: * of section * is * mV under 4 U_T"

test sizing-gain-past-bound "a gain target that needs C1/C2 over 14 is refused" -body {
    husgen::sizing::size [husgen::spec::load [spec_with high_gain {targets {idd_na 6 fc_tolerance 0.15 gain_db -1 noise_uv 100 band_hz 3000}}]] [model]
} -returnCodes error -match glob -result "husgen: */high_gain.tcl: targets gain_db of -1 dB needs C1/C2 of *, over the start-up bound of 14 (review R10)"

# ------------------------------------------------------------------------------
# Sizing report
# ------------------------------------------------------------------------------

# A folder of the record, less the keys of drop, and a check of no corner.
proc report_folder {name drop} {
    set folder [file join $::work $name]
    file mkdir $folder
    set lines {}
    dict for {key value} [dict remove [record] {*}$drop] {
        lappend lines [list $key $value]
    }
    husgen::write_text [file join $folder sizing.tcl] [join $lines \n]\n
    husgen::write_text [file join $folder check.tcl] "# no corner\n"
    return $folder
}

test sizing-report-mismatch "the report gives the chosen MB strings, their gate and sigma" -body {
    set folder [report_folder report {}]
    exec tclsh [file join $root tools sizing_report.tcl] $folder [file join $folder sizing.md]
    set text [read_text [file join $folder sizing.md]]
    set mismatch [dict get [record] mismatch]
    string match [format "*MB has %d strings and %g um2 of gate, with a predicted sigma of f0_ratio of %.4f.*" \
        [dict get $mismatch strings] [dict get $mismatch area] [dict get $mismatch sigma]] $text
} -result 1

test sizing-report-no-mismatch "a record without the mismatch choice fails the report with one line and writes nothing" -body {
    set folder [report_folder report_old mismatch]
    set status [catch {exec tclsh [file join $root tools sizing_report.tcl] $folder [file join $folder sizing.md] 2>@1} message]
    set message [string trim [regsub {child process exited abnormally} $message {}]]
    list $status [llength [split $message \n]] [string match "sizing_report: *sizing.tcl has no mismatch choice of MB*" $message] \
        [file exists [file join $folder sizing.md]]
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

# The chosen sizes run on the size-check deck at tt and tt_hot: fc within
# 10 %, K within 0.5 dB and every level within 15 mV of the prediction.
test sizing-second-simulation "the prediction holds against the size-check deck at tt and tt_hot" -body {
    set folder [file join $work written]
    file mkdir $folder
    husgen::sizing::write [record] $folder
    set sizes [husgen::sizes::load [file join $folder shaper.tcl]]
    set simulated [husgen::benches::run_checks $sizes [file join $work check] {tt tt_hot} 0.6 2]
    puts [join [husgen::sizing::compare_text [record] $simulated] \n]
    husgen::sizing::compare [record] $simulated
} -result {}

cleanupTests

# ==============================================================================
# tune.test    Tune bench of the shaper, its search and Eq. 11
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch tune]
set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]
set deck   [husgen::benches::write_bench tune $ladder [file join $work bench]]
set text   [read_text $deck]

# 4 U_T at 27 C by hand, in mV
set limit_27 [expr {4e3 * 1.380649e-23 * 300.15 / 1.602176634e-19}]

# Octaves between the last trial that works and the last that fails on a
# side that is bisected, and the walk's steps on each side
set resolution [expr {double($husgen::benches::tune_walk) / 2 ** $husgen::benches::tune_steps}]
set walks [expr {round($husgen::benches::tune_bound / $husgen::benches::tune_walk)}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The value printed as "name = value", or empty when there is none.
proc figure {log name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]} {
        return $value
    }
    return ""
}

proc close_to {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance * abs($target)} {
        return 1
    }
    return "'$value' is not within [expr {100 * $tolerance}] % of $target"
}

proc within {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance} {
        return 1
    }
    return "'$value' is not within $tolerance of $target"
}

# 1 when value lies in [low, high], else a message.
proc between {value low high} {
    if {[string is double -strict $value] && $value >= $low && $value <= $high} {
        return 1
    }
    return "'$value' is not between $low and $high"
}

proc octaves {scale} {
    return [expr {log($scale) / log(2)}]
}

# Runs text as folder/name.sp in ngspice and returns its output whatever its
# exit.
proc run_deck {name text} {
    set folder [file join $::work runs $name]
    file mkdir $folder
    husgen::write_text [file join $folder $name.sp] $text
    catch {exec sh -c {cd "$1" && exec ngspice -b "$2.sp" > "$2.log" 2>&1} sh $folder $name}
    return [read_text [file join $folder $name.log]]
}

# ------------------------------------------------------------------------------
# Stand-in
# ------------------------------------------------------------------------------

# A stand-in for the shaper behind the bench's ports and probes: two equal
# bandpass sections of gm-C integrators from behavioural sources, Q of 0.3
# and a peak gain of gain r^power each, where r is the current drawn from
# IREF over its nominal. Every gm is r times that of f0 (Hz), so f0 follows
# IREF. The gm of a ratio under 1e-3 is held there, so that the operating
# point can start from no current. MB of the p half of section 1 keeps 4 U_T
# plus margin (mV), an expression of v(ratio), and every other string keeps
# more than 45 mV over 4 U_T.
set stand_in_q 0.3

proc stand_in {f0 margin power {gain 0.8}} {
    global stand_in_q limit_27 ladder
    set nominal [format %.6g [husgen::benches::shaper_reference $ladder]]
    set capacitance 1e-4
    set gm [format %.10g [expr {2 * acos(-1) * $f0 * $capacitance}]]
    set input [format %.10g [expr {$gain / $stand_in_q}]]
    set lines {}
    foreach index {1 2} {
        if {$index == 1} {
            set source "Bspp spp VSS V=v(VDD) - ([format %.10g $limit_27] + ($margin)) / 1000"
        } else {
            set source "Vspp spp VSS 0.45"
        }
        lappend lines ".subckt stand_in$index INP INN OUTP OUTN RATIO VDD VSS" \
            "Bbp VSS bp I=$gm * max(v(RATIO), 1e-3) * ($input * exp($power * ln(max(v(RATIO), 1e-3))) * (v(INP) - v(INN)) - v(lp) - v(bp) / $stand_in_q)" \
            "Cbp bp VSS $capacitance" \
            "Blp VSS lp I=$gm * max(v(RATIO), 1e-3) * v(bp)" \
            "Clp lp VSS $capacitance" \
            "Boutp OUTP VSS V=0.2 + v(bp) / 2" \
            "Boutn OUTN VSS V=0.2 - v(bp) / 2" \
            $source "Vspn spn VSS 0.45" \
            ".ends stand_in$index"
    }
    lappend lines ".subckt shaper INP INN OUTP OUTN VCM IREF PRE VDD VSS" \
        "Vvcm VCM VSS 0.3" "Vvg1 vg1 VSS 0.07" "Vvg2 vg2 VSS 0.01" \
        "Vsense VDD IREF 0" \
        "Bratio ratio VSS V=i(Vsense) / $nominal" \
        "Xsection1 INP INN out1p out1n ratio VDD VSS stand_in1" \
        "Xsection2 out1p out1n OUTP OUTN ratio VDD VSS stand_in2" \
        ".ends shaper"
    return $lines
}

# Runs the tune bench of the ladder sizes on a stand-in at tt 27 C and
# returns ngspice's output.
proc stand_in_run {name f0 margin power} {
    set lines [list "* $name" ".temp 27" ".param vdd=0.6 ptat=1" {*}[stand_in $f0 $margin $power] \
        {*}[husgen::benches::tune_bench $::ladder]]
    return [run_deck $name [join $lines \n]\n]
}

# Scales at which the cascade of the stand-in at f0 has its lower edge on the
# second point of the sweep and its upper edge on the last but one. The sweep
# runs from 1 Hz to 1 MHz at 25 points per decade (tune-fixed-steps), and
# each section is 1.5 dB down where Q^2 (x - 1/x)^2 = 10^0.15 - 1.
proc band_limits {f0} {
    set span [expr {sqrt(10 ** 0.15 - 1) / $::stand_in_q}]
    set x [expr {($span + sqrt($span ** 2 + 4)) / 2}]
    set step [expr {10 ** (1.0 / 25)}]
    return [list [expr {$step * $x / $f0}] [expr {1e6 / ($step * $x * $f0)}]]
}

# Trials of one side whose first failure lies at edge octaves from nominal:
# the steps of the walk up to it and the bisection, or the whole walk.
proc side_trials {edge} {
    set working [expr {int(floor(abs($edge) / $husgen::benches::tune_walk))}]
    if {$working >= $::walks} {
        return $::walks
    }
    return [expr {$working + 1 + $husgen::benches::tune_steps}]
}

# Greatest minus least peak of a stand-in of power over scales low to high (dB)
proc stand_in_spread {power low high} {
    return [expr {2 * 20 * abs($power) * log10(double($high) / $low)}]
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test tune-ptat "IREF is ptat times scale times its nominal, and ptat has no default" -body {
    set current [format %.6g [husgen::benches::shaper_reference $ladder]]
    list [regexp -all -line "^Iref iref 0 \\{ptat \\* scale \\* $current\\}\$" $text] \
        [llength [regexp -all -inline -nocase ptat $text]] \
        [regexp -all -line {^\.param scale=1$} $text] \
        [regexp -all -nocase -line {^\s*\.param\s.*ptat} $text]
} -result {1 1 1 0}

test tune-no-copies "the deck holds no models, cells or m=" -body {
    regexp -nocase -line {^\s*\.(lib|include|inc|subckt)\M|\sm\s*=} $text
} -result 0

test tune-sources "the devices are the ac bench's with the scaled reference" -body {
    regexp -all -inline -line {^[VIBX]\S* .*$} $text
} -result [list {Xdut inp inn outp outn vcm iref pre vdd 0 shaper} {Vdd vdd 0 {vdd}} {Vpre pre 0 0} \
    "Iref iref 0 {ptat * scale * [format %.6g [husgen::benches::shaper_reference $ladder]]}" \
    {Vip inp vcm dc 0 ac 0.5} {Vin inn vcm dc 0 ac 0.5 180} {Btemp temp 0 V={temper}}]

# Each side walks 10 steps of half an octave and bisects 4 times, so a run
# holds 29 trials at most. No loop runs on a condition.
test tune-fixed-steps "the search runs a fixed count of trials" -body {
    list [regexp -all -line {^\s*repeat 10$} $text] [regexp -all -line {^\s*repeat 4$} $text] \
        [regexp -all -line {^\s*foreach tune_side -1 1$} $text] \
        [regexp -all -nocase -line {^\s*(while|dowhile|goto|label)\M} $text] \
        [regexp -all -line {^\s*alterparam scale=\$tune_scale$} $text] \
        [regexp -all -line {^\s*ac dec 25 1 1meg$} $text]
} -result {1 1 1 0 3 3}

test tune-printed "the figures are printed once, under their names" -body {
    regexp -all -inline -line {^\s*print .*$} $text
} -result {{  print fc_min_hz fc_max_hz k_spread_db scale_min scale_max}}

# The margin is the ac bench's: every line between its op and its print.
test tune-margin-lines "each trial computes the V_SD margin with the ac bench's lines" -body {
    set bench [husgen::benches::shaper_ac $ladder]
    set margin [lrange $bench [lsearch -exact $bench op]+1 [lsearch -glob $bench "print idd_na *"]-1]
    set block [join $margin \n]
    list [llength $margin] [expr {[string first $block $text] >= 0}] \
        [regexp -all -line {^\s*set tune_margin = "\$&vsd_margin_mv"$} $text] \
        [regexp -all -line {^\s*if \$tune_margin ge 0 and } $text]
} -result {30 1 3 3}

test tune-check-corner "the standalone deck at tt_hot takes 85 C, the PTAT factor and the shaper" -body {
    set check [husgen::benches::tune_check $ladder tt_hot 0.6]
    list [regexp -line {^\.temp 85$} $check] [regexp -line {^\.param vdd=0\.6 ptat=1\.193237$} $check] \
        [regexp -line {^\.subckt shaper } $check] [regexp -line {^\* tune_tt_hot\.sp } $check]
} -result {1 1 1 1}

test tune-check-corner-unknown "an unknown corner is refused" -body {
    husgen::benches::tune_check $ladder hot 0.6
} -returnCodes error -match glob -result "husgen: unknown corner 'hot' *"

test tune-no-ladder "a sizing without a ladder has no tune bench" -body {
    husgen::benches::tune [husgen::sizes::load [file join $root specs section_plain.tcl]]
} -returnCodes error -match glob -result "husgen: */section_plain.tcl: no ladder"

# An ac bench whose lines lose their order, here without its reference, must
# stop the tune bench rather than give it a deck without IREF.
# ------------------------------------------------------------------------------
# Search on stand-ins
# ------------------------------------------------------------------------------

# Margin +0.1 mV at every scale: both walks reach their bounds, which count
# as the extremes. K rises 2 dB per decade of IREF, 12.04 dB over the 1024
# between bounds.
test tune-stand-in-bounds "a shaper that works everywhere reaches both bounds" -body {
    set log [stand_in_run bounds 1000 0.1 0.1]
    set low [expr {2.0 ** -$husgen::benches::tune_bound}]
    set high [expr {2.0 ** $husgen::benches::tune_bound}]
    list [regexp -line {^Error} $log] \
        [close_to [figure $log scale_min] $low 1e-5] [close_to [figure $log scale_max] $high 1e-5] \
        [close_to [figure $log fc_min_hz] [expr {1000 * $low}] 0.005] \
        [close_to [figure $log fc_max_hz] [expr {1000 * $high}] 0.005] \
        [within [figure $log k_spread_db] [stand_in_spread 0.1 $low $high] 0.05] \
        [expr {[regexp -all {Reset re-loads} $log] == 1 + 2 * $::walks}]
} -result {0 1 1 1 1 1 1}

# The same with -0.1 mV from IREF times 4.5 to 7 only, where the walk's step
# at 2.5 octaves fails: the upper side ends under 4.5 although the bound
# works, and no trial past the hole counts towards K.
test tune-stand-in-hole "a hole in the range ends the walk at its lower end" -body {
    set log [stand_in_run hole 1000 "v(ratio) >= 4.5 && v(ratio) <= 7 ? -0.1 : 0.1" 0.1]
    set low [expr {2.0 ** -$husgen::benches::tune_bound}]
    set high [figure $log scale_max]
    set hole [octaves 4.5]
    list [regexp -line {^Error} $log] [close_to [figure $log scale_min] $low 1e-5] \
        [between [octaves $high] [expr {$hole - $::resolution - 1e-6}] $hole] \
        [close_to [figure $log fc_max_hz] [expr {1000 * $high}] 0.005] \
        [within [figure $log k_spread_db] [stand_in_spread 0.1 $low $high] 0.05] \
        [expr {[regexp -all {Reset re-loads} $log] == 1 + $::walks + [side_trials $hole]}]
} -result {0 1 1 1 1 1}

test tune-stand-in-nominal "a margin of -0.1 mV at nominal fails the run and prints no figure" -body {
    set log [stand_in_run nominal 1000 -0.1 0.1]
    list [regexp -line {^Error: tune: the shaper does not work at the nominal IREF \(V_SD margin -0\.\d+ mV\)$} $log] \
        [lmap name {fc_min_hz fc_max_hz k_spread_db scale_min scale_max} {figure $log $name}]
} -result {1 {{} {} {} {} {}}}

# Section 1's MB keeps +0.1 mV from IREF times 0.11 up and -0.1 mV under it,
# so the lower extreme is the last trial at or over 0.11, and an upper edge of
# 50.7 kHz times the scale leaves the sweep's last step at 18. K falls with
# IREF here.
test tune-stand-in-margin-low "the margin ends the lower side and the band the upper side" -body {
    set log [stand_in_run margin_low 20000 "v(ratio) >= 0.11 ? 0.1 : -0.1" -0.1]
    set edge [lindex [band_limits 20000] 1]
    set threshold [octaves 0.11]
    set low [figure $log scale_min]
    set high [figure $log scale_max]
    list [regexp -line {^Error} $log] \
        [between [octaves $low] $threshold [expr {$threshold + $::resolution + 1e-6}]] \
        [between [octaves $high] [expr {[octaves $edge] - $::resolution - 1e-6}] [octaves $edge]] \
        [close_to [figure $log fc_min_hz] [expr {20000 * $low}] 0.005] \
        [close_to [figure $log fc_max_hz] [expr {20000 * $high}] 0.005] \
        [within [figure $log k_spread_db] [stand_in_spread -0.1 $low $high] 0.05] \
        [expr {[regexp -all {Reset re-loads} $log] == 1 + [side_trials $threshold] + [side_trials [octaves $edge]]}]
} -result {0 1 1 1 1 1 1}

# Mirror of the case before: a lower edge of 19.7 Hz times the scale leaves
# the sweep's first step at 0.0557, and the margin turns to -0.1 mV over IREF
# times 9.
test tune-stand-in-margin-high "the band ends the lower side and the margin the upper side" -body {
    set log [stand_in_run margin_high 50 "v(ratio) <= 9 ? 0.1 : -0.1" 0.1]
    set edge [lindex [band_limits 50] 0]
    set threshold [octaves 9]
    set low [figure $log scale_min]
    set high [figure $log scale_max]
    list [regexp -line {^Error} $log] \
        [between [octaves $low] [octaves $edge] [expr {[octaves $edge] + $::resolution + 1e-6}]] \
        [between [octaves $high] [expr {$threshold - $::resolution - 1e-6}] $threshold] \
        [close_to [figure $log fc_min_hz] [expr {50 * $low}] 0.005] \
        [close_to [figure $log fc_max_hz] [expr {50 * $high}] 0.005] \
        [within [figure $log k_spread_db] [stand_in_spread 0.1 $low $high] 0.05] \
        [expr {[regexp -all {Reset re-loads} $log] == 1 + [side_trials [octaves $edge]] + [side_trials $threshold]}]
} -result {0 1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Shaper at tt
# ------------------------------------------------------------------------------

proc shaper_sizes {} {
    return [husgen::sizes::load [file join $::root build size shaper.tcl]]
}

set tune_names {fc_min_hz fc_max_hz k_spread_db scale_min scale_max}

# The tune bench of the flow's sizes at tt, run once.
unset -nocomplain tune_search
proc tune_search {} {
    global tune_search
    if {![info exists tune_search]} {
        set text [husgen::benches::tune_check [shaper_sizes] tt 0.6]
        set tune_search [husgen::benches::simulate [file join $::work tt] tune_tt $text $::tune_names]
        puts "tune.test: tune bench at tt: $tune_search"
    }
    return $tune_search
}

# The bench's own trial lines at each of octaves on the flow's sizes at tt,
# with the drain current of every MB string of the p halves after the
# operating point of the trial at leg_octave. Returns the figures works_N,
# margin_N, fc_N and peak_N of the Nth trial and leg1 and leg2 in A.
unset -nocomplain tune_trials
proc tune_trials {octaves leg_octave} {
    global tune_trials
    set key [list $octaves $leg_octave]
    if {[info exists tune_trials($key)]} {
        return $tune_trials($key)
    }
    set sizes [shaper_sizes]
    lassign [husgen::benches::tune_parts $sizes] devices margin
    set trial [husgen::benches::tune_trial $margin]
    set legs {}
    foreach index [dict get $sizes sections] {
        set sum "let leg$index = 0"
        lappend legs $sum
        for {set string 1} {$string <= [dict get $sizes section$index mb_parallel]} {incr string} {
            lappend legs "let leg$index = leg$index + abs(@m.xdut.xsection$index.xmbp_${string}_01.xm0.msky130_fd_pr__pfet_01v8_lvt\[id\])"
        }
        lappend legs "print leg$index"
    }
    set lines [list {*}[husgen::benches::header "trials_tt.sp    tune trials at tt" tt 0.6] \
        [husgen::netlist::shaper_file $sizes] {*}$devices "" ".control" "set num_threads=1" \
        "set tune_top = -1e9" "set tune_bottom = 1e9" "set tune_fc = 0"]
    set names {}
    set index 0
    foreach octave $octaves {
        incr index
        set lines_of_trial $trial
        if {$octave == $leg_octave} {
            set at [lsearch -exact $lines_of_trial op]
            set lines_of_trial [linsert $lines_of_trial $at+1 {*}$legs]
            lappend names leg1 leg2
        }
        lappend lines "set tune_trial = $octave" {*}$lines_of_trial \
            "let works_$index = \$tune_works" "let margin_$index = \$tune_margin" \
            "let fc_$index = \$tune_fc" "let peak_$index = tune_peak" \
            "print works_$index margin_$index fc_$index peak_$index"
        lappend names works_$index margin_$index fc_$index peak_$index
    }
    lappend lines ".endc" "" ".end"
    set tune_trials($key) [husgen::benches::simulate [file join $::work tt] trials \
        [join $lines \n]\n $names]
    return $tune_trials($key)
}

test tune-tt-figures "the bench at tt prints every figure, with nominal between the extremes" -body {
    set figures [tune_search]
    dict with figures {
        list [expr {$scale_min > 0 && $scale_min < 1 && $scale_max > 1}] \
            [expr {$fc_min_hz < $fc_max_hz}] [expr {$k_spread_db >= 0}]
    }
} -result {1 1 1}

# Each bisected side ends one resolution step from a trial that failed, so
# the trials just past the extremes found must fail and those at them work.
test tune-tt-search "the extremes at tt work and the trials one step past them don't" -body {
    set figures [tune_search]
    set low [octaves [dict get $figures scale_min]]
    set high [octaves [dict get $figures scale_max]]
    set octaves [list [format %.6f $low] [format %.6f $high]]
    set expected {1 1}
    foreach {side value} [list -1 $low 1 $high] {
        if {abs($value) < $husgen::benches::tune_bound - 1e-6} {
            lappend octaves [format %.6f [expr {$value + $side * $::resolution}]]
            lappend expected 0
        }
    }
    set trials [tune_trials $octaves none]
    set works [lmap position [lsearch -all $octaves *] {
        expr {int([dict get $trials works_[expr {$position + 1}]])}
    }]
    puts "tune.test: trials at tt at octaves $octaves: works $works, margins\
        [lmap position [lsearch -all $octaves *] {dict get $trials margin_[expr {$position + 1}]}] mV"
    list [expr {[llength $octaves] > 2}] [expr {$works eq $expected}] \
        [close_to [dict get $trials fc_1] [dict get $figures fc_min_hz] 1e-4] \
        [close_to [dict get $trials fc_2] [dict get $figures fc_max_hz] 1e-4]
} -result {1 1 1 1}

# The trial's sweep of 25 points per decade against the ac bench's 100 at
# nominal IREF.
test tune-tt-sweep "fc and K of the nominal trial at tt match the ac bench" -body {
    set sizes [shaper_sizes]
    set bench [lrange [split [husgen::benches::ac $sizes] \n] 3 end]
    set text [join [list {*}[husgen::benches::header "ac_tt.sp    ac bench at tt" tt 0.6] \
        [husgen::netlist::shaper_file $sizes] {*}$bench] \n]
    set ac [husgen::benches::simulate [file join $work tt] ac_tt $text {fc_hz k_db}]
    set trials [tune_trials {0 2} 2]
    puts "tune.test: nominal at tt: fc [dict get $trials fc_1] Hz and K [dict get $trials peak_1] dB\
        in the trial, [dict get $ac fc_hz] Hz and [dict get $ac k_db] dB in the ac bench"
    list [close_to [dict get $trials fc_1] [dict get $ac fc_hz] 0.005] \
        [within [dict get $trials peak_1] [dict get $ac k_db] 0.02]
} -result {1 1}

# Eq. 11 at four times the nominal IREF at tt: gm of Eq. 12 from each
# section's leg and n of its M1 and M2 strings at that current in the flow's
# model, the geometric mean of the two for the section, and C1 and C2 of the
# MiM units at nominal capacitance. The two sections' f0 lie within a few %,
# so the cascade's fc is taken as their geometric mean. The trial must agree
# within 5 %, which half or twice the current, or a C1 or C2 off by a factor
# of 2, would break.
test tune-tt-eq11 "fc at four times IREF at tt matches Eq. 11" -body {
    set sizes [shaper_sizes]
    set trials [tune_trials {0 2} 2]
    set model [husgen::model::load [file join $root build model model.tcl]]
    set unit [husgen::sizing::unit_capacitance tt]
    set f0s {}
    foreach index [dict get $sizes sections] {
        set values [dict get $sizes section$index]
        set leg [dict get $trials leg$index]
        set product 1.0
        foreach device {m1 m2} {
            set size [dict get $values ${device}_parallel]/[dict get $values ${device}_series]
            set n [husgen::model::string_n $model tt $size $leg]
            set product [expr {$product * [husgen::equations::gm $leg $n 27]}]
        }
        set section [husgen::equations::section [expr {sqrt($product)}] \
            [expr {[dict get $values c1_units] * $unit}] [expr {[dict get $values c2_units] * $unit}]]
        lappend f0s [dict get $section f0]
    }
    set fc [expr {sqrt([lindex $f0s 0] * [lindex $f0s 1])}]
    puts [format "tune.test: IREF times 4 at tt: fc %.1f Hz in the trial, %.1f Hz by Eq. 11 (f0 %.1f and %.1f Hz, legs %.4g and %.4g A); nominal fc %.1f Hz" \
        [dict get $trials fc_2] $fc {*}$f0s [dict get $trials leg1] [dict get $trials leg2] [dict get $trials fc_1]]
    list [expr {int([dict get $trials works_2])}] [close_to [dict get $trials fc_2] $fc 0.05]
} -result {1 1}

cleanupTests

# ==============================================================================
# equations.test    The single-branch paper's equations and Eq. 11 on ngspice
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work [scratch equations]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc within {value target fraction} {
    if {[string is double -strict $value] && abs($value - $target) <= $fraction * abs($target)} {
        return 1
    }
    return "'$value' is not within [expr {100 * $fraction}] % of $target"
}

# U_T at 27 C by hand: 8.617333e-5 V/K times 300.15 K.
set ut27 0.0258649

# ------------------------------------------------------------------------------
# The paper's own numbers
# ------------------------------------------------------------------------------

# Eq. 6 by hand at 27 C: 0.025 + 0.0258649 (8 + 1.6 ln(0.1 / 0.23))
# = 0.025 + 0.0258649 (8 - 1.33266) = 0.19745 V.
test equations-eq6-paper "Eq. 6 gives about 0.2 V at 0.1 nA" -body {
    set vdd [husgen::equations::vdd_eq6 0.025 0.1e-9 230e-12 1.6 27]
    list [within $vdd 0.19745 1e-4] [within $vdd 0.2 0.02]
} -result {1 1}

# Eq. 1 by hand: 2e-9 / (4 x 1000 x 10^5.5) and 2e-9 / (4 x 1000 x 10^4.7).
test equations-eq1-paper "Eq. 1 gives the paper's 1.58e-18 J and 9.98e-18 J" -body {
    list [format %.3g [husgen::equations::fom 2e-9 4 1000 55]] \
        [format %.3g [husgen::equations::fom 2e-9 4 1000 47]]
} -result {1.58e-18 9.98e-18}

# DR taken as an amplitude ratio would give 8.9e-16 J at 55 dB.
test equations-eq1-power-ratio "Eq. 1 takes DR in dB as a power ratio" -body {
    expr {[husgen::equations::fom 1 1 1 20] == 0.01}
} -result 1

# I_D0 exp(4 / n) by hand: 230 pA x exp(2.5) = 230 pA x 12.1825 = 2.802 nA.
test equations-crossing-paper "Eq. 6 and Eq. 8 cross at about 2.8 nA" -body {
    set crossing [husgen::equations::crossing 230e-12 1.6]
    set eq6 [husgen::equations::vdd_eq6 0.025 $crossing 230e-12 1.6 27]
    set eq8 [husgen::equations::vdd_eq8 0.025 $crossing 230e-12 1.6 27]
    list [within $crossing 2.802e-9 1e-3] [within $eq8 $eq6 1e-9]
} -result {1 1}

# Under the crossing Eq. 6 is the greater, over it Eq. 8: the least VDD
# takes the greater in both orders.
test equations-vdd-min-orders "the least VDD is the greater bound on either side" -body {
    set below [husgen::equations::vdd_min 0.025 1e-9 230e-12 1.6 27]
    set above [husgen::equations::vdd_min 0.025 8e-9 230e-12 1.6 27]
    list [lindex $below 1] [within [lindex $below 0] \
            [husgen::equations::vdd_eq6 0.025 1e-9 230e-12 1.6 27] 1e-12] \
        [lindex $above 1] [within [lindex $above 0] \
            [husgen::equations::vdd_eq8 0.025 8e-9 230e-12 1.6 27] 1e-12]
} -result {eq6 1 eq8 1}

# At 8 nA by hand: 0.025 + 2 x 0.0258649 (2 + 1.6 ln(8 / 0.23)) = 0.42221 V.
test equations-eq8-form "Eq. 8 is 2 V_SG + V_SDsat" -body {
    within [husgen::equations::vdd_eq8 0.025 8e-9 230e-12 1.6 27] 0.42221 1e-4
} -result 1

# Design review R4: the printed form lies 6 U_T under Eq. 6 at every current.
test equations-eq8-printed "Eq. 8 as printed never binds" -body {
    lmap current {0.1e-9 3e-9 10e-9} {
        set printed [expr {0.025 + $ut27 * (2 + 1.6 * log($current / 230e-12))}]
        within [expr {[husgen::equations::vdd_eq6 0.025 $current 230e-12 1.6 27] - $printed}] \
            [expr {6 * $ut27}] 1e-4
    }
} -result {1 1 1}

# gm by hand: 1 nA / (1.6 x 25.8649 mV) = 24.164 nS. f0 with floating
# capacitors: 24.164 nS / (2 pi x 2 x sqrt(6 pF x 0.6 pF)) = 1013.5 Hz.
# Q = 1.8974 / 6.6 = 0.28748, K = 6 / 6.6 = -0.828 dB.
test equations-eq11-paper "the paper's C1 = 10 C2 = 6 pF gives about 1 kHz" -body {
    set gm [husgen::equations::gm 1e-9 1.6 27]
    set section [husgen::equations::section $gm 6e-12 0.6e-12]
    list [within $gm 24.164e-9 1e-4] [within [dict get $section f0] 1013.5 1e-4] \
        [within [dict get $section f0] 1000 0.02] [format %.3f [dict get $section q]] \
        [format %.2f [dict get $section k_db]]
} -result {1 1 1 0.287 -0.83}

test equations-eq11-grounded "grounded capacitors give twice the f0 of floating ones" -body {
    set gm [husgen::equations::gm 1e-9 1.6 27]
    set floating [husgen::equations::section $gm 6e-12 0.6e-12 floating]
    set grounded [husgen::equations::section $gm 6e-12 0.6e-12 grounded]
    list [within [dict get $grounded f0] [expr {2 * [dict get $floating f0]}] 1e-12] \
        [expr {[dict get $grounded q] == [dict get $floating q]}] \
        [expr {[dict get $grounded k] == [dict get $floating k]}]
} -result {1 1 1}

test equations-gm-temperature "gm falls as U_T rises" -body {
    set cold [husgen::equations::gm 1e-9 1.5 -20]
    set hot [husgen::equations::gm 1e-9 1.5 85]
    within [expr {$cold / $hot}] [expr {358.15 / 253.15}] 1e-9
} -result 1

# ------------------------------------------------------------------------------
# Cascade and band
# ------------------------------------------------------------------------------

# One section is 3 dB down at f0 / Q apart, with edges whose product is f0^2.
test equations-band-one "one section's band is f0 / Q wide" -body {
    lassign [husgen::equations::band 1000 0.28748 1] low high
    list [within [expr {$high - $low}] [expr {1000 / 0.28748}] 1e-9] \
        [within [expr {$low * $high}] 1e6 1e-9]
} -result {1 1}

# Two sections: the cascade's power gain at each edge is one half, from the
# second-order gain 1 / (1 + Q^2 (x - 1/x)^2) of each section.
test equations-band-two "two sections are 3 dB down at the cascade's edges" -body {
    lassign [husgen::equations::band 1013.5 0.28748 2] low high
    lmap edge [list $low $high] {
        set x [expr {$edge / 1013.5}]
        within [expr {pow(1 / (1 + pow(0.28748 * ($x - 1 / $x), 2)), 2)}] 0.5 1e-9
    }
} -result {1 1}

# The paper's sections by hand: K^2 = -1.656 dB and a band of 386.8 Hz to
# 2655.6 Hz around 1013.5 Hz. The paper measured 420 Hz to 2.55 kHz and
# -2.63 dB on its fourth-order filter (Table 1).
test equations-cascade-paper "two of the paper's sections" -body {
    set gm [husgen::equations::gm 1e-9 1.6 27]
    set cascade [husgen::equations::cascade [husgen::equations::section $gm 6e-12 0.6e-12] 2]
    list [within [dict get $cascade fc] 1013.5 1e-4] [format %.3f [dict get $cascade k_db]] \
        [within [dict get $cascade low] 386.76 1e-4] [within [dict get $cascade high] 2655.6 1e-4]
} -result {1 -1.656 1 1}

test equations-cascade-narrower "the cascade's band is inside one section's" -body {
    lassign [husgen::equations::band 1000 0.3 1] low1 high1
    lassign [husgen::equations::band 1000 0.3 2] low2 high2
    list [expr {$low2 > $low1}] [expr {$high2 < $high1}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Capacitor ratio and the inverse of Eq. 11
# ------------------------------------------------------------------------------

test equations-ratio-paper "Q of the paper's sections gives C1/C2 = 10" -body {
    within [husgen::equations::ratio [expr {sqrt(10) / 11}]] 10 1e-9
} -result 1

test equations-ratio-half "Q of 0.5 gives C1 = C2" -body {
    husgen::equations::ratio 0.5
} -result 1.0

test equations-ratio-over "Q just over 0.5 is refused" -body {
    husgen::equations::ratio 0.5000001
} -returnCodes error -result "husgen: a Q of 0.5000001 is over 0.5, the most that a single-branch section gives"

test equations-capacitors-round-trip "the capacitors for f0 and Q give f0 and Q back" -body {
    set gm [husgen::equations::gm 0.79e-9 1.7 27]
    lassign [husgen::equations::capacitors $gm 1000 0.25] c1 c2
    set section [husgen::equations::section $gm $c1 $c2]
    list [within [dict get $section f0] 1000 1e-9] [within [dict get $section q] 0.25 1e-9] \
        [expr {$c1 > $c2}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test equations-current-zero "a zero current is refused" -body {
    husgen::equations::gm 0 1.6 27
} -returnCodes error -result "husgen: I_B of '0' is not a positive number"

test equations-current-negative "a negative current is refused" -body {
    husgen::equations::vdd_eq6 0.025 -1e-9 230e-12 1.6 27
} -returnCodes error -result "husgen: I_B of '-1e-9' is not a positive number"

test equations-current-least "the least positive current is taken" -body {
    string is double -strict [husgen::equations::gm 1e-300 1.6 27]
} -result 1

test equations-id0-zero "a zero I_D0 is refused" -body {
    husgen::equations::crossing 0 1.6
} -returnCodes error -result "husgen: I_D0 of '0' is not a positive number"

test equations-c1-zero "a zero C1 is refused" -body {
    husgen::equations::section 2e-8 0 0.6e-12
} -returnCodes error -result "husgen: C1 of '0' is not a positive number"

test equations-c2-negative "a negative C2 is refused" -body {
    husgen::equations::section 2e-8 6e-12 -0.6e-12
} -returnCodes error -result "husgen: C2 of '-0.6e-12' is not a positive number"

test equations-missing "a missing value is refused" -body {
    husgen::equations::section 2e-8 "" 0.6e-12
} -returnCodes error -result "husgen: C1 of '' is not a positive number"

test equations-garbled "a garbled value is refused" -body {
    husgen::equations::gm 1e-9x 1.6 27
} -returnCodes error -result "husgen: I_B of '1e-9x' is not a positive number"

test equations-nan "a value that is not a number is refused" -body {
    husgen::equations::gm NaN 1.6 27
} -returnCodes error -result "husgen: I_B of 'NaN' is not a positive number"

test equations-infinite "an infinite value is refused" -body {
    husgen::equations::section 2e-8 Inf 0.6e-12
} -returnCodes error -result "husgen: C1 of 'Inf' is not a positive number"

test equations-capacitor-kind "a capacitor that is neither floating nor grounded is refused" -body {
    husgen::equations::section 2e-8 6e-12 0.6e-12 stacked
} -returnCodes error -result "husgen: capacitors 'stacked' are neither floating nor grounded"

test equations-absolute-zero "a temperature at absolute zero is refused" -body {
    husgen::equations::thermal_voltage -273.15
} -returnCodes error -result "husgen: temperature of -273.15 C is not above absolute zero"

test equations-just-above-zero "a temperature just above absolute zero is taken" -body {
    expr {[husgen::equations::thermal_voltage -273.14] > 0}
} -result 1

test equations-swing-zero "a swing of zero is taken" -body {
    within [husgen::equations::vdd_eq6 0 1e-9 230e-12 1.6 27] \
        [expr {[husgen::equations::vdd_eq6 0.025 1e-9 230e-12 1.6 27] - 0.025}] 1e-12
} -result 1

test equations-swing-negative "a negative swing is refused" -body {
    husgen::equations::vdd_eq8 -0.001 1e-9 230e-12 1.6 27
} -returnCodes error -result "husgen: V_inpp of '-0.001' is not a swing of zero or more"

test equations-order "an order of zero is refused and one is taken" -body {
    list [catch {husgen::equations::fom 2e-9 0 1000 55} message] $message \
        [expr {[husgen::equations::fom 2e-9 1 1000 55] > 0}]
} -result {1 {husgen: order of '0' is not a whole order} 1}

test equations-dr-garbled "a garbled DR is refused" -body {
    husgen::equations::fom 2e-9 4 1000 55dB
} -returnCodes error -result "husgen: DR of '55dB' is not a number"

test equations-count "a cascade of no sections is refused and one is taken" -body {
    list [catch {husgen::equations::band 1000 0.3 0} message] $message \
        [llength [husgen::equations::band 1000 0.3 1]]
} -result {1 {husgen: a cascade of '0' sections is not a whole count} 2}

test equations-cascade-missing "a section without K is refused" -body {
    husgen::equations::cascade {f0 1000 q 0.3} 2
} -returnCodes error -result "husgen: the section has no k"

# ------------------------------------------------------------------------------
# Eq. 11 against ngspice
# ------------------------------------------------------------------------------

# Section 1 of the plain sizes at tt, 27 C on its schematic netlist, with the
# MiM unit's capacitance and n of M1 at the section's leg current, each from
# a simulation of its own. The first test that asks runs them; a failed run
# fails every test that needs it.
set sizes [husgen::sizes::load [file join $root specs section_plain.tcl]]
set comparison {}

proc comparison {} {
    global comparison sizes work
    if {[dict size $comparison]} {
        return $comparison
    }
    set values [husgen::sizes::section $sizes 1]
    foreach key {series parallel} {
        if {[dict get $values m1_$key] != [dict get $values m2_$key]} {
            error "Eq. 11 takes gm1 = gm2, so M1 and M2 must be one size"
        }
    }
    set size [dict get $values m1_parallel]/[dict get $values m1_series]
    set unit [dict get [husgen::benches::simulate $work mim_unit \
        [husgen::benches::unit_capacitance tt] c_unit] c_unit]
    set bench [husgen::benches::simulate $work section1 \
        [husgen::benches::standalone $sizes 1 tt 0.6] {idd_na k_db f0_hz q}]
    husgen::model::build [file join $work model] \
        [list -corners tt -lengths {} -ratios {} -series [dict get $values m1_series]]
    set model [husgen::model::load [file join $work model model.tcl]]

    # Vdd of the bench carries the two legs of the section alone.
    set leg [expr {[dict get $bench idd_na] * 1e-9 / 2}]
    set n [husgen::model::string_n $model tt $size $leg]
    set gm [husgen::equations::gm $leg $n 27]
    set c1 [expr {[dict get $values c1_units] * $unit}]
    set c2 [expr {[dict get $values c2_units] * $unit}]
    set section [husgen::equations::section $gm $c1 $c2]
    set comparison [dict create unit $unit leg $leg n $n gm $gm c1 $c1 c2 $c2 \
        bench $bench section $section]

    # The fitted n of the model table, for the report only.
    set fitted [dict get $model fits tt "string 1/[dict get $values m1_series]" n]
    set with_fitted [husgen::equations::section [husgen::equations::gm $leg $fitted 27] $c1 $c2]
    puts [format "equations.test: section 1, tt 27 C: f0 %.1f Hz simulated, %.1f Hz by Eq. 11;\
        Q %.4f and %.4f; K %.3f dB and %.3f dB; leg %.4g A, n %.4f at the leg; MiM unit %.4g F;\
        the fitted n of %.4f gives f0 %.1f Hz" \
        [dict get $bench f0_hz] [dict get $section f0] [dict get $bench q] [dict get $section q] \
        [dict get $bench k_db] [dict get $section k_db] $leg $n $unit $fitted \
        [dict get $with_fitted f0]]
    return $comparison
}

# 2 fF/um2 x (10 + 0.15 um)^2 by hand from the kit's nominal MiM parameters
# (area capacitance and the drawn-to-real width offset) is 206.05 fF.
test equations-mim-unit "the MiM unit's capacitance is the kit's hand figure" -body {
    within [dict get [comparison] unit] 206.045e-15 1e-3
} -result 1

test equations-eq11-f0 "ngspice's f0 of one section is within 10 % of Eq. 11" -body {
    within [dict get [comparison] bench f0_hz] [dict get [comparison] section f0] 0.1
} -result 1

test equations-eq11-q "ngspice's Q from the -3 dB band is within 10 % of Eq. 11" -body {
    within [dict get [comparison] bench q] [dict get [comparison] section q] 0.1
} -result 1

test equations-eq11-k "ngspice's peak gain is within 10 % of K of Eq. 11" -body {
    within [expr {pow(10, [dict get [comparison] bench k_db] / 20)}] \
        [dict get [comparison] section k] 0.1
} -result 1

# "Efficient Design of CMOS Bi-Quad BPF and Performance Evaluation Using MLP
# Neural Network for Bio-Medical Applications", Section 3: omega = Gm C1/C2
# and Q = sqrt(C1/C2), with Gm = I_b / (n U_T) of its Eq. 1. The first is not
# a frequency by its units; read in SI units it gives 3e-8 Hz for this
# section. The second gives 3.16, over the 0.5 that a section of real poles
# can reach. Each must stay more than 10 % from the simulation.
test equations-simple-f0 "the simplified f0 form disagrees with ngspice" -body {
    set figures [comparison]
    set simple [expr {[dict get $figures gm] * [dict get $figures c1] / [dict get $figures c2] \
        / (2 * acos(-1))}]
    set ratio [expr {$simple / [dict get $figures bench f0_hz]}]
    puts [format "equations.test: omega = Gm C1/C2 gives %.3g Hz, %.3g times the simulated f0" \
        $simple $ratio]
    expr {abs($ratio - 1) > 0.1}
} -result 1

test equations-simple-q "the simplified Q form disagrees with ngspice" -body {
    set figures [comparison]
    set simple [expr {sqrt([dict get $figures c1] / [dict get $figures c2])}]
    set ratio [expr {$simple / [dict get $figures bench q]}]
    puts [format "equations.test: Q = sqrt(C1/C2) gives %.3f, %.2f times the simulated Q" \
        $simple $ratio]
    expr {abs($ratio - 1) > 0.1}
} -result 1

cleanupTests

# ==============================================================================
# equations.tcl    Design equations of the single-branch paper
# ==============================================================================
#
# The equations of "A 0.5-V, 2-nW, 55-dB DR, fourth-order bandpass filter
# using single branch biquads": gm of Eq. 12, f0, Q and K of Eq. 11, the
# supply bounds of Eq. 6 and Eq. 8, and the figure of merit of Eq. 1.
# Currents in A, capacitances in F, voltages in V, temperatures in C.

namespace eval husgen::equations {
    variable boltzmann  8.617333262e-5  ;# k/q (V/K)
    variable q_max      0.5             ;# largest Q of a section of real poles

    # Each half of the differential section sees twice a floating capacitor
    # between the two halves, and the capacitor itself when it is grounded.
    variable factors {floating 2 grounded 1}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# Refuses a value that is not a finite number above zero, naming it.
proc husgen::equations::positive {name value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0 && $value < 1e300}} inside]
            || !$inside} {
        error "husgen: $name of '$value' is not a positive number"
    }
    return $value
}

proc husgen::equations::number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} inside]
            || !$inside} {
        error "husgen: $name of '$value' is not a number"
    }
    return $value
}

proc husgen::equations::factor {capacitors} {
    variable factors
    if {![dict exists $factors $capacitors]} {
        error "husgen: capacitors '$capacitors' are neither floating nor grounded"
    }
    return [dict get $factors $capacitors]
}

# ------------------------------------------------------------------------------
# Device
# ------------------------------------------------------------------------------

proc husgen::equations::thermal_voltage {temp} {
    variable boltzmann
    number temperature $temp
    if {$temp <= -273.15} {
        error "husgen: temperature of $temp C is not above absolute zero"
    }
    return [expr {$boltzmann * ($temp + 273.15)}]
}

# Eq. 12: the transconductance of each device of a half, I_B / (n U_T).
proc husgen::equations::gm {current n temp} {
    positive I_B $current
    positive n $n
    return [expr {$current / ($n * [thermal_voltage $temp])}]
}

# ------------------------------------------------------------------------------
# Section and cascade
# ------------------------------------------------------------------------------

# Eq. 11 for gm1 = gm2 = gm, as a dict of f0 (Hz), q, k and k_db.
proc husgen::equations::section {gm c1 c2 {capacitors floating}} {
    positive gm $gm
    positive C1 $c1
    positive C2 $c2
    set factor [factor $capacitors]
    set pi [expr {acos(-1)}]
    set k [expr {$c1 / ($c1 + $c2)}]
    return [dict create \
        f0 [expr {$gm / (2 * $pi * $factor * sqrt($c1 * $c2))}] \
        q [expr {sqrt($c1 * $c2) / ($c1 + $c2)}] \
        k $k k_db [expr {20 * log10($k)}]]
}

# C1/C2 for a Q of at most 0.5. Of the two ratios that give it, the one of
# C1 over C2 above 1 keeps K above one half.
proc husgen::equations::ratio {q} {
    variable q_max
    positive Q $q
    if {$q > $q_max} {
        error "husgen: a Q of $q is over $q_max, the most that a single-branch section gives"
    }
    return [expr {(1 - 2 * $q * $q + sqrt(max(0.0, 1 - 4 * $q * $q))) / (2 * $q * $q)}]
}

# C1 and C2 that give f0 and Q at gm, the inverse of section.
proc husgen::equations::capacitors {gm f0 q {capacitors floating}} {
    positive gm $gm
    positive f0 $f0
    set factor [factor $capacitors]
    set ratio [ratio $q]
    set pi [expr {acos(-1)}]
    set c2 [expr {$gm / (2 * $pi * $factor * $f0 * sqrt($ratio))}]
    return [list [expr {$ratio * $c2}] $c2]
}

# Edges of the band where a cascade of count equal sections falls 3 dB under
# its peak. Each section's power gain is 1 / (1 + Q^2 (x - 1/x)^2) at
# x = f / f0, so the cascade is 3 dB down where (x - 1/x)^2 Q^2 = 2^(1/count) - 1.
proc husgen::equations::band {f0 q count} {
    positive f0 $f0
    positive Q $q
    if {![string is integer -strict $count] || $count < 1} {
        error "husgen: a cascade of '$count' sections is not a whole count"
    }
    set a [expr {sqrt(pow(2.0, 1.0 / $count) - 1) / $q}]
    set x [expr {($a + sqrt($a * $a + 4)) / 2}]
    return [list [expr {$f0 / $x}] [expr {$f0 * $x}]]
}

# A cascade of count equal sections: the same f0, the gain K^count, and the
# -3 dB band, as a dict of fc, k, k_db, low and high.
proc husgen::equations::cascade {section count} {
    foreach key {f0 q k} {
        if {![dict exists $section $key]} {
            error "husgen: the section has no $key"
        }
    }
    lassign [band [dict get $section f0] [dict get $section q] $count] low high
    set k [expr {pow([positive K [dict get $section k]], $count)}]
    return [dict create fc [dict get $section f0] k $k k_db [expr {20 * log10($k)}] \
        low $low high $high]
}

# ------------------------------------------------------------------------------
# Supply bounds
# ------------------------------------------------------------------------------

proc husgen::equations::bias_term {current id0 n} {
    positive I_B $current
    positive I_D0 $id0
    positive n $n
    return [expr {$n * log(double($current) / $id0)}]
}

proc husgen::equations::swing {inpp} {
    number V_inpp $inpp
    if {$inpp < 0} {
        error "husgen: V_inpp of '$inpp' is not a swing of zero or more"
    }
    return $inpp
}

# Eq. 6: V_inpp + V_SG + 2 V_SDsat of one stack.
proc husgen::equations::vdd_eq6 {inpp current id0 n temp} {
    set term [bias_term $current $id0 $n]
    return [expr {[swing $inpp] + [thermal_voltage $temp] * (8 + $term)}]
}

# Eq. 8 as the paper's Section 2.2 states it, 2 V_SG + V_SDsat of cascaded
# stages. The printed form, V_inpp + U_T (2 + n ln(I_B/I_D0)), lies 6 U_T
# under Eq. 6 at every current and never binds (design review R4).
proc husgen::equations::vdd_eq8 {inpp current id0 n temp} {
    set term [bias_term $current $id0 $n]
    return [expr {[swing $inpp] + 2 * [thermal_voltage $temp] * (2 + $term)}]
}

# The least VDD of a cascade, the greater of the two, as {vdd eq6|eq8}.
proc husgen::equations::vdd_min {inpp current id0 n temp} {
    set eq6 [vdd_eq6 $inpp $current $id0 $n $temp]
    set eq8 [vdd_eq8 $inpp $current $id0 $n $temp]
    if {$eq8 > $eq6} {
        return [list $eq8 eq8]
    }
    return [list $eq6 eq6]
}

# I_B at which Eq. 6 and Eq. 8 meet: n ln(I_B/I_D0) = 4.
proc husgen::equations::crossing {id0 n} {
    positive I_D0 $id0
    positive n $n
    return [expr {$id0 * exp(4.0 / $n)}]
}

# ------------------------------------------------------------------------------
# Figure of merit
# ------------------------------------------------------------------------------

# Eq. 1: P / (N fc DR) in J, with DR in dB taken as a power ratio.
proc husgen::equations::fom {power order fc dr_db} {
    positive P $power
    if {![string is integer -strict $order] || $order < 1} {
        error "husgen: order of '$order' is not a whole order"
    }
    positive fc $fc
    number DR $dr_db
    return [expr {$power / ($order * $fc * pow(10.0, $dr_db / 10.0))}]
}

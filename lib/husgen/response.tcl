# ==============================================================================
# response.tcl    Section and cascade response with output conductance
# ==============================================================================

namespace eval husgen::response {
    variable charge     1.602176634e-19  ;# elementary charge (C)
    variable required   {gm1 gm2 gds1 gds2 gdsb c1 c2 current}
    variable optional   {cs co}
    variable factors    {noiseb noise1 noise2}   ;# drain noise of MB, M1, M2 over 2 q I_D, default 1
    variable nonzero    {gm1 gm2 c1 c2 current}
    variable golden     60               ;# golden-section steps on the peak
    variable edge_error 1e-6             ;# relative width of an edge bracket
    variable noise_grid 1000             ;# noise points a decade in the band
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# The values of one section as {gm1 gm2 gds1 gds2 gdsb c1p c2p current
# noiseb noise1 noise2}, where c1p and c2p are the capacitances of a half at S
# and O (2 C plus the parasitic to ground).
proc husgen::response::parameters {values label} {
    variable required
    variable optional
    variable factors
    variable nonzero
    if {[catch {dict size $values}]} {
        error "husgen: $label is not a dict of values"
    }
    foreach key $required {
        if {![dict exists $values $key]} {
            error "husgen: $label has no $key"
        }
    }
    foreach key [concat $required $optional $factors] {
        if {![dict exists $values $key]} {
            set $key [expr {$key in $factors ? 1.0 : 0.0}]
            continue
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite]
                || !$finite} {
            error "husgen: $key of '$value' in $label is not a number"
        }
        if {$value < 0} {
            error "husgen: $key of '$value' in $label is negative"
        }
        if {$value == 0 && $key in $nonzero} {
            error "husgen: $key of '$value' in $label must be above zero"
        }
        set $key [expr {double($value)}]
    }
    return [list $gm1 $gm2 $gds1 $gds2 $gdsb \
        [expr {2 * $c1 + $cs}] [expr {2 * $c2 + $co}] $current $noiseb $noise1 $noise2]
}

proc husgen::response::frequency {f} {
    husgen::equations::positive frequency $f
    return [expr {2 * acos(-1) * $f}]
}

# ------------------------------------------------------------------------------
# Half circuit
# ------------------------------------------------------------------------------

# Nodal equations of a half, with A and B the admittances at S and O:
#   A = gm1 + gds1 + gdsb + j w c1p,  B = gm2 + gds1 + gds2 + j w c2p
#   D = A B - (gm1 + gds1) gds1
#   H = -gm1 (gdsb + j w c1p) / D
# Returns {a_re a_im d_re d_im}.
proc husgen::response::nodes {parameters w} {
    lassign $parameters gm1 gm2 gds1 gds2 gdsb c1p c2p
    set a_re [expr {$gm1 + $gds1 + $gdsb}]
    set a_im [expr {$w * $c1p}]
    set b_re [expr {$gm2 + $gds1 + $gds2}]
    set b_im [expr {$w * $c2p}]
    return [list $a_re $a_im \
        [expr {$a_re * $b_re - $a_im * $b_im - ($gm1 + $gds1) * $gds1}] \
        [expr {$a_re * $b_im + $a_im * $b_re}]]
}

proc husgen::response::power_gain {parameters w} {
    lassign $parameters gm1 gm2 gds1 gds2 gdsb c1p
    lassign [nodes $parameters $w] a_re a_im d_re d_im
    return [expr {$gm1 * $gm1 * ($gdsb * $gdsb + $w * $w * $c1p * $c1p)
        / ($d_re * $d_re + $d_im * $d_im)}]
}

# Shot noise 2 q I_D of MB into S, of M1 from S to O and of M2 out of O, each
# scaled by its factor, with transimpedances (gm1 + gds1) / D,
# (gdsb + j w c1p) / D and -A / D. Each reaches the differential output with
# its half's transimpedance, so the output is twice the sum over one half.
proc husgen::response::output_noise {parameters w} {
    variable charge
    # Flicker noise has no term of its own, so a factor can hold it only at
    # the frequency where the factor was measured.
    lassign $parameters gm1 gm2 gds1 gds2 gdsb c1p c2p current noiseb noise1 noise2
    lassign [nodes $parameters $w] a_re a_im d_re d_im
    set paths [expr {$noiseb * ($gm1 + $gds1) ** 2 + $noise1 * ($gdsb * $gdsb + ($w * $c1p) ** 2)
        + $noise2 * ($a_re * $a_re + $a_im * $a_im)}]
    return [expr {2 * 2 * $charge * $current * $paths / ($d_re * $d_re + $d_im * $d_im)}]
}

# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

# Differential gain of a section at f (Hz) as {re im}.
proc husgen::response::gain {values f} {
    set parameters [parameters $values "the section"]
    set w [frequency $f]
    lassign $parameters gm1 gm2 gds1 gds2 gdsb c1p
    lassign [nodes $parameters $w] a_re a_im d_re d_im
    set n_re [expr {-$gm1 * $gdsb}]
    set n_im [expr {-$gm1 * $w * $c1p}]
    set size [expr {$d_re * $d_re + $d_im * $d_im}]
    return [list [expr {($n_re * $d_re + $n_im * $d_im) / $size}] \
        [expr {($n_im * $d_re - $n_re * $d_im) / $size}]]
}

# Differential output noise of a section at f (V^2/Hz).
proc husgen::response::noise {values f} {
    return [output_noise [parameters $values "the section"] [frequency $f]]
}

# ------------------------------------------------------------------------------
# Peak and edges
# ------------------------------------------------------------------------------

# Power gain of the whole cascade at w.
proc husgen::response::product {list w} {
    set result 1.0
    foreach parameters $list {
        set result [expr {$result * [power_gain $parameters $w]}]
    }
    return $result
}

# Golden-section search for the largest power gain between two grid points,
# in log f. Returns {f power}.
proc husgen::response::refine {list low high} {
    variable golden
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set twopi [expr {2 * acos(-1)}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [product $list [expr {$twopi * exp($c)}]]
    set fd [product $list [expr {$twopi * exp($d)}]]
    for {set i 0} {$i < $golden} {incr i} {
        if {$fc >= $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [product $list [expr {$twopi * exp($c)}]]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [product $list [expr {$twopi * exp($d)}]]
        }
    }
    set x [expr {($a + $b) / 2}]
    return [list [expr {exp($x)}] [product $list [expr {$twopi * exp($x)}]]]
}

# The grid point of the largest power gain and the refined peak, as
# {index f power}. The search bracket is the grid step on either side.
proc husgen::response::peak {list grid} {
    set twopi [expr {2 * acos(-1)}]
    set best 0
    set most -1.0
    set index 0
    foreach f $grid {
        set value [product $list [expr {$twopi * $f}]]
        if {$value > $most} {
            set most $value
            set best $index
        }
        incr index
    }
    set last [expr {[llength $grid] - 1}]
    set low [lindex $grid [expr {max(0, $best - 1)}]]
    set high [lindex $grid [expr {min($last, $best + 1)}]]
    return [list $best {*}[refine $list $low $high]]
}

# Bisection in log f for the power gain crossing level between f_below
# (under the level) and f_above (over it), to a fixed step count.
proc husgen::response::crossing {list level below above steps} {
    set twopi [expr {2 * acos(-1)}]
    set a [expr {log($below)}]
    set b [expr {log($above)}]
    for {set i 0} {$i < $steps} {incr i} {
        set x [expr {($a + $b) / 2}]
        if {[product $list [expr {$twopi * exp($x)}]] < $level} {
            set a $x
        } else {
            set b $x
        }
    }
    return [expr {exp(($a + $b) / 2)}]
}

# ------------------------------------------------------------------------------
# Cascade
# ------------------------------------------------------------------------------

# Figures of sections in signal order over a log grid from low to high (Hz)
# with points a decade, as a dict of fc, f_low, f_high, k_db, peak_hz, f0s,
# vin_uvrms and out_uvrms.
proc husgen::response::cascade {sections {low 10} {high 1e5} {points 100}} {
    variable edge_error
    variable noise_grid
    husgen::equations::positive "low end of the range" $low
    husgen::equations::positive "high end of the range" $high
    if {$high <= $low} {
        error "husgen: the range of $low Hz to $high Hz is empty"
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "husgen: '$points' grid points a decade is not a whole count"
    }
    if {[catch {llength $sections} count] || $count == 0} {
        error "husgen: the cascade has no sections"
    }
    set list {}
    set number 0
    foreach values $sections {
        lappend list [parameters $values "section [incr number]"]
    }

    # Search grid
    set steps [expr {max(2, int(ceil(log10(double($high) / $low) * $points)))}]
    set step [expr {log(double($high) / $low) / $steps}]
    set grid {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend grid [expr {$low * exp($i * $step)}]
    }
    set twopi [expr {2 * acos(-1)}]

    # Peak
    lassign [peak $list $grid] best peak_hz power
    set level [expr {$power / 2}]

    # Edges
    set bisections [expr {int(ceil(log($step / log(1 + $edge_error)) / log(2)))}]
    set below -1
    for {set i [expr {$best - 1}]} {$i >= 0} {incr i -1} {
        if {[product $list [expr {$twopi * [lindex $grid $i]}]] < $level} {
            set below $i
            break
        }
    }
    if {$below < 0} {
        error "husgen: the low -3 dB edge of the cascade is under the range's $low Hz"
    }
    set above -1
    for {set i [expr {$best + 1}]} {$i <= $steps} {incr i} {
        if {[product $list [expr {$twopi * [lindex $grid $i]}]] < $level} {
            set above $i
            break
        }
    }
    if {$above < 0} {
        error "husgen: the high -3 dB edge of the cascade is over the range's $high Hz"
    }
    set f_low [crossing $list $level [lindex $grid $below] [lindex $grid $below+1] $bisections]
    set f_high [crossing $list $level [lindex $grid $above] [lindex $grid $above-1] $bisections]

    # Section peaks
    set f0s {}
    set number 0
    foreach parameters $list {
        incr number
        lassign [peak [list $parameters] $grid] index f0
        if {$index == 0 || $index == $steps} {
            error "husgen: the peak of section $number is outside the range of $low Hz to $high Hz"
        }
        lappend f0s $f0
    }

    # Band noise
    # Each section's output noise passes the power gain of every later one.
    set intervals [expr {max(2, int(ceil(log10($f_high / $f_low) * $noise_grid)))}]
    set ratio [expr {pow($f_high / $f_low, 1.0 / $intervals)}]
    set area 0.0
    set previous {}
    for {set i 0} {$i <= $intervals} {incr i} {
        set f [expr {$i == $intervals ? $f_high : $f_low * pow($ratio, $i)}]
        set w [expr {$twopi * $f}]
        set density 0.0
        foreach parameters $list {
            set density [expr {$density * [power_gain $parameters $w]
                + [output_noise $parameters $w]}]
        }
        if {$previous ne ""} {
            lassign $previous f_before density_before
            set area [expr {$area + ($f - $f_before) * ($density + $density_before) / 2}]
        }
        set previous [list $f $density]
    }
    set out [expr {sqrt($area)}]

    return [dict create \
        fc        [expr {sqrt($f_low * $f_high)}] \
        f_low     $f_low \
        f_high    $f_high \
        k_db      [expr {10 * log10($power)}] \
        peak_hz   $peak_hz \
        f0s       $f0s \
        vin_uvrms [expr {1e6 * $out / sqrt($power)}] \
        out_uvrms [expr {1e6 * $out}]]
}

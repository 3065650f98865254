# ==============================================================================
# response.test    Section and cascade response and noise
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc within {value target fraction} {
    if {[string is double -strict $value] && abs($value - $target) <= $fraction * abs($target)} {
        return 1
    }
    return "'$value' is not within $fraction of $target"
}

proc ideal {gm c1 c2 current} {
    return [dict create gm1 $gm gm2 $gm gds1 0 gds2 0 gdsb 0 c1 $c1 c2 $c2 current $current]
}

proc linear {k_db} {
    return [expr {pow(10, $k_db / 20.0)}]
}

proc q_of {figures} {
    return [expr {[dict get $figures fc] / ([dict get $figures f_high] - [dict get $figures f_low])}]
}

# Complex numbers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]]
}

proc csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

# Gaussian elimination of a complex system, rows of {coefficients... right}.
proc csolve {rows} {
    set count [llength $rows]
    for {set pivot 0} {$pivot < $count} {incr pivot} {
        set row [lindex $rows $pivot]
        for {set other 0} {$other < $count} {incr other} {
            if {$other == $pivot} {
                continue
            }
            set target [lindex $rows $other]
            set factor [cdiv [lindex $target $pivot] [lindex $row $pivot]]
            set new {}
            foreach a $target b $row {
                lappend new [csub $a [cmul $factor $b]]
            }
            lset rows $other $new
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [cdiv [lindex $rows $i end] [lindex $rows $i $i]]
    }
    return $result
}

# The whole differential section, nodes S+ O+ S- O- with C1 and C2 floating,
# driven by vi+ and vi- and by a current into each node. Returns
# vo+ - vo-.
proc differential {values f vip vin injected} {
    dict with values {}
    foreach key {cs co} {
        if {![info exists $key]} {
            set $key 0
        }
    }
    set w [expr {2 * acos(-1) * $f}]
    set ys  [list [expr {$gdsb + $gm1 + $gds1}] [expr {$w * ($c1 + $cs)}]]
    set yo  [list [expr {$gm2 + $gds1 + $gds2}] [expr {$w * ($c2 + $co)}]]
    set yc1 [list 0 [expr {-$w * $c1}]]
    set yc2 [list 0 [expr {-$w * $c2}]]
    set g1  [list [expr {-$gds1}] 0]
    set g2  [list [expr {-($gm1 + $gds1)}] 0]
    set zero {0 0}
    lassign $injected js_p jo_p js_n jo_n
    set rows [list \
        [list $ys $g1 $yc1 $zero [list [expr {$gm1 * $vip + $js_p}] 0]] \
        [list $g2 $yo $zero $yc2 [list [expr {-$gm1 * $vip + $jo_p}] 0]] \
        [list $yc1 $zero $ys $g1 [list [expr {$gm1 * $vin + $js_n}] 0]] \
        [list $zero $yc2 $g2 $yo [list [expr {-$gm1 * $vin + $jo_n}] 0]]]
    lassign [csolve $rows] s_p o_p s_n o_n
    return [csub $o_p $o_n]
}

# Output noise of the whole section: each of the six sources alone, as
# a unit current into its nodes, weighted by 2 q I.
proc differential_noise {values f} {
    set charge 1.602176634e-19
    set total 0.0
    foreach injected {
        {1 0 0 0} {-1 1 0 0} {0 -1 0 0}
        {0 0 1 0} {0 0 -1 1} {0 0 0 -1}
    } {
        lassign [differential $values $f 0 0 $injected] re im
        set total [expr {$total + ($re * $re + $im * $im) * 2 * $charge * [dict get $values current]}]
    }
    return $total
}

# Trapezoid of the cascade's input-referred noise over its band, in V^2,
# from the public gain and noise of each section.
proc band_noise {sections low high per_decade} {
    set intervals [expr {int(ceil(log10($high / $low) * $per_decade))}]
    set area 0.0
    set previous {}
    for {set i 0} {$i <= $intervals} {incr i} {
        set f [expr {$low * pow($high / $low, double($i) / $intervals)}]
        set density 0.0
        foreach values $sections {
            lassign [husgen::response::gain $values $f] re im
            set density [expr {$density * ($re * $re + $im * $im)
                + [husgen::response::noise $values $f]}]
        }
        if {$previous ne ""} {
            lassign $previous before density_before
            set area [expr {$area + ($f - $before) * ($density + $density_before) / 2}]
        }
        set previous [list $f $density]
    }
    return $area
}

set paper_gm [husgen::equations::gm 1e-9 1.6 27]
set paper    [ideal $paper_gm 6e-12 0.6e-12 1e-9]

# A section with every conductance and parasitic, gm1 and gm2 apart
set real [dict create gm1 24e-9 gm2 26e-9 gds1 0.9e-9 gds2 0.6e-9 gdsb 0.3e-9 \
    c1 5.8e-12 c2 0.41e-12 cs 0.12e-12 co 0.09e-12 current 0.9e-9]

# ------------------------------------------------------------------------------
# Ideal sections against Eq. 11
# ------------------------------------------------------------------------------

test response-eq11-paper "one ideal section of the paper peaks at Eq. 11's f0, K and Q" -body {
    set figures [husgen::response::cascade [list $paper]]
    set section [husgen::equations::section $paper_gm 6e-12 0.6e-12]
    list [within [dict get $figures peak_hz] [dict get $section f0] 1e-5] \
        [within [lindex [dict get $figures f0s] 0] [dict get $section f0] 1e-5] \
        [within [linear [dict get $figures k_db]] [dict get $section k] 1e-5] \
        [within [q_of $figures] [dict get $section q] 1e-5]
} -result {1 1 1 1}

test response-eq11-ratio14 "an ideal section at C1/C2 = 14 peaks at Eq. 11's f0, K and Q" -body {
    set gm [husgen::equations::gm 0.8e-9 1.5 27]
    set figures [husgen::response::cascade [list [ideal $gm 7e-12 0.5e-12 0.8e-9]]]
    set section [husgen::equations::section $gm 7e-12 0.5e-12]
    list [within [dict get $figures peak_hz] [dict get $section f0] 1e-5] \
        [within [linear [dict get $figures k_db]] [dict get $section k] 1e-5] \
        [within [q_of $figures] [dict get $section q] 1e-5]
} -result {1 1 1}

test response-eq11-cascade "two equal ideal sections give the cascade of Eq. 11" -body {
    set figures [husgen::response::cascade [list $paper $paper]]
    set cascade [husgen::equations::cascade [husgen::equations::section $paper_gm 6e-12 0.6e-12] 2]
    list [within [dict get $figures fc] [dict get $cascade fc] 1e-5] \
        [within [dict get $figures f_low] [dict get $cascade low] 1e-5] \
        [within [dict get $figures f_high] [dict get $cascade high] 1e-5] \
        [within [dict get $figures k_db] [dict get $cascade k_db] 1e-5]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Output conductance
# ------------------------------------------------------------------------------

# With gdsb = 0 the section is a second-order bandpass whose numerator is
# j w C1 alone, so its peak is exactly the ratio of the s terms, which is
# this closed form. The test holds it to 1e-4 as the budget needs.
proc closed_form {gm1 gm2 gds1 gds2 c1 c2} {
    return [expr {$c1 / ($c1 * ($gm2 + $gds1 + $gds2) / $gm1 + $c2 * (1 + $gds1 / $gm1))}]
}

test response-gds-closed-form "gds of M1 and M2 lower K to the closed form" -body {
    set gds [expr {0.03 * $paper_gm}]
    set values [dict replace $paper gds1 $gds gds2 $gds]
    set figures [husgen::response::cascade [list $values]]
    within [linear [dict get $figures k_db]] \
        [closed_form $paper_gm $paper_gm $gds $gds 6e-12 0.6e-12] 1e-4
} -result 1

test response-gds-closed-form-unequal "the closed form holds with gm1, gm2, gds1 and gds2 apart" -body {
    set values [dict create gm1 24e-9 gm2 29e-9 gds1 1.1e-9 gds2 0.4e-9 gdsb 0 \
        c1 7e-12 c2 0.5e-12 current 1e-9]
    set figures [husgen::response::cascade [list $values]]
    within [linear [dict get $figures k_db]] [closed_form 24e-9 29e-9 1.1e-9 0.4e-9 7e-12 0.5e-12] 1e-4
} -result 1

# gdsb adds a zero at gdsb / (2 C1), and K then lies 0.25 % under the closed
# form at gdsb = gds1 = gds2 = 0.03 gm.
test response-gds-mb "with gdsb the closed form is close but not exact" -body {
    set gds [expr {0.03 * $paper_gm}]
    set values [dict replace $paper gds1 $gds gds2 $gds gdsb $gds]
    set k [linear [dict get [husgen::response::cascade [list $values]] k_db]]
    set form [closed_form $paper_gm $paper_gm $gds $gds 6e-12 0.6e-12]
    list [within $k $form 5e-3] [expr {$k < $form * (1 - 1e-3)}]
} -result {1 1}

test response-gds-each-lowers "more gds of either device gives less K" -body {
    set gds [expr {0.03 * $paper_gm}]
    set base [dict get [husgen::response::cascade [list $paper]] k_db]
    lmap key {gds1 gds2 gdsb} {
        expr {[dict get [husgen::response::cascade [list [dict replace $paper $key $gds]]] k_db] < $base}
    }
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Gain and noise against the whole differential circuit
# ------------------------------------------------------------------------------

test response-gain-differential "the half circuit's gain is the differential circuit's" -body {
    lmap f {30 400 1000 2500 20000} {
        lassign [husgen::response::gain $real $f] re im
        lassign [differential $real $f 0.5 -0.5 {0 0 0 0}] dre dim
        set size [expr {hypot($dre, $dim)}]
        expr {abs($re - $dre) < 1e-9 * $size && abs($im - $dim) < 1e-9 * $size}
    }
} -result {1 1 1 1 1}

test response-noise-differential "the section's noise is the differential circuit's" -body {
    lmap f {30 1000 20000} {
        within [husgen::response::noise $real $f] [differential_noise $real $f] 1e-9
    }
} -result {1 1 1}

test response-gain-default-parasitics "missing cs and co are taken as zero" -body {
    set bare [dict remove $real cs co]
    list [expr {[husgen::response::gain $bare 900] eq \
            [husgen::response::gain [dict replace $bare cs 0 co 0] 900]}] \
        [expr {[husgen::response::noise $bare 900] == \
            [husgen::response::noise [dict replace $bare cs 0.0 co 0.0] 900]}]
} -result {1 1}

# With no gds the paths of MB and M1 add up to that of M2, whatever C1, so
# M2 gives exactly half the noise and does not dominate. M2's own term is
# 2 x 2 q I / |gm2 + j w 2 C2|^2.
test response-noise-halves "M2 gives half the noise of an ideal section" -body {
    set charge 1.602176634e-19
    set result {}
    foreach c1 {0.6e-12 6e-12 600e-12} {
        set values [ideal $paper_gm $c1 0.6e-12 1e-9]
        foreach f {100 1000 10000} {
            set w [expr {2 * acos(-1) * $f}]
            set m2 [expr {4 * $charge * 1e-9 / ($paper_gm ** 2 + ($w * 1.2e-12) ** 2)}]
            lappend result [within [husgen::response::noise $values $f] [expr {2 * $m2}] 1e-12]
        }
    }
    lsort -unique $result
} -result 1

# The integral of 8 q I / (gm2^2 + (w 2 C2)^2) from f_low to f_high is
# 8 q I / (2 pi 2 C2 gm2) (atan(2 pi 2 C2 f_high / gm2) - atan(2 pi 2 C2 f_low / gm2)).
test response-noise-band-closed-form "an ideal section's band noise is the closed form's" -body {
    set charge 1.602176634e-19
    set figures [husgen::response::cascade [list $paper]]
    set scale [expr {2 * acos(-1) * 1.2e-12 / $paper_gm}]
    set power [expr {8 * $charge * 1e-9 / ($scale * $paper_gm ** 2)
        * (atan($scale * [dict get $figures f_high]) - atan($scale * [dict get $figures f_low]))}]
    list [within [expr {([dict get $figures out_uvrms] * 1e-6) ** 2}] $power 1e-3] \
        [within [dict get $figures vin_uvrms] \
            [expr {[dict get $figures out_uvrms] / [linear [dict get $figures k_db]]}] 1e-9]
} -result {1 1}

test response-noise-band-fine "a cascade's band noise is the integral on a grid ten times finer" -body {
    set second [dict replace $real gm1 30e-9 gm2 31e-9]
    set figures [husgen::response::cascade [list $real $second]]
    set power [band_noise [list $real $second] [dict get $figures f_low] [dict get $figures f_high] 10000]
    within [expr {([dict get $figures out_uvrms] * 1e-6) ** 2}] $power 1e-3
} -result 1

# ------------------------------------------------------------------------------
# Order of the sections
# ------------------------------------------------------------------------------

# gm for f0 = gm / (2 pi 2 sqrt(C1 C2)) at C1 = 6 pF and C2 = 0.6 pF
proc tuned {f0} {
    set gm [expr {$f0 * 2 * acos(-1) * 2 * sqrt(6e-12 * 0.6e-12)}]
    set gds [expr {0.03 * $gm}]
    return [dict create gm1 $gm gm2 $gm gds1 $gds gds2 $gds gdsb 0 c1 6e-12 c2 0.6e-12 current 1e-9]
}

# With gdsb = 0 a section peaks where w^2 = (gm1 + gds1)(gm2 + gds2) / (2 C1 2 C2),
# 1.03 times the tuned f0 here.
test response-order "unequal sections give one fc and K in both orders" -body {
    set low [tuned 900]
    set high [tuned 1100]
    set forward [husgen::response::cascade [list $low $high]]
    set backward [husgen::response::cascade [list $high $low]]
    list [within [dict get $forward fc] [dict get $backward fc] 1e-7] \
        [within [dict get $forward k_db] [dict get $backward k_db] 1e-9] \
        [within [dict get $forward peak_hz] [dict get $backward peak_hz] 1e-6] \
        [within [lindex [dict get $forward f0s] 0] [expr {1.03 * 900}] 1e-5] \
        [within [lindex [dict get $forward f0s] 1] [expr {1.03 * 1100}] 1e-5] \
        [within [lindex [dict get $backward f0s] 0] [expr {1.03 * 1100}] 1e-5] \
        [within [lindex [dict get $backward f0s] 1] [expr {1.03 * 900}] 1e-5] \
        [expr {[dict get $forward fc] > 900 && [dict get $forward fc] < 1100}]
} -result {1 1 1 1 1 1 1 1}

# The noise of the first section passes the second, so the order changes it.
test response-order-noise "the order of unequal sections changes the output noise" -body {
    set small [dict replace [tuned 1000] c2 0.3e-12 c1 3e-12]
    set large [tuned 1000]
    set forward [husgen::response::cascade [list $small $large]]
    set backward [husgen::response::cascade [list $large $small]]
    list [within [dict get $forward fc] [dict get $backward fc] 1e-7] \
        [expr {abs([dict get $forward out_uvrms] / [dict get $backward out_uvrms] - 1) > 1e-3}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Range of the search
# ------------------------------------------------------------------------------

test response-edge-low-inside "a range starting just under the low edge is taken" -body {
    set section [husgen::equations::section $paper_gm 6e-12 0.6e-12]
    lassign [husgen::equations::band [dict get $section f0] [dict get $section q] 1] edge
    set figures [husgen::response::cascade [list $paper] [expr {$edge * 0.999}]]
    within [dict get $figures f_low] $edge 1e-5
} -result 1

test response-edge-low-outside "a range starting just over the low edge is refused" -body {
    set section [husgen::equations::section $paper_gm 6e-12 0.6e-12]
    lassign [husgen::equations::band [dict get $section f0] [dict get $section q] 1] edge
    husgen::response::cascade [list $paper] [expr {$edge * 1.001}]
} -returnCodes error -match glob -result "husgen: the low -3 dB edge of the cascade is under the range's *"

test response-edge-high-inside "a range ending just over the high edge is taken" -body {
    set section [husgen::equations::section $paper_gm 6e-12 0.6e-12]
    lassign [husgen::equations::band [dict get $section f0] [dict get $section q] 1] - edge
    set figures [husgen::response::cascade [list $paper] 10 [expr {$edge * 1.001}]]
    within [dict get $figures f_high] $edge 1e-5
} -result 1

test response-edge-high-outside "a range ending just under the high edge is refused" -body {
    set section [husgen::equations::section $paper_gm 6e-12 0.6e-12]
    lassign [husgen::equations::band [dict get $section f0] [dict get $section q] 1] - edge
    husgen::response::cascade [list $paper] 10 [expr {$edge * 0.999}]
} -returnCodes error -match glob -result "husgen: the high -3 dB edge of the cascade is over the range's *"

test response-edge-low-gm "a band under 10 Hz is refused at its low edge" -body {
    set slow [ideal [expr {$paper_gm / 500}] 6e-12 0.6e-12 2e-12]
    husgen::response::cascade [list $slow $slow]
} -returnCodes error -result "husgen: the low -3 dB edge of the cascade is under the range's 10 Hz"

test response-section-peak-outside "a section peaking outside the range is refused by number" -body {
    husgen::response::cascade [list $paper $paper [tuned 0.3]] 1 1e5
} -returnCodes error -result "husgen: the peak of section 3 is outside the range of 1 Hz to 1e5 Hz"

test response-coarse-grid "a grid of ten points a decade finds the same figures" -body {
    set fine [husgen::response::cascade [list $paper $paper]]
    set coarse [husgen::response::cascade [list $paper $paper] 10 1e5 10]
    list [within [dict get $coarse fc] [dict get $fine fc] 1e-6] \
        [within [dict get $coarse k_db] [dict get $fine k_db] 1e-9]
} -result {1 1}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test response-missing-key "a section without gdsb is refused" -body {
    husgen::response::gain [dict remove $paper gdsb] 1000
} -returnCodes error -result "husgen: the section has no gdsb"

test response-missing-key-second "the cascade names the section that lacks a key" -body {
    husgen::response::cascade [list $paper [dict remove $paper current]]
} -returnCodes error -result "husgen: section 2 has no current"

test response-gds-negative "a negative gds is refused" -body {
    husgen::response::noise [dict replace $paper gds2 -1e-30] 1000
} -returnCodes error -result "husgen: gds2 of '-1e-30' in the section is negative"

test response-gds-zero "a gds of zero is taken" -body {
    string is double -strict [husgen::response::noise [dict replace $paper gds2 0.0] 1000]
} -result 1

test response-c2-zero "a zero C2 is refused" -body {
    husgen::response::cascade [list $paper [dict replace $paper c2 0]]
} -returnCodes error -result "husgen: c2 of '0' in section 2 must be above zero"

test response-zero-gm-current "a zero gm1, gm2, c1 or current is refused" -body {
    lmap key {gm1 gm2 c1 current} {
        catch {husgen::response::gain [dict replace $paper $key 0] 1000} message
        set message
    }
} -result [list "husgen: gm1 of '0' in the section must be above zero" \
    "husgen: gm2 of '0' in the section must be above zero" \
    "husgen: c1 of '0' in the section must be above zero" \
    "husgen: current of '0' in the section must be above zero"]

test response-least-current "the least positive current is taken" -body {
    string is double -strict [husgen::response::noise [dict replace $paper current 1e-300] 1000]
} -result 1

test response-cs-negative "a negative parasitic is refused" -body {
    husgen::response::gain [dict replace $paper cs -1e-15] 1000
} -returnCodes error -result "husgen: cs of '-1e-15' in the section is negative"

test response-garbled "a garbled value is refused" -body {
    husgen::response::gain [dict replace $paper gds1 3e-9S] 1000
} -returnCodes error -result "husgen: gds1 of '3e-9S' in the section is not a number"

test response-nan "a value that is not a number is refused" -body {
    husgen::response::gain [dict replace $paper co NaN] 1000
} -returnCodes error -result "husgen: co of 'NaN' in the section is not a number"

test response-infinite "an infinite value is refused" -body {
    husgen::response::gain [dict replace $paper c1 Inf] 1000
} -returnCodes error -result "husgen: c1 of 'Inf' in the section is not a number"

test response-not-dict "a section that is not a dict is refused" -body {
    husgen::response::cascade [list $paper {gm1 1e-9 gm2}]
} -returnCodes error -result "husgen: section 2 is not a dict of values"

test response-frequency "a zero frequency is refused" -body {
    husgen::response::gain $paper 0
} -returnCodes error -result "husgen: frequency of '0' is not a positive number"

test response-no-sections "an empty cascade is refused" -body {
    husgen::response::cascade {}
} -returnCodes error -result "husgen: the cascade has no sections"

test response-range-empty "a range whose ends meet is refused" -body {
    husgen::response::cascade [list $paper] 1000 1000
} -returnCodes error -result "husgen: the range of 1000 Hz to 1000 Hz is empty"

test response-points "a grid of no points or of part of a point is refused" -body {
    lmap points {0 2.5} {
        catch {husgen::response::cascade [list $paper] 10 1e5 $points} message
        set message
    }
} -result {{husgen: '0' grid points a decade is not a whole count} {husgen: '2.5' grid points a decade is not a whole count}}

# ------------------------------------------------------------------------------
# Predicted input noise of the ladder sections
# ------------------------------------------------------------------------------

# Two sections of C1 = 28 and C2 = 2 MiM units at 0.9 nA a leg, n = 1.5,
# 27 C and no gds. The ladder study of the architecture gave 81.5 uVrms on
# the schematic with flicker noise and real devices.
test response-predicted-noise "the ladder sections' input noise is within 1.5 times the study's" -body {
    set gm [husgen::equations::gm 0.9e-9 1.5 27]
    set values [ideal $gm [expr {28 * 206e-15}] [expr {2 * 206e-15}] 0.9e-9]
    set figures [husgen::response::cascade [list $values $values]]
    puts [format "response.test: ladder sections, 0.9 nA, n 1.5, 27 C, no gds: fc %.1f Hz,\
        K %.3f dB, %.1f uVrms at the input, %.1f uVrms at the output" \
        [dict get $figures fc] [dict get $figures k_db] [dict get $figures vin_uvrms] \
        [dict get $figures out_uvrms]]
    set ratio [expr {[dict get $figures vin_uvrms] / 81.5}]
    expr {$ratio > 1 / 1.5 && $ratio < 1.5}
} -result 1

# ------------------------------------------------------------------------------
# Noise factors
# ------------------------------------------------------------------------------

# Each device's drain noise scales by its own factor (noiseb, noise1, noise2),
# so factors of one half halve the output noise power, and a factor on one
# device alone leaves the other two untouched.
test response-noise-factors "factors of one half halve the noise power" -body {
    set values {gm1 2e-8 gm2 2e-8 gds1 4e-10 gds2 6e-10 gdsb 1e-10 c1 4e-12 c2 4e-13 current 8e-10}
    set half [dict merge $values {noiseb 0.5 noise1 0.5 noise2 0.5}]
    expr {abs([husgen::response::noise $half 1000] / [husgen::response::noise $values 1000] - 0.5) < 1e-12}
} -result 1

test response-noise-factor-one "a factor on M2 alone moves only M2's share" -body {
    set values {gm1 2e-8 gm2 2e-8 gds1 0 gds2 0 gdsb 0 c1 4e-12 c2 4e-13 current 8e-10}
    set none [husgen::response::noise [dict merge $values {noise2 0}] 1000]
    set all [husgen::response::noise $values 1000]
    set double [husgen::response::noise [dict merge $values {noise2 2}] 1000]
    expr {abs(($double - $none) / ($all - $none) - 2) < 1e-9}
} -result 1

test response-noise-factor-negative "a negative factor is refused" -body {
    husgen::response::noise {gm1 2e-8 gm2 2e-8 gds1 0 gds2 0 gdsb 0 c1 4e-12 c2 4e-13 current 8e-10 noise1 -1} 1000
} -returnCodes error -match glob -result "husgen: noise1 of '-1' in the section is negative"

cleanupTests

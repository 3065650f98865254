# ==============================================================================
# netlist.tcl    SPICE of the biquad section from a sizing dict
# ==============================================================================

namespace eval husgen::netlist {
    variable ports {INP INN OUTP OUTN VB VDD VSS}
}

# Strings of unit pfets from source to drain, each unit's well on well.
# Inner nets are named prefix_STRING_UNIT.
proc husgen::netlist::strings {prefix series parallel gate source drain well} {
    set lines {}
    for {set string 1} {$string <= $parallel} {incr string} {
        set from $source
        for {set unit 1} {$unit <= $series} {incr unit} {
            set to [expr {$unit == $series ? $drain : "${prefix}_${string}_$unit"}]
            lappend lines [format "X%s_%d_%02d %s %s %s %s pfet_unit" \
                $prefix $string $unit $to $gate $from $well]
            set from $to
        }
    }
    return $lines
}

# A floating capacitor of units MiM units in two halves with swapped plates.
proc husgen::netlist::capacitor {prefix units plate_a plate_b} {
    set lines {}
    set half [expr {$units / 2}]
    foreach {name top bottom} [list a $plate_a $plate_b b $plate_b $plate_a] {
        for {set unit 1} {$unit <= $half} {incr unit} {
            lappend lines [format "X%s%s_%02d %s %s mim_unit" $prefix $name $unit $top $bottom]
        }
    }
    return $lines
}

# The .subckt of section index.
proc husgen::netlist::section {sizes index} {
    variable ports
    set values [husgen::sizes::section $sizes $index]
    set m1 [list [dict get $values m1_series] [dict get $values m1_parallel]]
    set m2 [list [dict get $values m2_series] [dict get $values m2_parallel]]
    set mb [list [dict get $values mb_series] [dict get $values mb_parallel]]

    set lines [list "* section$index.spice    Biquad section $index" \
        "* Written by husgen netlist from [file tail [dict get $sizes file]], do not edit by hand." \
        "" ".subckt section$index [join $ports]"]
    foreach {half in sp out} {p INP spp OUTP n INN spn OUTN} {
        lappend lines "* half $half"
        lappend lines {*}[strings mb$half {*}$mb VB VDD $sp VDD]
        lappend lines {*}[strings m1$half {*}$m1 $in $sp $out $sp]
        lappend lines {*}[strings m2$half {*}$m2 VSS $out VSS $out]
    }
    lappend lines "* floating capacitors"
    lappend lines {*}[capacitor c1 [dict get $values c1_units] spp spn]
    lappend lines {*}[capacitor c2 [dict get $values c2_units] OUTP OUTN]
    lappend lines ".ends section$index"
    return [join $lines \n]\n
}

# Writes folder/sectionN.spice for section index and returns its path.
proc husgen::netlist::write {sizes index folder} {
    set text [section $sizes $index]
    return [husgen::write_text [file join $folder section$index.spice] $text]
}

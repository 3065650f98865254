# ==============================================================================
# netlist.tcl    SPICE of the sections, ladder and shaper core
# ==============================================================================

namespace eval husgen::netlist {
    variable ports         {INP INN OUTP OUTN VG VB PRE VDD VSS}
    variable shaper_ports  {INP INN OUTP OUTN VCM IREF PRE VDD VSS}
    variable start_ports   {PRE VB VDD VSS}

    # Precharge switches of every section, which the tiler wires as well:
    # instance, the two plates shorted, gate and bulk
    variable switches {
        pre1  {spp   spn   PRE  VSS}
        pre2  {OUTP  OUTN  PRE  VSS}
    }
}

# Strings of unit devices from source to drain, each unit's well on well.
# Inner nets are named prefix_STRING_UNIT.
proc husgen::netlist::strings {prefix series parallel gate source drain well {cell pfet_unit}} {
    set lines {}
    for {set string 1} {$string <= $parallel} {incr string} {
        set from $source
        for {set unit 1} {$unit <= $series} {incr unit} {
            set to [expr {$unit == $series ? $drain : "${prefix}_${string}_$unit"}]
            lappend lines [format "X%s_%d_%02d %s %s %s %s %s" \
                $prefix $string $unit $to $gate $from $well $cell]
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
    variable switches
    set values [husgen::sizes::section $sizes $index]
    set m1 [list [dict get $values m1_series] [dict get $values m1_parallel]]
    set m2 [list [dict get $values m2_series] [dict get $values m2_parallel]]
    set mb [list [dict get $values mb_series] [dict get $values mb_parallel]]
    set bias [dict get $sizes bias_unit]

    set lines [list "* section$index.spice    Biquad section $index" \
        "* Written by husgen netlist from [file tail [dict get $sizes file]], do not edit by hand." \
        "" ".subckt section$index [join $ports]"]
    foreach {half in sp out} {p INP spp OUTP n INN spn OUTN} {
        lappend lines "* half $half"
        lappend lines {*}[strings mb$half {*}$mb VB VDD $sp VDD $bias]
        lappend lines {*}[strings m1$half {*}$m1 $in $sp $out $sp]
        lappend lines {*}[strings m2$half {*}$m2 VG $out VSS $out]
    }
    lappend lines "* floating capacitors"
    lappend lines {*}[capacitor c1 [dict get $values c1_units] spp spn]
    lappend lines {*}[capacitor c2 [dict get $values c2_units] OUTP OUTN]
    lappend lines "* precharge, plates shorted while PRE is high"
    foreach {name nets} $switches {
        lassign $nets drain source gate bulk
        lappend lines "X$name $drain $gate $source $bulk precharge_switch"
    }
    lappend lines ".ends section$index"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Level ladder
# ------------------------------------------------------------------------------

proc husgen::netlist::ladder_ports {sizes} {
    return [list VCM {*}[lmap index [dict get $sizes sections] {string cat VG $index}] VB VDD VSS]
}

# Diode strings from VDD, one branch per level: VCM one diode under VDD and
# VGk one more per section. Every branch is pulled down by a sink strung from
# nfet, which mirrors a copy of the reference, so every diode carries I_B/4.
# Returns the device lines on the ladder's port names.
proc husgen::netlist::ladder_devices {sizes nfet} {
    set ladder [husgen::sizes::ladder $sizes]
    set bias [dict get $sizes bias_unit]
    set diode [list [dict get $ladder diode_series] [dict get $ladder diode_parallel]]
    set sink [list [dict get $ladder sink_series] [dict get $ladder sink_parallel]]
    set reference [list [dict get $sizes ref_series] [dict get $sizes ref_parallel]]

    set lines [list "* sink reference"]
    lappend lines {*}[strings feed {*}$reference VB VDD NREF VDD $bias]
    lappend lines {*}[strings nref {*}$sink NREF VSS NREF VSS $nfet]

    set count 0
    foreach level [lrange [ladder_ports $sizes] 0 end-3] {
        incr count
        set prefix [string tolower $level]
        lappend lines "* $prefix, $count diode[expr {$count > 1 ? "s" : ""}] under VDD"
        set top VDD
        for {set step 1} {$step <= $count} {incr step} {
            set bottom [expr {$step == $count ? $level : "${prefix}_t$step"}]
            lappend lines {*}[strings ${prefix}_d$step {*}$diode $bottom $top $bottom $top $bias]
            set top $bottom
        }
        lappend lines {*}[strings ${prefix}_k {*}$sink NREF VSS $level VSS $nfet]
    }
    return $lines
}

proc husgen::netlist::ladder {sizes} {
    set lines [list "* ladder.spice    Level ladder of VCM and the M2 gate levels" \
        "* Written by husgen netlist from [file tail [dict get $sizes file]], do not edit by hand." \
        "" ".subckt ladder [join [ladder_ports $sizes]]" \
        {*}[ladder_devices $sizes nfet_unit] ".ends ladder"]
    return [join $lines \n]\n
}

proc husgen::netlist::write_ladder {sizes folder} {
    return [husgen::write_text [file join $folder ladder.spice] [ladder $sizes]]
}

# Writes folder/sectionN.spice for section index and returns its path.
proc husgen::netlist::write {sizes index folder} {
    set text [section $sizes $index]
    return [husgen::write_text [file join $folder section$index.spice] $text]
}

# ------------------------------------------------------------------------------
# Start pull-down
# ------------------------------------------------------------------------------

# PRE's rising edge couples onto the gate of the pull-down, which drags VB
# from near VDD towards VSS. The sense string, gated by VB, conducts once VDD
# has risen well above the held VB, and its nfet mirror clears the kick node,
# so the kick ends on VB itself and VB settles from below. The sense branch
# runs only while PRE is high.
#
# The MiM couples PRE onto its own node, edge, which reaches the kick node
# through a unit pfet with its gate on VSS. The pass unit turns off once edge
# falls below the kick node, so PRE's fall pushes only edge below VSS, and
# edge holds nothing but p+ diffusion in wells on PRE, which stays reverse
# biased. The clamp brings edge back towards VSS. Xhold divides down what PRE
# couples onto the kick node through the pass unit's well, so Xclear's n+
# drain stays far from forward bias.
proc husgen::netlist::start {sizes} {
    variable start_ports
    set nfet sky130_fd_pr__nfet_01v8
    set mim sky130_fd_pr__cap_mim_m3_1
    set short "w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    set long  "w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    set lines [list "* start.spice    Start pull-down on VB from the rising edge of PRE" \
        "* Written by husgen netlist from [file tail [dict get $sizes file]], do not edit by hand." \
        "" ".subckt start [join $start_ports]" \
        "* edge coupling, passed one way onto the kick node" \
        "Xcouple PRE edge $mim w=4 l=4" \
        "Xpass kick VSS edge PRE pfet_unit" \
        "Xhold kick VSS $mim w=2 l=2" \
        "* pull-down" \
        "Xpull VB kick VSS VSS $nfet $short" \
        "* VB sense, enabled by PRE, and its mirror"]
    lappend lines {*}[strings sense 1 1 VB VDD sense_top VDD mirror_unit]
    lappend lines "Xenable sense_top PRE sense VSS $nfet $short" \
        "Xdiode sense sense VSS VSS $nfet $long" \
        "Xclear kick sense VSS VSS $nfet $long" \
        "* clamp of the edge node when PRE falls" \
        "Xclamp VSS edge edge PRE sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58" \
        ".ends start"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Shaper
# ------------------------------------------------------------------------------

# The sections in cascade on the ladder's levels, every MB gate on IREF, the
# mirror reference and the start pull-down. The reference current is drawn
# out of IREF.
proc husgen::netlist::shaper {sizes} {
    variable ports
    variable shaper_ports
    husgen::sizes::ladder $sizes
    set indices [dict get $sizes sections]
    set nets [dict create VB IREF PRE PRE VDD VDD VSS VSS]

    set lines [list "* shaper.spice    Sections in cascade on the level ladder" \
        "* Written by husgen netlist from [file tail [dict get $sizes file]], do not edit by hand." \
        "" ".subckt shaper [join $shaper_ports]" "* sections"]
    foreach index $indices {
        foreach port {INP INN OUTP OUTN} net [shaper_nets $sizes $index] {
            dict set nets $port $net
        }
        dict set nets VG vg$index
        lappend lines "Xsection$index [join [lmap port $ports {dict get $nets $port}]] section$index"
    }

    lappend lines "* level ladder"
    set levels [dict create VCM VCM VB IREF VDD VDD VSS VSS]
    foreach index $indices {
        dict set levels VG$index vg$index
    }
    lappend lines "Xladder [join [lmap port [ladder_ports $sizes] {dict get $levels $port}]] ladder"

    lappend lines {*}[reference $sizes] "* start pull-down" "Xstart PRE IREF VDD VSS start"
    lappend lines ".ends shaper"
    return [join $lines \n]\n
}

# The mirror reference: a diode string from VDD to IREF, or held, its drain
# one M1 V_SG over VCM as section 1's MB sees it, set by a replica of M1 at
# the reference's share of M1's strings (at least one) whose drain is IREF.
# The shaper takes the diode, which spreads the leg current less than the
# held reference once ff_hot is counted, and draws less
# (doc/studies/mirror_reference.md).
proc husgen::netlist::reference {sizes {variant diode}} {
    set series [dict get $sizes ref_series]
    set parallel [dict get $sizes ref_parallel]
    set bias [dict get $sizes bias_unit]
    switch -- $variant {
        diode {
            return [list "* mirror reference" {*}[strings ref $series $parallel IREF VDD IREF VDD $bias]]
        }
        held {
            set first [lindex [dict get $sizes sections] 0]
            set values [husgen::sizes::section $sizes $first]
            set share [husgen::sizes::reference_share $sizes $first]
            set replica [expr {max(1, int(round([dict get $values m1_parallel] * $share)))}]
            return [list "* mirror reference held at the V_SD of MB" \
                {*}[strings ref $series $parallel IREF VDD hold VDD $bias] \
                {*}[strings hold [dict get $values m1_series] $replica VCM hold IREF hold]]
        }
    }
    error "husgen: mirror reference '$variant' is not diode or held"
}

# Nets of the shaper on the inputs and outputs of section index, as
# {inp inn outp outn}. Section k's outputs are the inner nets outkp and outkn,
# and the last section's are OUTP and OUTN.
proc husgen::netlist::shaper_nets {sizes index} {
    set indices [dict get $sizes sections]
    set position [lsearch -exact $indices $index]
    if {$position < 0} {
        error "husgen: [dict get $sizes file]: no section$index"
    }
    if {$position == 0} {
        set inputs {INP INN}
    } else {
        set before [lindex $indices [expr {$position - 1}]]
        set inputs [list out${before}p out${before}n]
    }
    if {$index == [lindex $indices end]} {
        return [list {*}$inputs OUTP OUTN]
    }
    return [list {*}$inputs out${index}p out${index}n]
}

# The shaper followed by every subcircuit that it places but the leaf cells,
# so that the file holds the whole schematic.
proc husgen::netlist::shaper_file {sizes} {
    set cells [lmap index [dict get $sizes sections] {section $sizes $index}]
    return [join [list [shaper $sizes] {*}$cells [ladder $sizes] [start $sizes]] \n]
}

proc husgen::netlist::write_shaper {sizes folder} {
    return [husgen::write_text [file join $folder shaper.spice] [shaper_file $sizes]]
}

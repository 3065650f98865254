# ==============================================================================
# benches.tcl    ngspice decks of the biquad section
# ==============================================================================

namespace eval husgen::benches {
    variable points_per_decade  100
    variable sweep_start        10
    variable sweep_stop         100k
    variable edge_db            3

    # The nfet unit has no layout until the precharge switch is drawn, so a
    # bench places the kit device of cells/nfet_unit.spice in its place.
    variable nfet_device        {sky130_fd_pr__nfet_01v8 w=1 l=1}
}

# Reference current at 27 C, which is I_B scaled by the W/L of the reference
# string over that of one MB leg.
proc husgen::benches::nominal_reference {sizes index} {
    return [expr {[dict get $sizes i_bias] * [husgen::sizes::reference_share $sizes $index]}]
}

# ------------------------------------------------------------------------------
# ac bench of one section
# ------------------------------------------------------------------------------

proc husgen::benches::section {sizes index} {
    variable points_per_decade
    variable sweep_start
    variable sweep_stop
    variable edge_db
    husgen::sizes::section $sizes $index
    set bias [dict get $sizes bias_unit]
    set reference [list [dict get $sizes ref_series] [dict get $sizes ref_parallel]]
    set current [format %.6g [nominal_reference $sizes $index]]

    set lines [list "* section$index.sp    ac bench of biquad section $index" \
        "* Written by husgen benches from [file tail [dict get $sizes file]], do not edit by hand." \
        "" "* device under test" \
        "Xdut inp inn outp outn vg$index vb vdd 0 section$index" \
        "Vdd vdd 0 {vdd}"]

    # The bias parts run from their own supply, so Vdd carries the section alone.
    lappend lines "" "* mirror reference and levels" "Vbench vbench 0 {vdd}"
    lappend lines "Iref vb 0 {ptat * $current}"
    lappend lines {*}[husgen::netlist::strings ref {*}$reference vb vbench vb vbench $bias]
    if {[dict exists $sizes ladder]} {
        lappend lines {*}[ladder $sizes]
    } else {
        lappend lines {*}[diode_tie $sizes]
    }

    # A section after the first takes its input at the output level of the
    # one before, copied by an MB and M2 pair of that section.
    if {$index == 1} {
        set common vcm
    } else {
        set before [husgen::sizes::section $sizes [expr {$index - 1}]]
        set mb [list [dict get $before mb_series] [dict get $before mb_parallel]]
        set m2 [list [dict get $before m2_series] [dict get $before m2_parallel]]
        set common cm
        lappend lines "" "* input common mode at the output level of section [expr {$index - 1}]"
        lappend lines {*}[husgen::netlist::strings cmb {*}$mb vb vbench cm vbench $bias]
        lappend lines {*}[husgen::netlist::strings cm2 {*}$m2 vg[expr {$index - 1}] cm 0 cm]
    }
    lappend lines "" "* inputs" "Vip inp $common dc 0 ac 0.5" "Vin inn $common dc 0 ac 0.5 180"
    lappend lines "" "* corner temperature for the V_SD limit" "Btemp temp 0 V={temper}"

    lappend lines "" ".control" "set num_threads=1" "op" {*}[operating_point $index]
    # print writes every figure or none, so a band edge outside the sweep
    # leaves no figure behind the failed measure.
    lappend lines \
        "ac dec $points_per_decade $sweep_start $sweep_stop" \
        "let gain_db = vdb(outp, outn)" \
        "meas ac peak_db max gain_db" \
        "let edge_db = peak_db - $edge_db" \
        "meas ac f_low when gain_db=edge_db rise=1" \
        "meas ac f_high when gain_db=edge_db fall=1" \
        "let k_db = peak_db" \
        "let f0_hz = sqrt(f_low * f_high)" \
        "let q = f0_hz / (f_high - f_low)" \
        "print k_db f0_hz q" \
        ".endc" "" ".end"
    return [join $lines \n]\n
}

# Levels of a sizing without a ladder: every M2 gate at VSS, the paper's
# diode tie, and VCM at the output level of section 1, copied by an MB and M2
# pair of that section.
proc husgen::benches::diode_tie {sizes} {
    set first [husgen::sizes::section $sizes 1]
    set mb [list [dict get $first mb_series] [dict get $first mb_parallel]]
    set m2 [list [dict get $first m2_series] [dict get $first m2_parallel]]
    set lines [lmap index [dict get $sizes sections] {string cat "Vtie$index vg$index 0 0"}]
    lappend lines {*}[husgen::netlist::strings vcmb {*}$mb vb vbench vcm vbench [dict get $sizes bias_unit]]
    lappend lines {*}[husgen::netlist::strings vcm2 {*}$m2 vg1 vcm 0 vcm]
    return $lines
}

# The ladder's devices on the bench's nodes, fed from vbench.
proc husgen::benches::ladder {sizes} {
    variable nfet_device
    set nodes [dict create VDD vbench VSS 0 VB vb NREF nref]
    foreach port [lrange [husgen::netlist::ladder_ports $sizes] 0 end-3] {
        dict set nodes $port [string tolower $port]
    }
    return [lmap line [husgen::netlist::ladder_devices $sizes $nfet_device] {
        if {[string match "X*" $line]} {
            set fields [split $line]
            foreach position {1 2 3 4} {
                set net [lindex $fields $position]
                if {[dict exists $nodes $net]} {
                    lset fields $position [dict get $nodes $net]
                }
            }
            set line [join $fields]
        }
        set line
    }]
}

# Control lines that print the supply current, the levels and the V_SD of
# every MB, M1 and M2 string of the section, with the least margin over
# 4 U_T at the temperature of the run. Each half's strings share their ends,
# so the two halves give every string.
proc husgen::benches::operating_point {index} {
    set lines [list "let idd_na = -i(Vdd) * 1e9" \
        "let limit_mv = 4e3 * 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19" \
        "let vcm_v = v(vcm)" "let vg_v = v(vg$index)"]
    foreach {device high low} {mb vdd sp m1 sp out m2 out 0} {
        set name vsd_${device}_mv
        foreach half {p n} {
            set terminals [lmap node [list $high $low] {
                switch -- $node {
                    sp      {string cat "v(xdut.sp$half)"}
                    out     {string cat "v(out$half)"}
                    0       {string cat 0}
                    default {string cat "v($node)"}
                }
            }]
            lappend lines "let ${device}_$half = 1e3 * ([join $terminals { - }])"
        }
        lappend lines "let $name = [least ${device}_p ${device}_n]"
    }
    lappend lines "let least_mv = [least vsd_mb_mv vsd_m1_mv]" \
        "let least_mv = [least least_mv vsd_m2_mv]" \
        "let vsd_margin_mv = least_mv - limit_mv" \
        "print idd_na vcm_v vg_v limit_mv vsd_mb_mv vsd_m1_mv vsd_m2_mv vsd_margin_mv"
    return $lines
}

# The lesser of two vectors, in a form the control language evaluates.
proc husgen::benches::least {one other} {
    return "0.5 * ($one + $other - abs($one - $other))"
}

# Writes folder/sectionN.sp for section index and returns its path in a list.
proc husgen::benches::write {sizes index folder} {
    set text [section $sizes $index]
    return [list [husgen::write_text [file join $folder section$index.sp] $text]]
}

# ------------------------------------------------------------------------------
# Runs outside sign-off
# ------------------------------------------------------------------------------

# The first lines of a deck at a corner of the device model: the kit's
# models, the temperature, VDD and the PTAT factor of the reference.
proc husgen::benches::header {title corner vdd} {
    husgen::model::check_corners [list $corner]
    husgen::equations::positive VDD $vdd
    lassign [dict get $husgen::model::corners $corner] process temp ptat
    return [list "* $title" "* Written by husgen benches, do not edit by hand." "" \
        ".lib [husgen::kit_file combined sky130.lib.spice] $process" \
        ".temp $temp" ".param vdd=$vdd ptat=$ptat" \
        {*}[lmap cell {pfet_unit mirror_unit mim_unit} {
            string cat ".include " [file join $husgen::root cells $cell.spice]
        }] ""]
}

# The ac bench of section index on its schematic netlist at corner, a deck
# that runs on its own.
proc husgen::benches::standalone {sizes index corner vdd} {
    set lines [header "section${index}_$corner.sp    ac bench of section $index at $corner" \
        $corner $vdd]
    return [join $lines \n]\n[husgen::netlist::section $sizes $index]\n[section $sizes $index]
}

# A deck that measures the capacitance of one MiM unit at 1 kHz at corner.
proc husgen::benches::unit_capacitance {corner} {
    set lines [header "mim_unit_$corner.sp    capacitance of one MiM unit at $corner" $corner 0.6]
    lappend lines "Xc top 0 mim_unit" "Vc top 0 dc 0 ac 1" "" ".control" \
        "set num_threads=1" \
        "ac lin 1 1k 1k" \
        "let c_unit = -imag(i(Vc)) / (2 * pi * real(frequency))" \
        "print c_unit" \
        ".endc" "" ".end"
    return [join $lines \n]\n
}

# Runs text as folder/name.sp in ngspice and returns the printed figures of
# names as a dict. A figure that isn't printed, or isn't a number, is an error.
proc husgen::benches::simulate {folder name text names} {
    set deck [husgen::write_text [file join $folder $name.sp] $text]
    set output [husgen::run $folder {} [list ngspice -b [file tail $deck]]]
    set figures [dict create]
    foreach figure $names {
        if {![regexp -line "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $output -> value]} {
            error "husgen: $deck printed no $figure"
        }
        if {![string is double -strict $value]} {
            error "husgen: $deck printed $figure = $value, not a number"
        }
        dict set figures $figure $value
    }
    return $figures
}

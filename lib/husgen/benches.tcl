# ==============================================================================
# benches.tcl    ngspice decks of the biquad section
# ==============================================================================

namespace eval husgen::benches {
    variable points_per_decade  100
    variable sweep_start        10
    variable sweep_stop         100k
    variable edge_db            3
}

# Reference current at 27 C, which is I_B scaled by the W/L of the reference
# string over that of one MB leg.
proc husgen::benches::nominal_reference {sizes index} {
    set values [husgen::sizes::section $sizes $index]
    set reference [expr {double([dict get $sizes ref_parallel]) / [dict get $sizes ref_series]}]
    set leg [expr {double([dict get $values mb_parallel]) / [dict get $values mb_series]}]
    return [expr {[dict get $sizes i_bias] * $reference / $leg}]
}

# ------------------------------------------------------------------------------
# ac bench of one section
# ------------------------------------------------------------------------------

proc husgen::benches::section {sizes index} {
    variable points_per_decade
    variable sweep_start
    variable sweep_stop
    variable edge_db
    set values [husgen::sizes::section $sizes $index]
    set mb [list [dict get $values mb_series] [dict get $values mb_parallel]]
    set m2 [list [dict get $values m2_series] [dict get $values m2_parallel]]
    set reference [list [dict get $sizes ref_series] [dict get $sizes ref_parallel]]
    set current [format %.6g [nominal_reference $sizes $index]]

    set lines [list "* section$index.sp    ac bench of biquad section $index" \
        "* Written by husgen benches from [file tail [dict get $sizes file]], do not edit by hand." \
        "" "* device under test" \
        "Xdut inp inn outp outn vb vdd 0 section$index" \
        "Vdd vdd 0 {vdd}"]

    # The bias parts run from their own supply, so Vdd carries the section alone.
    lappend lines "" "* mirror reference" "Vbench vbench 0 {vdd}"
    lappend lines "Iref vb 0 {ptat * $current}"
    lappend lines {*}[husgen::netlist::strings ref {*}$reference vb vbench vb vbench]

    lappend lines "" "* input common mode at the output level of a section"
    lappend lines {*}[husgen::netlist::strings cmb {*}$mb vb vbench cm vbench]
    lappend lines {*}[husgen::netlist::strings cm2 {*}$m2 0 cm 0 cm]
    lappend lines "Vip inp cm dc 0 ac 0.5" "Vin inn cm dc 0 ac 0.5 180"

    # print writes every figure or none, so a band edge outside the sweep
    # leaves no figure behind the failed measure.
    lappend lines "" ".control" \
        "set num_threads=1" \
        "op" \
        "let idd_na = -i(Vdd) * 1e9" \
        "print idd_na" \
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
        ".include [file join $husgen::root cells pfet_unit.spice]" \
        ".include [file join $husgen::root cells mim_unit.spice]" ""]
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

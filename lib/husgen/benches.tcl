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

    # print writes both figures or neither, so a band edge outside the sweep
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
        "print k_db f0_hz" \
        ".endc" "" ".end"
    return [join $lines \n]\n
}

# Writes folder/sectionN.sp for section index and returns its path in a list.
proc husgen::benches::write {sizes index folder} {
    set text [section $sizes $index]
    return [list [husgen::write_text [file join $folder section$index.sp] $text]]
}

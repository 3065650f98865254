# ==============================================================================
# benches.tcl    ngspice decks of the sections and the shaper
# ==============================================================================

namespace eval husgen::benches {
    variable points_per_decade  100
    variable sweep_start        10
    variable sweep_stop         100k
    variable edge_db            3

    # Resistor and capacitor class of the corners that are not nominal
    variable rescaps {ss high ff low ss_cold high ff_hot low}

    # 4 U_T at the temperature of the run, the V_SD limit of every string
    variable limit_line {let limit_mv = 4e3 * 1.380649e-23 * (v(temp) + 273.15) / 1.602176634e-19}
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
        "Xdut inp inn outp outn vg$index vb pre vdd 0 section$index" \
        "Vdd vdd 0 {vdd}" "Vpre pre 0 0"]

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
    set nodes [dict create VDD vbench VSS 0 VB vb NREF nref]
    foreach port [lrange [husgen::netlist::ladder_ports $sizes] 0 end-3] {
        dict set nodes $port [string tolower $port]
    }
    return [lmap line [husgen::netlist::ladder_devices $sizes nfet_unit] {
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
    variable limit_line
    set lines [list "let idd_na = -i(Vdd) * 1e9" $limit_line \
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
# models with the corner's resistor and capacitor class, the temperature,
# VDD and the PTAT factor of the reference.
proc husgen::benches::header {title corner vdd} {
    husgen::model::check_corners [list $corner]
    husgen::equations::positive VDD $vdd
    lassign [dict get $husgen::model::corners $corner] process temp ptat
    return [list "* $title" "* Written by husgen benches, do not edit by hand." "" \
        {*}[library $process [rescap $corner]] \
        ".temp $temp" ".param vdd=$vdd ptat=$ptat" \
        {*}[lmap cell $husgen::cells::names {
            string cat ".include " [file join $husgen::root cells $cell.spice]
        }] ""]
}

# Resistor and capacitor class of a corner (nom, high or low), as signoff
# runs the specification's corners and their crossings.
proc husgen::benches::rescap {corner} {
    variable rescaps
    if {[dict exists $rescaps $corner]} {
        return [dict get $rescaps $corner]
    }
    return nom
}

# The lines of the kit's combined library section of process, with the
# resistor and capacitor parameters of class in place of the nominal ones.
# The kit's sections hold nominal passives only.
proc husgen::benches::library {process class} {
    set path [husgen::kit_file combined sky130.lib.spice]
    set lines {}
    set inside 0
    foreach line [split [husgen::read_text $path] \n] {
        if {[regexp "^\\.lib\\s+$process\\s*\$" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp {^\.endl} $line]} {
            break
        }
        if {!$inside || [string trim $line] eq "" || [string match "\\**" $line]} {
            continue
        }
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set typical [dict get {nom typical high high low low} $class]
            set file [string map [list parameters_res_nom parameters_res_$class \
                parameters_cap_nom parameters_cap_$class \
                res_typical__cap_typical res_${typical}__cap_$typical] $file]
            set line ".include [file join [file dirname $path] $file]"
        }
        lappend lines $line
    }
    if {!$inside} {
        error "husgen: $path has no section $process"
    }
    return $lines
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
# names as a dict.
proc husgen::benches::simulate {folder name text names} {
    set deck [husgen::write_text [file join $folder $name.sp] $text]
    set output [husgen::run $folder {} [list ngspice -b [file tail $deck]]]
    return [figures $deck $output $names]
}

# The figures of names that deck printed in output as "name = value", as a
# dict. A figure that isn't printed, or isn't a finite number, is an error.
proc husgen::benches::figures {deck output names} {
    # An error line, such as the startup bench's drift error, voids the run
    # whatever it printed after it.
    if {[regexp -line {^Error:.*$} $output line]} {
        error "husgen: $deck printed '[string trim $line]'"
    }
    set figures [dict create]
    foreach figure $names {
        if {![regexp -line "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $output -> value]} {
            error "husgen: $deck printed no $figure"
        }
        # Tcl takes nan and inf for doubles, and ngspice prints both.
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "husgen: $deck printed $figure = $value, not a number"
        }
        dict set figures $figure $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# ac bench and size check of the shaper
# ------------------------------------------------------------------------------

# Names of the figures the ac bench prints, in the order printed: the
# operating point, then the cascade's band, each section's centre frequency
# and the second section's over the first's.
proc husgen::benches::ac_figures {sizes} {
    set indices [dict get $sizes sections]
    set names [list idd_na vcm_v {*}[lmap index $indices {string cat vg${index}_v}] limit_mv]
    foreach index $indices {
        lappend names vsd_mb${index}_mv vsd_m1s${index}_mv vsd_m2s${index}_mv
    }
    lappend names vsd_margin_mv k_db f_low_hz f_high_hz fc_hz
    lappend names {*}[lmap index $indices {string cat f0_${index}_hz}]
    if {[llength $indices] > 1} {
        lappend names f0_ratio
    }
    return $names
}

# Names of the figures the size-check deck prints: the ac bench's and the
# input noise.
proc husgen::benches::check_figures {sizes} {
    return [list {*}[ac_figures $sizes] vin_uvrms]
}

# The voltage of a net of the shaper under Xdut, in the control language:
# ports on the bench's own nodes, inner nets through the instance.
proc husgen::benches::shaper_probe {net} {
    if {$net eq "VSS"} {
        return 0
    }
    if {$net in $husgen::netlist::shaper_ports} {
        return "v([string tolower $net])"
    }
    return "v(xdut.$net)"
}

# IREF at 27 C, the quarter of I_B that the logger's bias generator delivers.
# It is taken from I_B, not from the reference's strings, so a wrong mirror
# ratio in the sizing shows in the currents.
proc husgen::benches::shaper_reference {sizes} {
    return [expr {[dict get $sizes i_bias] * $husgen::sizes::reference_fraction}]
}

# Device lines of the shaper's benches: the shaper from Vdd with PRE low,
# the reference drawn out of IREF as reference times its nominal value, the
# inputs at the shaper's own VCM, and the temperature for the V_SD limit.
proc husgen::benches::shaper_devices {sizes {reference ptat}} {
    set current [format %.6g [shaper_reference $sizes]]
    return [list "* device under test" \
        "Xdut inp inn outp outn vcm iref pre vdd 0 shaper" \
        "Vdd vdd 0 {vdd}" "Vpre pre 0 0" \
        "" "* reference current" "Iref iref 0 {$reference * $current}" \
        "" "* inputs" "Vip inp vcm dc 0 ac 0.5" "Vin inn vcm dc 0 ac 0.5 180" \
        "" "* corner temperature for the V_SD limit" "Btemp temp 0 V={temper}"]
}

# Control lines after an op: the supply current, the levels, each string's
# V_SD and vsd_margin_mv, the least of them over limit_mv.
proc husgen::benches::operating_lines {sizes} {
    variable limit_line
    set indices [dict get $sizes sections]
    set lines [list "let idd_na = -i(Vdd) * 1e9" $limit_line "let vcm_v = v(vcm)"]
    foreach index $indices {
        lappend lines "let vg${index}_v = v(xdut.vg$index)"
    }
    set strings {}
    foreach index $indices {
        lassign [lmap net [husgen::netlist::shaper_nets $sizes $index] {shaper_probe $net}] - - outp outn
        foreach half {p n} output [list $outp $outn] {
            set source "v(xdut.xsection$index.sp$half)"
            lappend lines "let mb${index}_$half = 1e3 * (v(vdd) - $source)" \
                "let m1s${index}_$half = 1e3 * ($source - $output)" \
                "let m2s${index}_$half = 1e3 * $output"
        }
        foreach device [list mb$index m1s$index m2s$index] {
            lappend lines "let vsd_${device}_mv = [least ${device}_p ${device}_n]"
            lappend strings vsd_${device}_mv
        }
    }
    lappend lines "let least_mv = [lindex $strings 0]"
    foreach name [lrange $strings 1 end] {
        lappend lines "let least_mv = [least least_mv $name]"
    }
    lappend lines "let vsd_margin_mv = least_mv - limit_mv"
    return $lines
}

# Bench lines of the ac bench after the subcircuits: the shaper from Vdd with
# PRE low, the reference drawn out of IREF, the inputs at the shaper's own
# VCM, and the control lines of the operating point and ac figures, up to
# and without .endc.
proc husgen::benches::shaper_ac {sizes} {
    variable points_per_decade
    variable sweep_start
    variable sweep_stop
    set indices [dict get $sizes sections]
    set lines [list {*}[shaper_devices $sizes] "" ".control" "set num_threads=1" "op" \
        {*}[operating_lines $sizes]]
    set figures [ac_figures $sizes]
    set printed [lsearch -exact $figures vsd_margin_mv]
    lappend lines "print [lrange $figures 0 $printed]"

    # ac, the whole cascade and each section on its own input
    lappend lines "ac dec $points_per_decade $sweep_start $sweep_stop" \
        "let gain_db = vdb(outp, outn)" \
        {*}[band gain_db ""]
    foreach index $indices {
        lassign [lmap net [husgen::netlist::shaper_nets $sizes $index] {shaper_probe $net}] inp inn outp outn
        lappend lines "let gain${index}_db = db(($outp - $outn) / ($inp - $inn))" \
            {*}[band gain${index}_db $index] \
            "let f0_${index}_hz = sqrt(f_low$index * f_high$index)"
    }
    if {[llength $indices] > 1} {
        lassign $indices first second
        lappend lines "let f0_ratio = f0_${second}_hz / f0_${first}_hz"
    }
    # print writes every figure or none, so a band edge outside the sweep
    # leaves no figure behind the failed measure.
    lappend lines "let k_db = peak_db" "let f_low_hz = f_low" "let f_high_hz = f_high" \
        "let fc_hz = sqrt(f_low * f_high)" \
        "print [lrange $figures [expr {$printed + 1}] end]"
    return $lines
}

# A bench of the shaper as signoff runs it, which supplies the models, the
# corner's parameters and the cells: the title line of name.sp and the
# bench lines.
proc husgen::benches::shaper_deck {sizes name what lines} {
    husgen::sizes::ladder $sizes
    set lines [list "* $name.sp    $what" \
        "* Written by husgen benches from [file tail [dict get $sizes file]], do not edit by hand." \
        "" {*}$lines]
    return [join $lines \n]\n
}

# A bench of the shaper at corner that runs on its own: the header, the
# shaper on its schematic and the bench lines.
proc husgen::benches::shaper_standalone {sizes name what corner vdd lines} {
    set header [header "${name}_$corner.sp    $what at $corner" $corner $vdd]
    set cells [husgen::netlist::shaper_file $sizes]
    return [join [list {*}$header $cells {*}$lines] \n]\n
}

# Writes the shaper's bench name, one of the deck procedures of this
# namespace, as folder/name.sp and returns its path.
proc husgen::benches::write_bench {name sizes folder} {
    if {$name ni {ac noise thd tune startup}} {
        error "husgen: no shaper bench named '$name'"
    }
    return [husgen::write_text [file join $folder $name.sp] [$name $sizes]]
}

proc husgen::benches::ac {sizes} {
    return [shaper_deck $sizes ac "ac bench of the shaper" [list {*}[shaper_ac $sizes] \
        "set wr_singlescale" "set wr_vecnames" "wrdata ac.txt gain_db gain1_db gain2_db" ".endc" "" ".end"]]
}

# ------------------------------------------------------------------------------
# Startup bench of the shaper
# ------------------------------------------------------------------------------

namespace eval husgen::benches {
    # Timing of a run (s). Enable is the start of the VDD ramp, which comes
    # after the power cycle's fall and off time in every case, so that one
    # timeline serves both starts.
    variable ramp               10e-6
    variable off_time           0.1e-3
    variable pre_edge           10e-9
    variable pre_level          1.8
    variable rail               0.3
    variable vcm_load           1p
    variable max_step           2e-6
    variable after_enable       8e-3

    # PRE released after enable (s): the earliest is 0.05 ms after VDD is
    # up, the latest was found with this bench (doc/shaper.md Section 7).
    variable release_earliest   0.06e-3
    variable release_latest     0.5e-3

    # Settling bands and the drift that fails a run (V)
    variable settle_vd          1e-3
    variable settle_vc          5e-3
    variable drift_window       1e-3
    variable drift_limit        0.1e-3

    # Cases as name, power cycle, release, offset, run under mismatch
    variable startup_cases {
        discharged_early  0  earliest  0  0
        discharged_late   0  latest    0  1
        cycle_early       1  earliest  0  0
        cycle_late        1  latest    0  0
        offset_late       0  latest    1  0
    }
}

proc husgen::benches::enable_time {} {
    variable ramp
    variable off_time
    return [expr {$ramp + $off_time}]
}

# Absolute time of PRE's fall for a release of earliest or latest.
proc husgen::benches::release_time {which} {
    variable release_earliest
    variable release_latest
    switch -- $which {
        earliest {return [expr {[enable_time] + $release_earliest}]}
        latest   {return [expr {[enable_time] + $release_latest}]}
    }
    error "husgen: PRE release '$which' is not earliest or latest"
}

proc husgen::benches::seconds {value} {
    return [format %.6g $value]
}

# Three sigma of the input offset of the M1 pair of section index, from the
# kit's threshold mismatch of pfet_01v8_lvt over every unit of one half.
proc husgen::benches::offset_parameter {sizes index} {
    set values [husgen::sizes::section $sizes $index]
    set units [expr {[dict get $values m1_series] * [dict get $values m1_parallel]}]
    return "{3 * sqrt(2) * sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt / sqrt($units)}"
}

# The greater of two values, in a form the control language evaluates.
proc husgen::benches::greatest {one other} {
    return "0.5 * ($one + $other + abs($one - $other))"
}

# Control lines that set name_ms to the last time, in ms after enable, at
# which any of terms lies outside its band, and fail the run if the first
# term still drifts by more than the limit over the last window of the run.
# Each term is {expression final band}, final a control variable set from
# the operating point. A run never outside gives 0.
proc husgen::benches::settle_lines {name terms enable} {
    variable drift_window
    variable drift_limit
    set outside [join [lmap term $terms {
        lassign $term expression final band
        string cat "(abs($expression - \$$final) gt $band)"
    }] " or "]
    set drifting [lindex $terms 0 0]
    return [list \
        "let outside_$name = $outside" \
        "let last_$name = vecmax(outside_$name * time) - [seconds $enable]" \
        "let ${name}_ms = 1e3 * [greatest last_$name 0]" \
        "let end_$name = length(time) - 1" \
        "let tail_$name = time ge (time\[end_$name\] - [seconds $drift_window])" \
        "let drift_$name = vecmax(abs($drifting - $drifting\[end_$name\]) * tail_$name)" \
        "if drift_$name > [seconds $drift_limit]" \
        "  let drift_mv = 1e3 * drift_$name" \
        "  echo \"Error: startup: $name drifts by \$&drift_mv mV over the last [seconds [expr {$drift_window * 1e3}]] ms of its run\"" \
        "end"]
}

# Control lines that keep the greatest of name over the runs in the control
# variable variable, which must be set before the first run.
proc husgen::benches::keep_greatest {variable name} {
    return [list "let greatest_$name = [greatest \$$variable $name]" \
        "set $variable = \"\$&greatest_$name\""]
}

# Differential voltages across every C1 and C2 of the shaper, as
# {name expression} in mV.
proc husgen::benches::capacitor_probes {sizes} {
    set probes {}
    foreach index [dict get $sizes sections] {
        lassign [lmap net [husgen::netlist::shaper_nets $sizes $index] {shaper_probe $net}] - - outp outn
        lappend probes c1s$index "1e3 * abs(v(xdut.xsection$index.spp) - v(xdut.xsection$index.spn))"
        lappend probes c2s$index "1e3 * abs($outp - $outn)"
    }
    return $probes
}

# Control lines of one case: its parameters, the operating point with PRE
# low as the final value, the run from enable and its measurements.
proc husgen::benches::startup_case {sizes name cycle release offset} {
    variable settle_vd
    variable settle_vc
    variable after_enable
    variable max_step
    set enable [enable_time]
    set fall [release_time $release]
    set stop [expr {$enable + $after_enable}]

    set lines [list "alterparam cycle=$cycle" "alterparam release=[seconds $fall]" "alterparam offset=$offset" \
        "reset" "op" \
        "let ${name}_vd_op_v = v(outp) - v(outn)" \
        "let ${name}_vc_op_v = (v(outp) + v(outn)) / 2" \
        "print ${name}_vd_op_v ${name}_vc_op_v" \
        "set vd_final = \"\$&${name}_vd_op_v\"" \
        "set vc_final = \"\$&${name}_vc_op_v\""]
    # The discharged start begins from every node at 0 V, the power cycle
    # from the operating point with the input railed.
    set start [expr {$cycle ? "" : " uic"}]
    lappend lines "tran [seconds $max_step] [seconds $stop] 0 [seconds $max_step]$start" \
        "let vd = v(outp) - v(outn)" \
        "let vc = (v(outp) + v(outn)) / 2"
    lappend lines {*}[settle_lines settle_$name [list \
        [list vd vd_final $settle_vd] [list vc vc_final $settle_vc]] $enable]
    lappend lines "print settle_${name}_ms" {*}[keep_greatest latest settle_${name}_ms]

    set columns {vd vc}
    if {$cycle} {
        foreach {probe expression} [capacitor_probes $sizes] {
            lappend lines "let $probe = $expression" \
                "meas tran ${name}_${probe}_mv find $probe at=[seconds $fall]" \
                {*}[keep_greatest residual ${name}_${probe}_mv]
            lappend columns $probe
        }
    }
    lappend lines "wrdata startup_$name.txt [join $columns]"
    return $lines
}

# The startup bench of the shaper as signoff runs it. Under mismatch, which
# the kit's MC_MM_SWITCH tells, only the cases marked for it run.
proc husgen::benches::startup {sizes} {
    return [shaper_deck $sizes startup "startup bench of the shaper" [startup_bench $sizes]]
}

# Bench lines of the startup bench after the subcircuits, with .end.
proc husgen::benches::startup_bench {sizes} {
    variable ramp
    variable pre_edge
    variable pre_level
    variable rail
    variable vcm_load
    variable startup_cases
    husgen::sizes::ladder $sizes
    set current [format %.6g [shaper_reference $sizes]]
    set enable [enable_time]
    set up [expr {$enable + $ramp}]
    set first [lindex [dict get $sizes sections] 0]

    set lines [list "* device under test" \
        "Xdut inp inn outp outn vcm iref pre vdd 0 shaper" \
        "Cvcm vcm 0 $vcm_load" \
        "" "* case of the run, set by alterparam" \
        ".param cycle=0 release=[seconds [release_time latest]] offset=0" \
        ".param iref_nominal={ptat * $current}" \
        ".param offset_3sigma=[offset_parameter $sizes $first]" \
        "" "* supply and reference, down in the power cycle and up at enable" \
        "Vdd vdd 0 dc {vdd} pwl(0 {cycle * vdd} [seconds $ramp] 0 [seconds $enable] 0 [seconds $up] {vdd})" \
        "Iref iref 0 dc {iref_nominal} pwl(0 {cycle * iref_nominal} [seconds $ramp] 0 [seconds $enable] 0 [seconds $up] {iref_nominal})" \
        "Vpre pre 0 dc 0 pwl(0 0 [seconds $enable] 0 [seconds [expr {$enable + $pre_edge}]] $pre_level {release} $pre_level {release + [seconds $pre_edge]} 0)" \
        "" "* inputs railed in the power cycle and at VCM from enable, offset on INP" \
        "Voffset inpo vcm dc {offset * offset_3sigma}" \
        "Vip inp inpo dc 0 pwl(0 {cycle * $rail} [seconds $enable] {cycle * $rail} [seconds $up] 0)" \
        "Vin inn vcm dc 0 pwl(0 {-cycle * $rail} [seconds $enable] {-cycle * $rail} [seconds $up] 0)" \
        "" "* mismatch sample or not" \
        "Bsample sample 0 V={MC_MM_SWITCH}" \
        "" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "op" "let sample_flag = v(sample)" "set sample = \"\$&sample_flag\"" \
        "set latest = 0" "set residual = 0"]
    foreach {name cycle release offset mismatch} $startup_cases {
        set body [startup_case $sizes $name $cycle $release $offset]
        lappend lines "* case $name"
        if {$mismatch} {
            lappend lines {*}$body
        } else {
            lappend lines "if \$sample < 0.5" {*}[lmap line $body {string cat "  " $line}] "end"
        }
    }
    lappend lines "let t_settle_ms = \$latest" "print t_settle_ms" \
        "if \$sample < 0.5" \
        "  let precharge_residual_mv = \$residual" \
        "  print precharge_residual_mv" \
        "end" \
        ".endc" "" ".end"
    return $lines
}

# The startup bench at corner, standalone: the shaper on its schematic and
# the bench.
proc husgen::benches::startup_check {sizes corner vdd} {
    return [shaper_standalone $sizes startup "startup bench of the shaper" $corner $vdd [startup_bench $sizes]]
}

# Bench lines of the size check after the subcircuits: the ac bench and the
# input noise over the cascade's band.
proc husgen::benches::shaper_bench {sizes} {
    return [list {*}[shaper_ac $sizes] {*}[noise_lines] ".endc" "" ".end"]
}

# Control lines of the input noise over the cascade's band, after the ac
# figures, in the noise plot.
proc husgen::benches::noise_lines {} {
    variable points_per_decade

    # ngspice ends a dec sweep on the first point past its stop, so the noise
    # runs on a lin sweep that ends on f_high, at the step of the lower edge's
    # decade or finer. Its onoise_total integrates each noise source on its
    # own and comes out nan when a source's path to the output cancels, as the
    # ladder's levels do at ff, so the spectrum of the plot before, in
    # V/sqrt(Hz), is integrated here by trapezoids instead.
    return [list "let noise_points = ceil((f_high - f_low) / (f_low * (10^(1 / $points_per_decade) - 1))) + 1" \
        "let peak_gain = 10^(peak_db / 20)" \
        "set peak_gain = \"\$&peak_gain\"" \
        "noise v(outp, outn) Vip lin \$&noise_points \$&f_low \$&f_high" \
        "setplot previous" \
        "let density = onoise_spectrum^2" \
        "let last = length(frequency) - 1" \
        "let steps = (density\[0,last-1\] + density\[1,last\]) * (frequency\[1,last\] - frequency\[0,last-1\])" \
        "let vin_uvrms = 1e6 * sqrt(mean(steps) * last / 2) / \$peak_gain" \
        "print vin_uvrms"]
}

# The noise bench of the shaper as signoff runs it: the ac bench, whose
# band and peak gain the noise integral takes, and the input noise.
proc husgen::benches::noise {sizes} {
    return [shaper_deck $sizes noise "noise bench of the shaper" [list {*}[shaper_ac $sizes] \
        "set wr_singlescale" "set wr_vecnames" {*}[noise_lines] "wrdata noise.txt onoise_spectrum" \
        ".endc" "" ".end"]]
}

# Measure lines of the peak of gain and its two edges, edge_db under the peak,
# as peak_dbSUFFIX, f_lowSUFFIX and f_highSUFFIX.
proc husgen::benches::band {gain suffix} {
    variable edge_db
    return [list "meas ac peak_db$suffix max $gain" \
        "let edge_db$suffix = peak_db$suffix - $edge_db" \
        "meas ac f_low$suffix when $gain=edge_db$suffix rise=1" \
        "meas ac f_high$suffix when $gain=edge_db$suffix fall=1"]
}

# The size-check deck of the shaper at corner, standalone: the section
# netlists, the ladder and the shaper on the schematic, and the bench.
proc husgen::benches::shaper_check {sizes corner vdd} {
    return [shaper_standalone $sizes check "size check of the shaper" $corner $vdd [shaper_bench $sizes]]
}

# Runs the size-check deck at every one of corners, dealt to jobs workers in
# turn under folder/workerN, and returns a dict of corner and figures.
proc husgen::benches::run_checks {sizes folder corners vdd jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "husgen: jobs of '$jobs' is not a count of workers"
    }
    if {![llength $corners]} {
        error "husgen: no corner to check"
    }
    husgen::model::check_corners $corners
    set seen {}
    foreach corner $corners {
        if {$corner in $seen} {
            error "husgen: corner $corner is given twice"
        }
        lappend seen $corner
    }
    set texts [dict create]
    foreach corner $corners {
        dict set texts $corner [shaper_check $sizes $corner $vdd]
    }

    # decks
    set decks [dict create]
    set queues {}
    set worker 0
    foreach group [deal $corners $jobs] {
        incr worker
        set queue {}
        foreach corner $group {
            set path [file join [file normalize $folder] worker$worker check_$corner.sp]
            dict set decks $corner [husgen::write_text $path [dict get $texts $corner]]
            lappend queue $path
        }
        lappend queues $queue
    }
    husgen::model::run_decks $queues

    # figures
    set names [check_figures $sizes]
    set result [dict create]
    foreach corner $corners {
        set deck [dict get $decks $corner]
        set log [husgen::read_text [file rootname $deck].log "no ngspice log"]
        dict set result $corner [figures $deck $log $names]
    }
    return $result
}

# Deals items to count workers in turn and returns one list per worker.
proc husgen::benches::deal {items count} {
    set groups [lrepeat $count {}]
    set index 0
    foreach item $items {
        lset groups [expr {$index % $count}] end+1 $item
        incr index
    }
    return $groups
}

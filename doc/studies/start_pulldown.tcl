#!/usr/bin/env tclsh
# ==============================================================================
# start_pulldown.tcl    Shaper start-up with and without the start pull-down
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require husgen

if {$argc > 1} {
    puts stderr "husgen: usage: tclsh doc/studies/start_pulldown.tcl ?SIZES?"
    exit 1
}
set sizes_path [file normalize [expr {$argc ? [lindex $argv 0] : [file join $root build size shaper.tcl]}]]
if {[catch {husgen::sizes::load $sizes_path} sizes]} {
    puts stderr $sizes
    exit 1
}
set work  [file join $root build study_start]
set decks_folder [file join $work decks]

# ------------------------------------------------------------------------------
# Bench values
# ------------------------------------------------------------------------------
set vdd          0.6
set ramp         10e-6
set pre_high     1.8
set pre_edge     10e-9
set vcm_load     1e-12
set stop_time    5e-3
set max_step     0.5u
set charge_time  3e-3
set jobs         2

set corners      {tt ss ff tt_cold tt_hot}
set crossings    {ss_cold ff_hot}
set widths       {0.1e-3 1e-3}
set plain_width  1e-3
set offset_corners {ss tt_cold ss_cold}

# VD of the offset cases settles only after PRE falls and still drifts at
# 5 ms, so they run longer
set offset_stop  9e-3

# Units of the sense string tried against the written one
set sense_trial  2

# Settling bands in V, each node measured by its own settle_lines of the
# startup bench, in the order of the settling table
set bands {vb 1e-3 vg 1e-3 vcm 5e-3 vd 1e-3}

# The negative swing of the kick node is timed under this level, near where
# the n+ drain on that node starts to conduct.
set swing_level  -0.3

# The supply current while PRE is high is read this long before PRE falls
set pre_sample   1e-6

# Each edge of PRE draws a displacement current from VDD through the
# pull-down's MiM and the precharge switches, so the supply peak is given
# again without this time after either edge
set edge_time    1e-6

# The offset case holds three sigma of section 1's M1 pair at the input.
# A_VT of pfet_01v8_lvt is 10.89 mV um, and a unit pfet is 1 um by 1 um.
set a_vt         10.89e-3
set unit_area    1.0

# The kit's nfet of the pull-down, for its drain current
set pull_current "@m.xdut.xstart.xpull.msky130_fd_pr__nfet_01v8\[id\]"

# ------------------------------------------------------------------------------
# Attempts at the kick node's swing
# ------------------------------------------------------------------------------
set nfet_kit   sky130_fd_pr__nfet_01v8
set pfet_kit   sky130_fd_pr__pfet_01v8
set mim_kit    sky130_fd_pr__cap_mim_m3_1
set short      "w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
set long       "w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
set clamp_kit  "sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58"

# pull-down, sense and clearing mirror, the same in every attempt
set shared_lines [list "Xpull VB kick VSS VSS $nfet_kit $short" \
    "Xsense_1_01 sense_top VB VDD VDD mirror_unit" \
    "Xenable sense_top PRE sense VSS $nfet_kit $short" \
    "Xdiode sense sense VSS VSS $nfet_kit $long" \
    "Xclear kick sense VSS VSS $nfet_kit $long"]

# The former arrangement: a MiM of side um onto the kick node, clamped there
# by count clamps
proc coupled {side count} {
    global mim_kit shared_lines clamp_kit
    set lines [list "Xcouple PRE kick $mim_kit w=$side l=$side" {*}$shared_lines]
    for {set clamp 1} {$clamp <= $count} {incr clamp} {
        lappend lines "Xclamp[expr {$count > 1 ? $clamp : ""}] VSS kick kick PRE $clamp_kit"
    }
    return $lines
}

# A MiM of side um onto edge, the pass device from edge to the kick node and,
# for a hold of more than 0, a MiM of hold um from the kick node to VSS
proc passed {side pass hold} {
    global mim_kit shared_lines clamp_kit
    set lines [list "Xcouple PRE edge $mim_kit w=$side l=$side" "Xpass kick VSS edge PRE $pass"]
    if {$hold > 0} {
        lappend lines "Xhold kick VSS $mim_kit w=$hold l=$hold"
    }
    return [list {*}$lines {*}$shared_lines "Xclamp VSS edge edge PRE $clamp_kit"]
}

# In the order in which they were tried, each as its device lines in place
# of the written ones. The written pull-down is the unit pass with a hold of 2.
set attempts [dict create \
    former       [coupled 4 1] \
    couple_3     [coupled 3 1] \
    couple_2     [coupled 2 1] \
    clamp_4x     [coupled 4 4] \
    pass_unit    [passed 4 pfet_unit 0] \
    pass_kit     [passed 4 "$pfet_kit $short" 0] \
    kit_hold_2   [passed 4 "$pfet_kit $short" 2] \
    kit_hold_3   [passed 4 "$pfet_kit $short" 3] \
    kit_couple_5 [passed 5 "$pfet_kit $short" 2]]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

proc pair_offset {sizes} {
    global a_vt unit_area
    set values [husgen::sizes::section $sizes [lindex [dict get $sizes sections] 0]]
    set area [expr {[dict get $values m1_series] * [dict get $values m1_parallel] * $unit_area}]
    return [expr {3 * sqrt(2) * $a_vt / sqrt($area)}]
}

# A case of the bench. sense is the unit count of the sense string, or ""
# for the string as written, and attempt the name of an attempt, or "".
proc case {corner width start offset {sense ""} {attempt ""}} {
    global stop_time offset_stop
    set name [expr {$start ? "start" : "plain"}]_${corner}_[expr {round($width * 1e6)}]u
    if {$sense ne ""} {
        set name sense${sense}_$name
    }
    if {$attempt ne ""} {
        set name ${attempt}_$name
    }
    if {$offset != 0} {
        set name offset_$name
    }
    return [dict create name $name corner $corner width $width start $start offset $offset \
        sense $sense attempt $attempt stop [expr {$offset != 0 ? $offset_stop : $stop_time}]]
}

set cases {}
foreach corner [list {*}$corners {*}$crossings] {
    foreach start {1 0} {
        foreach width $widths {
            lappend cases [case $corner $width $start 0]
        }
    }
}
set offset [pair_offset $sizes]
foreach corner $offset_corners {
    foreach start {1 0} {
        lappend cases [case $corner $plain_width $start $offset]
    }
}
foreach corner [list {*}$corners {*}$crossings] {
    foreach width $widths {
        lappend cases [case $corner $width 1 0 $sense_trial]
    }
}
foreach attempt [dict keys $attempts] {
    foreach corner [list {*}$corners {*}$crossings] {
        lappend cases [case $corner $plain_width 1 0 "" $attempt]
    }
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The shaper file with the Xstart line taken out of the shaper's own text
proc without_start {text} {
    if {[regsub -line {^Xstart .*\n} $text {} text] != 1} {
        error "husgen: the shaper file has no single Xstart line"
    }
    return $text
}

# The shaper file with a 0 V source between IREF and the VB port of Xstart,
# which meters what the start subcircuit draws from VB
proc metered_start {text} {
    set line "Xstart PRE IREF VDD VSS start"
    if {[regsub -line "^$line\$" $text "Xstart PRE start_vb VDD VSS start\nVstart IREF start_vb 0" text] != 1} {
        error "husgen: the shaper file has no single '$line'"
    }
    return $text
}

# The shaper file with a sense string of units mirror units in series
proc with_sense {text units} {
    set count [regsub -all -line {^Xsense_.*\n} $text {} text]
    set enable [string first "\nXenable " $text]
    if {!$count || $enable < 0} {
        error "husgen: the start subcircuit has no sense string before Xenable"
    }
    set lines [husgen::netlist::strings sense $units 1 VB VDD sense_top VDD mirror_unit]
    return [string replace $text $enable $enable "\n[join $lines \n]\n"]
}

# The shaper file with lines in place of every line between the start
# subcircuit's .subckt and .ends
proc with_start {text lines} {
    set open [regexp -all -line -indices {^\.subckt start .*$} $text]
    set close [regexp -all -line {^\.ends start$} $text]
    if {$open != 1 || $close != 1} {
        error "husgen: the shaper file has no single start subcircuit"
    }
    regexp -line -indices {^\.subckt start .*$} $text header
    regexp -line -indices {^\.ends start$} $text ending
    return [string cat [string range $text 0 [lindex $header 1]] \n [join $lines \n] \n \
        [string range $text [lindex $ending 0] end]]
}

# Whether the start subcircuit of a shaper file has an edge node
proc has_edge {text} {
    set from [string first "\n.subckt start " $text]
    return [expr {$from >= 0 && [regexp -line {^X\S+ .*\medge\M} [string range $text $from end]]}]
}

# Nodes that the deck settles, each with its band, as {vector band}
proc settle_nodes {sizes} {
    global bands
    set nodes [list vb [dict get $bands vb]]
    foreach index [dict get $sizes sections] {
        lappend nodes vg$index [dict get $bands vg]
    }
    return [list {*}$nodes vcm [dict get $bands vcm] vd [dict get $bands vd]]
}

proc deck_text {sizes case} {
    global vdd ramp pre_high pre_edge vcm_load max_step pull_current attempts
    dict with case {}
    set label [expr {$start ? "with the start pull-down" : "without the start pull-down"}]
    if {$offset != 0} {
        append label [format ", %.1f mV offset" [expr {$offset * 1e3}]]
    }
    if {$sense ne ""} {
        append label ", sense string of $sense mirror [expr {$sense == 1 ? "unit" : "units"}]"
    }
    if {$attempt ne ""} {
        append label ", attempt $attempt"
    }
    set lines [husgen::benches::header \
        "$name.sp    start-up at $corner, PRE [expr {$width * 1e3}] ms, $label" $corner $vdd]
    set cells [husgen::netlist::shaper_file $sizes]
    if {$attempt ne ""} {
        set cells [with_start $cells [dict get $attempts $attempt]]
    }
    if {$start} {
        set cells [metered_start $cells]
    } else {
        set cells [without_start $cells]
    }
    if {$sense ne ""} {
        set cells [with_sense $cells $sense]
    }
    set current [format %.6g [husgen::benches::shaper_reference $sizes]]
    set fall [expr {$width + $pre_edge}]
    set half [format %.6g [expr {$offset / 2}]]

    lappend lines $cells "* device under test" \
        "Xdut inp inn outp outn vcm iref pre vdd 0 shaper" \
        "Cvcm vcm 0 $vcm_load" \
        "" "* supply, reference and PRE from enable" \
        "Vdd  vdd  0 dc {vdd} pwl(0 0 $ramp {vdd})" \
        "Iref iref 0 dc {ptat * $current} pwl(0 0 $ramp {ptat * $current})" \
        "Vpre pre  0 dc 0 pwl(0 0 $pre_edge $pre_high $width $pre_high $fall 0)" \
        "" "* inputs on VCM" "Vip inp vcm $half" "Vin inn vcm [expr {-$half}]" ""

    # Trapezoidal integration rings on the capacitor currents from step to
    # step, which shows in the supply current, so the decks use Gear.
    lappend lines ".option method=gear" "" ".control" "set num_threads=1" \
        "set wr_singlescale" "set wr_vecnames"

    # operating point with PRE low, the final value of every settled node
    set probes [list vb v(iref) vcm v(vcm) vd "v(outp) - v(outn)" idd "-i(Vdd)"]
    foreach index [dict get $sizes sections] {
        lappend probes vg$index [husgen::benches::shaper_probe vg$index]
    }
    if {$start} {
        lappend probes pull $pull_current leak i(v.xdut.vstart)
    }
    lappend lines "op"
    foreach {vector expression} $probes {
        lappend lines "let ${vector}_op = $expression"
    }
    lappend lines "print [join [lmap {vector -} $probes {string cat ${vector}_op}]]"
    foreach {node -} [settle_nodes $sizes] {
        lappend lines "set ${node}_final = \"\$&${node}_op\""
    }

    # transient from enable, settled by the startup bench's lines
    if {$start} {
        lappend lines "save all $pull_current"
        lappend probes kick v(xdut.xstart.kick)
        if {[has_edge $cells]} {
            lappend probes edge v(xdut.xstart.edge)
        }
    }
    lappend lines "tran 0.1u $stop 0 $max_step uic"
    foreach {vector expression} $probes {
        lappend lines "let $vector = $expression"
    }
    set settled {}
    foreach {node band} [settle_nodes $sizes] {
        lappend lines {*}[husgen::benches::settle_lines settle_$node [list [list $node ${node}_final $band]] 0]
        lappend settled settle_${node}_ms
    }
    lappend lines "print [join $settled]"
    lappend lines "wrdata $name.txt [join [dict keys $probes]]" ".endc" "" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Traces and figures
# ------------------------------------------------------------------------------

# Columns of a wrdata file written with wr_singlescale and wr_vecnames
proc read_traces {path} {
    set lines [split [string trim [husgen::read_text $path "no traces"]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "husgen: $path: no time column"
    }
    set traces [dict create]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "husgen: $path: a row of [llength $values] values under [llength $names] names"
        }
        foreach name $names value $values {
            dict lappend traces $name $value
        }
    }
    if {[llength [dict get $traces time]] < 100} {
        error "husgen: $path: too few rows"
    }
    return $traces
}

# Values that the deck printed as "name = value". Tcl takes nan for a
# double, so a value must be a plain finite number.
proc printed {log names} {
    set text [husgen::read_text $log "no ngspice log"]
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]
                || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "husgen: $log: no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Names of the settle lines whose first term still drifted at the end of the
# run, from their error lines in the log
proc drifting {log} {
    set text [husgen::read_text $log "no ngspice log"]
    set names {}
    foreach {- name} [regexp -all -inline -line {^Error: startup: (\S+) drifts by .*$} $text] {
        lappend names $name
    }
    return $names
}

# A settling time in ms from settle_lines, or "" when the node was outside
# its band at the last sample of a run of stop seconds.
proc settled {value stop} {
    if {$value >= $stop * 1e3 * (1 - 1e-6)} {
        return ""
    }
    return $value
}

# Trapezoid integral of a trace from its first point to until
proc integral {times values until} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 >= $until} {
            break
        }
        if {$t1 > $until} {
            set v1 [expr {$v0 + ($v1 - $v0) * ($until - $t0) / ($t1 - $t0)}]
            set t1 $until
        }
        set sum [expr {$sum + ($t1 - $t0) * ($v0 + $v1) / 2}]
    }
    return $sum
}

# Least and greatest of a trace from start to stop
proc extremes {times values start stop} {
    set least ""
    set greatest ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    return [list $least $greatest]
}

# A trace interpolated at time
proc value_at {times values time} {
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 <= $time && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v0 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    error "husgen: no sample at $time s"
}

# Time that a trace spends under level after start, summed over samples
proc time_under {times values level start} {
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 < $start} {
            continue
        }
        if {$v0 < $level && $v1 < $level} {
            set total [expr {$total + $t1 - $t0}]
        } elseif {($v0 < $level) != ($v1 < $level)} {
            set under [expr {($level - min($v0, $v1)) / abs($v1 - $v0)}]
            set total [expr {$total + ($t1 - $t0) * $under}]
        }
    }
    return $total
}

# The kick is taken to end at the last time, while PRE is high, that the
# pull-down sinks more than IREF.
proc kick_end {times pull reference width} {
    set end ""
    foreach time $times current $pull {
        if {$time > $width} {
            break
        }
        if {$current > $reference} {
            set end $time
        }
    }
    return $end
}

proc figures {sizes case} {
    global decks_folder charge_time swing_level pre_sample edge_time
    dict with case {}
    set names [list vb vcm vd idd {*}[lmap index [dict get $sizes sections] {string cat vg$index}]]
    if {$start} {
        lappend names pull leak
    }
    set log [file join $decks_folder $name.log]
    set finals [printed $log [lmap trace $names {string cat ${trace}_op}]]
    set nodes [dict keys [settle_nodes $sizes]]
    set times_ms [printed $log [lmap node $nodes {string cat settle_${node}_ms}]]
    set traces [read_traces [file join $decks_folder $name.txt]]
    set times [dict get $traces time]

    # settling from the bench's lines, bias the latest but VD
    set result [dict create]
    set bias 0.0
    foreach node $nodes {
        set time [settled [dict get $times_ms settle_${node}_ms] $stop]
        dict set result settle_$node $time
        if {$node ne "vd"} {
            set bias [expr {$time eq "" || $bias eq "" ? "" : max($bias, $time)}]
        }
    }
    dict set result settle_bias $bias
    dict set result drifting [lmap line [drifting $log] {string map {settle_ ""} $line}]
    set off 0.0
    foreach node $nodes {
        set off [expr {max($off, abs([lindex [dict get $traces $node] end] - [dict get $finals ${node}_op]))}]
    }
    dict set result end_off $off

    # largest departure from the operating point once PRE has fallen
    foreach trace $names {
        if {$trace ni {idd pull leak vd vcm}} {
            lassign [extremes $times [dict get $traces $trace] $width $stop] least greatest
            set final [dict get $finals ${trace}_op]
            dict set result after_$trace [expr {max($greatest - $final, $final - $least)}]
        }
    }

    # supply and VB
    set idd [dict get $traces idd]
    dict set result idd_peak [lindex [extremes $times $idd 0 $stop] 1]
    dict set result idd_late [expr {max([lindex [extremes $times $idd $edge_time $width] 1],
        [lindex [extremes $times $idd [expr {$width + $edge_time}] $stop] 1])}]
    dict set result charge [integral $times $idd $charge_time]
    dict set result idd_op [dict get $finals idd_op]
    dict set result idd_pre [value_at $times $idd [expr {$width - $pre_sample}]]
    dict set result vb_op [dict get $finals vb_op]
    dict set result vb_high [lindex [extremes $times [dict get $traces vb] 0 $stop] 1]
    dict set result vb_low [lindex [extremes $times [dict get $traces vb] 0 $stop] 0]

    # kick and edge nodes
    foreach key {kick_high kick_low kick_end kick_under pull_peak edge_low edge_end pull_op leak_op} {
        dict set result $key ""
    }
    if {$start} {
        lassign [dict get $husgen::model::corners $corner] - - ptat
        set reference [expr {$ptat * [husgen::benches::shaper_reference $sizes]}]
        set kick [dict get $traces kick]
        dict set result kick_high [lindex [extremes $times $kick 0 $width] 1]
        dict set result kick_low [lindex [extremes $times $kick $width $stop] 0]
        dict set result kick_under [time_under $times $kick $swing_level $width]
        dict set result kick_end [kick_end $times [dict get $traces pull] $reference $width]
        dict set result pull_peak [lindex [extremes $times [dict get $traces pull] 0 $width] 1]
        if {[dict exists $traces edge]} {
            dict set result edge_low [lindex [extremes $times [dict get $traces edge] $width $stop] 0]
            dict set result edge_end [lindex [dict get $traces edge] end]
        }
        dict set result pull_op [dict get $finals pull_op]
        dict set result leak_op [dict get $finals leak_op]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
file mkdir $decks_folder
file copy -force $sizes_path [file join $work sizes.tcl]
set decks {}
foreach case $cases {
    set path [file join $decks_folder [dict get $case name].sp]
    lappend decks [husgen::write_text $path [deck_text $sizes $case]]
}
puts "sizes $sizes_path, offset [format %.2f [expr {$offset * 1e3}]] mV"
husgen::model::run_decks [husgen::benches::deal $decks $jobs]

set results [dict create]
foreach case $cases {
    dict set results [dict get $case name] [figures $sizes $case]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# A figure scaled and formatted, or "-" where there is none
proc shown {value scale format} {
    if {$value eq ""} {
        return -
    }
    return [format $format [expr {$value * $scale}]]
}

proc table {title columns rows} {
    puts "\n$title\n"
    puts "| [join $columns { | }] |"
    puts "|[join [lrepeat [llength $columns] ---] |]|"
    foreach row $rows {
        puts "| [join $row { | }] |"
    }
}

# Corner, start pull-down ("kick" or "none") and PRE width of a case
proc variant {case} {
    dict with case {}
    return [list $corner [expr {$start ? "kick" : "none"}] [format "%g ms" [expr {$width * 1e3}]]]
}

# Settling columns of a case: every node, the bias time and the nodes that
# drifted at the end of the run
proc settle_row {figures keys} {
    set row [lmap key $keys {shown [dict get $figures $key] 1 %.3f}]
    set drifting [dict get $figures drifting]
    return [list {*}$row [expr {[llength $drifting] ? [join $drifting {, }] : "-"}]]
}

set vg_keys  [lmap index [dict get $sizes sections] {string cat settle_vg$index}]
set vg_names [lmap index [dict get $sizes sections] {string cat "VG$index (ms)"}]
set bias_keys [list settle_vb {*}$vg_keys settle_vcm settle_bias]
set groups   {written offset trial attempt}
foreach group $groups {
    foreach part {settling supply fall kicks} {
        set rows($group,$part) {}
    }
}
foreach case $cases {
    set figures [dict get $results [dict get $case name]]
    if {[dict get $case offset] != 0} {
        set group offset
    } elseif {[dict get $case sense] ne ""} {
        set group trial
    } elseif {[dict get $case attempt] ne ""} {
        set group attempt
        lappend rows(attempt,kicks) [list [dict get $case attempt] [dict get $case corner] \
            [shown [dict get $figures kick_high] 1 %.3f] [shown [dict get $figures kick_low] 1 %.3f] \
            [shown [dict get $figures kick_under] 1e9 %.1f] [shown [dict get $figures kick_end] 1e6 %.1f] \
            [shown [dict get $figures pull_peak] 1e6 %.3f] [shown [dict get $figures after_vb] 1e3 %.2f] \
            {*}[settle_row $figures $bias_keys]]
        continue
    } else {
        set group written
    }
    lappend rows($group,settling) [list {*}[variant $case] \
        {*}[settle_row $figures [list {*}$bias_keys settle_vd]] [shown [dict get $figures end_off] 1e3 %.3f]]
    lappend rows($group,supply) [list {*}[variant $case] \
        [shown [dict get $figures idd_peak] 1e6 %.3f] [shown [dict get $figures idd_late] 1e6 %.3f] \
        [shown [dict get $figures charge] 1e12 %.2f] \
        [shown [dict get $figures idd_pre] 1e9 %.3f] [shown [dict get $figures idd_op] 1e9 %.3f] \
        [shown [dict get $figures vb_op] 1e3 %.2f] \
        [shown [dict get $figures vb_high] 1e3 %.2f] [shown [dict get $figures vb_low] 1e3 %.2f]]
    if {[dict get $case start] && [dict get $case width] == $plain_width} {
        lappend rows($group,fall) [list {*}[variant $case] \
            {*}[lmap key [list after_vb {*}[lmap index [dict get $sizes sections] {string cat after_vg$index}]] {
                shown [dict get $figures $key] 1e3 %.2f
            }]]
    }
    if {[dict get $case start]} {
        lappend rows($group,kicks) [list {*}[variant $case] \
            [shown [dict get $figures kick_high] 1 %.3f] [shown [dict get $figures kick_end] 1e6 %.1f] \
            [shown [dict get $figures pull_peak] 1e6 %.3f] \
            [shown [dict get $figures kick_low] 1 %.3f] [shown [dict get $figures kick_under] 1e9 %.1f] \
            [shown [dict get $figures edge_low] 1 %.3f] [shown [dict get $figures edge_end] 1e3 %.2f] \
            [shown [dict get $figures pull_op] 1e12 %.3f] [shown [dict get $figures leak_op] 1e12 %.3f]]
    }
}

set titles [dict create written "the start pull-down as written" \
    offset "a [format %.1f [expr {$offset * 1e3}]] mV input offset" \
    trial "a sense string of $sense_trial mirror [expr {$sense_trial == 1 ? "unit" : "units"}]"]
foreach group {written offset trial} {
    set title [dict get $titles $group]
    table "Settling from enable, $title" \
        [list corner start PRE "VB (ms)" {*}$vg_names "VCM (ms)" "bias (ms)" "VD (ms)" drifting "end off op (mV)"] \
        $rows($group,settling)
    if {$group eq "offset"} {
        continue
    }
    table "Supply and VB, $title" [list corner start PRE "IDD peak (uA)" \
        "IDD peak [format %g [expr {$edge_time * 1e6}]] us clear of PRE's edges (uA)" \
        "charge to [format %g [expr {$charge_time * 1e3}]] ms (pC)" \
        "IDD before PRE falls (nA)" "IDD at op (nA)" "VB at op (mV)" "VB highest (mV)" "VB lowest (mV)"] \
        $rows($group,supply)
    table "Departure from the operating point after a [format %g [expr {$plain_width * 1e3}]] ms PRE falls, $title" \
        [list corner start PRE "VB (mV)" {*}[lmap index [dict get $sizes sections] {string cat "VG$index (mV)"}]] \
        $rows($group,fall)
    table "Kick node, $title" [list corner start PRE "highest (V)" "kick end (us)" "pull-down peak (uA)" \
        "lowest after PRE falls (V)" "under $swing_level V (ns)" "edge lowest (V)" "edge at the end (mV)" \
        "pull-down at op (pA)" "drawn from VB at op (pA)"] \
        $rows($group,kicks)
}
table "Attempts at the kick node's swing, PRE of [format %g [expr {$plain_width * 1e3}]] ms" \
    [list attempt corner "kick highest (V)" "kick lowest after PRE falls (V)" "under $swing_level V (ns)" \
        "kick end (us)" "pull-down peak (uA)" "VB after PRE falls (mV)" \
        "VB (ms)" {*}$vg_names "VCM (ms)" "bias (ms)" drifting] \
    $rows(attempt,kicks)

#!/usr/bin/env tclsh
# ==============================================================================
# pre_width.tcl    Settling after an ideal precharge of set width
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] startup_common.tcl]

set work [file join [pwd] pre_width.run]
file mkdir $work

set c2          12
set c1_sizes    {38 45}
set offsets     {0 0.009 0.018}
set widths      {0.1e-3 1e-3}
set stop_time   8e-3

# precharged nodes, section 1 then section 2
set nodes {s1p s1n m1p m1n s2p s2n outp outn}

# ------------------------------------------------------------------------------
# Deck writers
# ------------------------------------------------------------------------------
proc top_lines {c1 scale ramped offset1 offset2} {
    global c2
    return "[section_subckt $c1 $c2]
[supply_sources $scale $ramped]
Vip inp cm dc 0 ac 0.5
Vin inn cm dc 0 ac -0.5
Xs1 inp inn m1p m1n s1p s1n vdd vb sec os=$offset1
Xs2 m1p m1n outp outn s2p s2n vdd vb sec os=$offset2"
}

# Offset-free operating point, which the precharge replica would copy, and the
# band centre of the cascade.
proc target_deck {c1} {
    global work lib nodes corner_tt27
    lassign $corner_tt27 corner temp scale
    set deck [file join $work target_c$c1.sp]
    set out [open $deck w]
    puts $out "* offset-free operating point
.lib $lib $corner
.temp $temp
[top_lines $c1 $scale 0 0 0]
.control
set num_threads=1
op
[join [lmap node $nodes {format "echo \"%s = \$&v(%s)\"" $node $node}] \n]
ac dec 100 10 100k
let h = vdb(outp, outn)
meas ac kmax max h
let th = kmax - 3
meas ac flo when h=th rise=1
meas ac fhi when h=th fall=1
let fc = sqrt(flo * fhi)
echo \"fc = \$&fc\"
echo \"deck done\"
.endc
.end"
    close $out
    return $deck
}

# Every signal node is tied to its own target through an ideal switch until
# the release time. The operating point ahead of the transient has PRE low and
# gives the final value.
proc start_deck {name c1 targets offset1 offset2 width} {
    global work lib nodes stop_time corner_tt27
    lassign $corner_tt27 corner temp scale
    set switches {}
    foreach node $nodes {
        lappend switches "Vt_$node t_$node 0 [dict get $targets $node]" \
            "S_$node $node t_$node pre 0 pre_switch"
    }
    set deck [file join $work $name.sp]
    set out [open $deck w]
    puts $out "* ideal precharge released at [expr {$width * 1e3}] ms
.lib $lib $corner
.temp $temp
[top_lines $c1 $scale 1 $offset1 $offset2]
.model pre_switch sw vt=0.9 vh=0 ron=1k roff=1e15
Vpre pre 0 dc 0 pwl(0 1.8 $width 1.8 [expr {$width + 1e-9}] 0)
[join $switches \n]

[settle_control $name]
.end"
    close $out
    return $deck
}

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
set decks [lmap c1 $c1_sizes {target_deck $c1}]
run_decks $decks
set targets [dict create]
foreach c1 $c1_sizes deck $decks {
    foreach node $nodes {
        dict set targets $c1 $node [log_value $deck $node]
    }
    puts [format "C1 %2d um  fc %.0f Hz  s1 %.4f  m1 %.4f  s2 %.4f  out %.4f V" $c1 \
        [log_value $deck fc] {*}[lmap node {s1p m1p s2p outp} {dict get $targets $c1 $node}]]
}

# ------------------------------------------------------------------------------
# Release sweep
# ------------------------------------------------------------------------------
set cases {}
foreach c1 $c1_sizes {
    foreach offset $offsets {
        set patterns [expr {$offset == 0 ? {{1 1}} : {{1 1} {1 -1}}}]
        foreach pattern $patterns {
            lassign $pattern sign1 sign2
            foreach width $widths {
                set name [format "c%d_os%s_%s_pre%s" $c1 [expr {round($offset * 1e3)}] \
                    [string map {-1 m 1 p} "$sign1$sign2"] [expr {$width * 1e3}]]
                lappend cases [list $name $c1 $offset $sign1$sign2 $width \
                    [start_deck $name $c1 [dict get $targets $c1] \
                        [expr {$sign1 * $offset}] [expr {$sign2 * $offset}] $width]]
            }
        }
    }
}
run_decks [lmap case $cases {lindex $case end}]

foreach case $cases {
    lassign $case name c1 offset pattern width deck
    lassign [settling $deck] total diff cm
    puts [format "C1 %2d um  offset %4.1f mV %-5s  PRE %4.1f ms  settle %6.3f ms  (diff %6.3f, cm %6.3f)  after release %6.3f ms" \
        $c1 [expr {$offset * 1e3}] [string map {-1 - 1 +} $pattern] [expr {$width * 1e3}] \
        [expr {$total * 1e3}] [expr {$diff * 1e3}] [expr {$cm * 1e3}] \
        [expr {max(0.0, $total - $width) * 1e3}]]
}

#!/usr/bin/env tclsh
# ==============================================================================
# residual_charge.tcl    Settling from residual charge without precharge
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] startup_common.tcl]

set work [file join [pwd] residual_charge.run]
file mkdir $work

set c1           38
set c2           12
set stop_time    8e-3
set levels       {0.015 0.150}
set overload_mv  {50 150 300}
set slow_mv      300
set tight        ".options reltol=1e-4 abstol=1e-15 vntol=1e-7"

# plate pairs of C1 and C2, section 1 then section 2
set plates {{s1p s1n} {m1p m1n} {s2p s2n} {outp outn}}

set signs {}
foreach a {+ -} { foreach b {+ -} { foreach c {+ -} { foreach d {+ -} {
    lappend signs $a$b$c$d
}}}}

# ------------------------------------------------------------------------------
# Deck writers
# ------------------------------------------------------------------------------
proc top_lines {scale ramped} {
    global c1 c2
    return "[section_subckt $c1 $c2]
[supply_sources $scale $ramped]
Xs1 inp inn m1p m1n s1p s1n vdd vb sec
Xs2 m1p m1n outp outn s2p s2n vdd vb sec"
}

# Each capacitor starts with its residual on the plate that its sign names and
# the other plate at 0 V. Every other node starts discharged.
proc start_deck {name residuals sign options} {
    global work lib stop_time plates corner_tt27
    lassign $corner_tt27 corner temp scale
    set conditions {}
    foreach pair $plates residual $residuals polarity [split $sign ""] {
        lassign $pair positive negative
        if {$polarity eq "+"} {
            lappend conditions "v($positive)=$residual" "v($negative)=0"
        } else {
            lappend conditions "v($positive)=0" "v($negative)=$residual"
        }
    }
    set deck [file join $work $name.sp]
    set out [open $deck w]
    puts $out "* residual charge start without precharge
.lib $lib $corner
.temp $temp
$options
[top_lines $scale 1]
Vip inp cm 0
Vin inn cm 0
.ic [join $conditions]

[settle_control $name]
.end"
    close $out
    return $deck
}

proc overload_deck {name peak_mv frequency periods} {
    global work lib corner_tt27
    lassign $corner_tt27 corner temp scale
    set half [expr {$peak_mv * 1e-3 / 2}]
    set deck [file join $work $name.sp]
    set out [open $deck w]
    puts $out "* overload sine
.lib $lib $corner
.temp $temp
[top_lines $scale 0]
Vip inp cm dc 0 sin(0 $half $frequency)
Vin inn cm dc 0 sin(0 -$half $frequency)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u [expr {$periods / double($frequency)}] 0 [expr {2e-3 / $frequency}]
let c1a = v(s1p) - v(s1n)
let c2a = v(m1p) - v(m1n)
let c1b = v(s2p) - v(s2n)
let c2b = v(outp) - v(outn)
wrdata [file join $work $name.txt] c1a c2a c1b c2b
echo \"deck done\"
.endc
.end"
    close $out
    return $deck
}

# ------------------------------------------------------------------------------
# Sign sweep
# ------------------------------------------------------------------------------
proc sweep_signs {label residuals} {
    global signs
    set decks {}
    foreach sign $signs {
        lappend decks [start_deck ${label}_[string map {+ p - m} $sign] $residuals $sign ""]
    }
    run_decks $decks
    set rows {}
    foreach sign $signs deck $decks {
        lappend rows [list $sign {*}[settling $deck]]
    }
    return [lsort -real -decreasing -index 1 $rows]
}

proc show_rows {label rows} {
    foreach row $rows {
        lassign $row sign total diff cm
        puts [format "%-10s %s  settle %6.3f ms  (diff %6.3f, cm %6.3f)" \
            $label $sign [expr {$total * 1e3}] [expr {$diff * 1e3}] [expr {$cm * 1e3}]]
    }
}

# ------------------------------------------------------------------------------
# Discharged start
# ------------------------------------------------------------------------------
set deck [start_deck discharged {0 0 0 0} ++++ ""]
run_decks [list $deck]
show_rows discharged [list [list none {*}[settling $deck]]]

# ------------------------------------------------------------------------------
# Fixed residuals, every sign pattern
# ------------------------------------------------------------------------------
set worst [dict create]
foreach level $levels {
    set label r[expr {round($level * 1e3)}]mv
    set rows [sweep_signs $label [lrepeat 4 $level]]
    show_rows $label $rows
    dict set worst $level [lindex $rows 0]
}

# ------------------------------------------------------------------------------
# Overload residual
# ------------------------------------------------------------------------------
# Five periods at 1 kHz, then one slow overload at 100 Hz, where C1 of the
# first section holds nearly the whole input difference.
proc overload_peaks {name peak_mv frequency periods} {
    set deck [overload_deck $name $peak_mv $frequency $periods]
    run_decks [list $deck]
    set table [read_table [file rootname $deck].txt]
    set peaks [lmap column {c1a c2a c1b c2b} {peak_magnitude [dict get $table $column]}]
    puts [format "%-14s %3d mV peak  C1a %5.1f  C2a %5.1f  C1b %5.1f  C2b %5.1f mV" \
        $name $peak_mv {*}[lmap value $peaks {expr {$value * 1e3}}]]
    return $peaks
}

set overload {0 0 0 0}
foreach peak $overload_mv {
    set peaks [overload_peaks overload_${peak}mv $peak 1000 5]
    set overload [lmap old $overload new $peaks {expr {max($old, $new)}}]
}
set slow [overload_peaks slow_${slow_mv}mv $slow_mv 100 3]

foreach label {overload slow} residuals [list $overload $slow] {
    set residuals [lmap value $residuals {format "%.4f" $value}]
    puts "$label residual (V): $residuals"
    show_rows $label [sweep_signs $label $residuals]
}

# ------------------------------------------------------------------------------
# Tolerance check
# ------------------------------------------------------------------------------
# Reruns the slowest 15 mV pattern at tight tolerances to show that the
# settling figure does not hang on the step control.
set sign [lindex [dict get $worst 0.015] 0]
set deck [start_deck tight_r15mv [lrepeat 4 0.015] $sign $tight]
run_decks [list $deck]
show_rows tight_r15mv [list [list $sign {*}[settling $deck]]]

#!/usr/bin/env tclsh
# ==============================================================================
# vcm_load.tcl    VCM replica start-up into a load capacitance
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] startup_common.tcl]

set work [file join [pwd] vcm_load.run]
file mkdir $work

set loads       {0 1e-12 3e-12}
set sources     {mirror ideal}
set stop_time   20e-3
set band        5e-3

# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------
# The replica is a quarter-width MB on a diode-connected M1 (1/2) on a
# diode-connected M2 (1/2), with VCM at the M1 gate. With source "mirror" the
# quarter-width MB hangs on the bias mirror, which also carries the four
# section MB gates (drains at VSS), so VCM waits for the mirror as well. With
# source "ideal" an ideal I_B/4 feeds the stack from enable.
proc vcm_deck {name corner_values source load} {
    global work lib pfet vdd iref ramp stop_time
    lassign $corner_values corner temp scale
    set quarter [expr {$iref * $scale / 4}]
    if {$source eq "mirror"} {
        set current [expr {$iref * $scale}]
        set feed "Iref vb 0 dc $current pwl(0 0 $ramp $current)
XM vb vb vdd vdd $pfet w=2 l=16
[join [lmap leg {1 2 3 4} {format "XB$leg 0 vb vdd vdd $pfet w=2 l=16"}] \n]
XR feed vb vdd vdd $pfet w=0.5 l=16"
    } else {
        set feed "Ir vdd feed dc $quarter pwl(0 0 $ramp $quarter)"
    }
    set load_line [expr {$load > 0 ? "Cload vcm 0 $load" : ""}]
    set deck [file join $work $name.sp]
    set out [open $deck w]
    puts $out "* VCM replica with [expr {$load * 1e12}] pF load
.lib $lib $corner
.temp $temp
Vdd vdd 0 dc $vdd pwl(0 0 $ramp $vdd)
$feed
Vmeter feed top 0
X1r top vcm vcm top $pfet w=1 l=2
X2r vcm 0 0 vcm $pfet w=1 l=2
$load_line

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_final = v(vcm)
let replica_na = i(Vmeter) * 1e9
echo \"vcm_final = \$&vcm_final\"
echo \"replica_na = \$&replica_na\"
tran 1u $stop_time 0 10u uic
let vcm = v(vcm)
wrdata [file join $work $name.txt] vcm
echo \"deck done\"
.endc
.end"
    close $out
    return $deck
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set cases {}
foreach corner_values [list $corner_tt27 $corner_tt85] {
    lassign $corner_values corner temp
    foreach source $sources {
        foreach load $loads {
            set name [format "%s%d_%s_%gpf" $corner $temp $source [expr {$load * 1e12}]]
            lappend cases [list $corner $temp $source $load \
                [vcm_deck $name $corner_values $source $load]]
        }
    }
}
run_decks [lmap case $cases {lindex $case end}]

foreach case $cases {
    lassign $case corner temp source load deck
    set table [read_table [file rootname $deck].txt]
    set final [log_value $deck vcm_final]
    set trace [dict get $table vcm]
    if {abs([lindex $trace end] - $final) > 0.5e-3} {
        error "$deck ends away from its operating point"
    }
    set settle [settle_time [dict get $table time] $trace $final $band]
    puts [format "%s %3d C  %-6s  load %g pF  replica %.3f nA  VCM %.4f V  within 5 mV after %6.3f ms" \
        $corner $temp $source [expr {$load * 1e12}] [log_value $deck replica_na] $final \
        [expr {$settle * 1e3}]]
}

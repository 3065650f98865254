# ==============================================================================
# startup_common.tcl    Shared deck parts for the start-up studies
# ==============================================================================

set lib  $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set pfet sky130_fd_pr__pfet_01v8_lvt

# ------------------------------------------------------------------------------
# Fixed values
# ------------------------------------------------------------------------------
set vdd        0.6
set iref       0.6e-9
set input_cm   0.15
set ramp       10e-6
set max_jobs   3

# corner, temperature, PTAT scale
set corner_tt27 {tt 27 1.0}
set corner_tt85 {tt 85 1.193237}

# ------------------------------------------------------------------------------
# Plain section
# ------------------------------------------------------------------------------
# The M1 sources are ports so that a top-level .ic or switch can reach them.
# OS is a DC source in series with the gate of X1p, zero unless a pair offset
# is wanted.
proc section_subckt {c1 c2} {
    global pfet
    return ".subckt sec inp inn outp outn sp sn vdd vb os=0
Vos inp gp {os}
X1p sp gp outp sp $pfet w=1 l=2
X1n sn inn outn sn $pfet w=1 l=2
X2p outp 0 0 outp $pfet w=1 l=2
X2n outn 0 0 outn $pfet w=1 l=2
XBp sp vb vdd vdd $pfet w=2 l=16
XBn sn vb vdd vdd $pfet w=2 l=16
XC1 sp sn sky130_fd_pr__cap_mim_m3_1 w=$c1 l=$c1
XC2 outp outn sky130_fd_pr__cap_mim_m3_1 w=$c2 l=$c2
.ends"
}

# With RAMPED the supply, reference and input common mode rise together from
# zero at enable. Without it they are plain DC sources for a run from the
# operating point.
proc supply_sources {scale ramped} {
    global vdd iref input_cm pfet ramp
    set current [expr {$iref * $scale}]
    if {$ramped} {
        set lines [list "Vdd vdd 0 dc $vdd pwl(0 0 $ramp $vdd)" \
            "Iref vb 0 dc $current pwl(0 0 $ramp $current)" \
            "Vcm cm 0 dc $input_cm pwl(0 0 $ramp $input_cm)"]
    } else {
        set lines [list "Vdd vdd 0 $vdd" "Iref vb 0 $current" "Vcm cm 0 $input_cm"]
    }
    lappend lines "XM vb vb vdd vdd $pfet w=2 l=16"
    return [join $lines \n]
}

# Operating point first for the final values, then the transient from enable
# with every node at its .ic or at 0 V.
proc settle_control {name} {
    global work stop_time
    return ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vd_final = v(outp) - v(outn)
let vc_final = (v(outp) + v(outn)) / 2
echo \"vd_final = \$&vd_final\"
echo \"vc_final = \$&vc_final\"
tran 1u $stop_time 0 5u uic
let vd = v(outp) - v(outn)
let vc = (v(outp) + v(outn)) / 2
wrdata [file join $work $name.txt] vd vc
echo \"deck done\"
.endc"
}

# ------------------------------------------------------------------------------
# Batch runner
# ------------------------------------------------------------------------------
# Runs every deck in the list, at most max_jobs at a time, and keeps each log
# beside its deck. A deck must echo "deck done" as its last step.
proc run_decks {decks} {
    global max_jobs
    for {set first 0} {$first < [llength $decks]} {incr first $max_jobs} {
        set batch [lrange $decks $first [expr {$first + $max_jobs - 1}]]
        set channels {}
        foreach deck $batch {
            lappend channels [open |[list ngspice -b $deck 2>@1] r]
        }
        foreach deck $batch channel $channels {
            set text [read $channel]
            if {[catch {close $channel} message]} {
                error "ngspice failed on $deck: $message"
            }
            set log [open [file rootname $deck].log w]
            puts -nonewline $log $text
            close $log
            if {![string match "*deck done*" $text]} {
                error "ngspice did not finish $deck"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Result parsing
# ------------------------------------------------------------------------------
proc log_value {deck name} {
    set channel [open [file rootname $deck].log r]
    set text [read $channel]
    close $channel
    if {![regexp "(?n)^$name = (\[-+0-9.eE\]+)" $text -> value]} {
        error "no $name in the log of $deck"
    }
    return $value
}

# Returns a dict of columns from a wrdata file written with wr_vecnames and
# wr_singlescale.
proc read_table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set table [dict create]
    foreach name $names { dict set table $name {} }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "short row in $path"
        }
        foreach name $names value $values { dict lappend table $name $value }
    }
    if {[llength [dict get $table time]] < 100} {
        error "too few rows in $path"
    }
    return $table
}

# Last time the trace is outside final +- band, interpolated to the band edge.
# A trace still outside at its last point has not settled and is an error.
proc settle_time {times values final band} {
    set last -1
    set index 0
    foreach value $values {
        if {abs($value - $final) > $band} { set last $index }
        incr index
    }
    if {$last < 0} { return 0.0 }
    if {$last == [llength $values] - 1} {
        error "trace still outside $band of $final at the end"
    }
    set t0 [lindex $times $last]
    set t1 [lindex $times $last+1]
    set e0 [expr {abs([lindex $values $last] - $final) - $band}]
    set e1 [expr {abs([lindex $values $last+1] - $final) - $band}]
    return [expr {$t0 + ($t1 - $t0) * $e0 / ($e0 - $e1)}]
}

proc peak_magnitude {values} {
    set peak 0.0
    foreach value $values {
        if {abs($value) > $peak} { set peak [expr {abs($value)}] }
    }
    return $peak
}

# Settling of a start deck that printed vd_final and vc_final from its
# operating point and wrote vd and vc. The operating point counts as the final
# value only if the run ends on it.
proc settling {deck} {
    set table [read_table [file rootname $deck].txt]
    set times [dict get $table time]
    set vd [dict get $table vd]
    set vc [dict get $table vc]
    set vd_final [log_value $deck vd_final]
    set vc_final [log_value $deck vc_final]

    if {abs([lindex $vd end] - $vd_final) > 0.1e-3 ||
        abs([lindex $vc end] - $vc_final) > 0.5e-3} {
        error "$deck ends away from its operating point"
    }

    set t_diff [settle_time $times $vd $vd_final 1e-3]
    set t_cm   [settle_time $times $vc $vc_final 5e-3]
    return [list [expr {max($t_diff, $t_cm)}] $t_diff $t_cm]
}

#!/usr/bin/env tclsh
# ==============================================================================
# string_noise.tcl    Drain noise of unit strings against 2 q I
# ==============================================================================
#
# Usage: tclsh doc/studies/string_noise.tcl (from the project's root)
# Prints the drain current noise at 1 kHz of strings of the unit pfet and of
# the mirror unit in saturation, mirrored from a reference of the same string,
# over the shot noise 2 q I_D, at the corners below.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set work [file join [pwd] string_noise.run]
file mkdir $work

# corner  process  temp  ptat
set corners {
    tt       {tt  27  1.0}
    tt_cold  {tt -20  0.843412}
    tt_hot   {tt  85  1.193237}
}

# cell  units in series  current at 27 C (A)
set strings {
    pfet_unit    1  0.9e-9
    pfet_unit    2  0.9e-9
    pfet_unit    3  0.9e-9
    pfet_unit    4  0.9e-9
    mirror_unit  2  0.45e-9
    mirror_unit  4  0.225e-9
}

proc string_lines {prefix cell count gate drain} {
    set lines {}
    set from s
    for {set unit 1} {$unit <= $count} {incr unit} {
        set to [expr {$unit == $count ? $drain : "${prefix}$unit"}]
        lappend lines "X$prefix$unit $to $gate $from $from $cell"
        set from $to
    }
    return $lines
}

puts [format "%-12s %6s %-8s %10s %10s %10s" cell series corner I_D/nA total/2qI white/2qI]
foreach {cell count current} $strings {
    dict for {corner values} $corners {
        lassign $values process temp ptat
        set name ${cell}_${count}_$corner

        # The gate capacitor shorts the reference's own noise, so only the
        # string under test reaches the output, through a 1 V/A current probe.
        set lines [list "* $name" ".lib $lib $process" \
            ".include [file join $root cells $cell.spice]" ".temp $temp" \
            "Vs s 0 0.6 ac 1" "Ib g 0 [expr {$current * $ptat}]" "Cg g 0 1u" \
            {*}[string_lines r $cell $count g g] {*}[string_lines d $cell $count g d] \
            "Vd d dd 0" "Vdd dd 0 0.3" "H1 out 0 Vd 1" \
            ".control" "set num_threads=1" "op" "let id = i(Vd)" "print id" \
            "noise v(out) Vs dec 1 1k 1k 1" "setplot noise1" "print onoise_spectrum"]
        set white {}
        for {set unit 1} {$unit <= $count} {incr unit} {
            lappend white "onoise.m.xd$unit.xm0.msky130_fd_pr__pfet_01v8_lvt.id"
        }
        lappend lines "print [join $white]" ".endc" ".end"
        set deck [file join $work $name.sp]
        set handle [open $deck w]
        puts $handle [join $lines \n]
        close $handle

        set output [exec ngspice -b $deck 2>@1]
        regexp {\mid = (\S+)} $output -> id
        regexp {onoise_spectrum = (\S+)} $output -> total
        set floor 0.0
        foreach {-> value} [regexp -all -inline {\.id = (\S+)} $output] {
            set floor [expr {$floor + $value * $value}]
        }
        set shot [expr {2 * 1.602176634e-19 * $id}]
        puts [format "%-12s %6d %-8s %10.4f %10.3f %10.3f" $cell $count $corner [expr {$id * 1e9}] \
            [expr {$total * $total / $shot}] [expr {$floor / $shot}]]
    }
}

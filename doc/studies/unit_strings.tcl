#!/usr/bin/env tclsh
# ==============================================================================
# unit_strings.tcl    Strings of unit pfets against single devices
# ==============================================================================
#
# Usage: tclsh unit_strings.tcl
# Prints V_SG of diode-connected devices at 1 nA, tt 27 C, built as one device,
# as strings of 1/1 units and as strings of 1/8 mirror units, and the current
# ratio of a 2/16 built from units against a 1/32 reference built from units.

set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set pfet sky130_fd_pr__pfet_01v8_lvt

set work [file join [pwd] unit_strings.run]
file mkdir $work

# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

# Strings of units in series from source to drain, each well on the source
# of its string, repeated for strings in parallel.
proc strings {name count parallel w l gate source drain} {
    global pfet
    set lines {}
    for {set p 0} {$p < $parallel} {incr p} {
        set top $source
        for {set i 0} {$i < $count} {incr i} {
            set bottom [expr {$i == $count - 1 ? $drain : "${name}_${p}_$i"}]
            lappend lines "X${name}_${p}_$i $bottom $gate $top $source $pfet w=$w l=$l"
            set top $bottom
        }
    }
    return [join $lines \n]
}

proc simulate {body probe} {
    global lib work
    set deck [file join $work deck.sp]
    set out [open $deck w]
    puts $out "* unit strings
.lib $lib tt
.temp 27
Vs s 0 0.6
$body
.control
set num_threads=1
op
let result = $probe
echo \"result = \$&result\"
.endc
.end"
    close $out
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {result = ([-0-9.eE+]+)} $log -> value]} {
        error "no result in the ngspice log of $deck"
    }
    return $value
}

# ------------------------------------------------------------------------------
# V_SG at 1 nA
# ------------------------------------------------------------------------------

set cases {
    "1/2 single"                     1  1 1 2
    "1/2 as 2 units in series"       2  1 1 1
    "2/16 single"                    1  1 2 16
    "2/16 as 2 strings of 16 units"  16 2 1 1
    "1/32 as 32 units in series"     32 1 1 1
    "1/16 single"                    1  1 1 16
    "1/16 as 2 mirror units"         2  1 1 8
    "1/16 as 16 units in series"     16 1 1 1
    "2/16 as 2 strings of 2 mirror units" 2 2 1 8
    "1/32 as 4 mirror units"         4  1 1 8
    "5/1 single"                     1  1 5 1
    "5/1 as 5 units in parallel"     1  5 1 1
}
puts [format "%-38s %s" "device" "V_SG (V)"]
foreach {label count parallel w l} $cases {
    set body "Ib d 0 1e-9\n[strings x $count $parallel $w $l d s d]"
    puts [format "%-38s %.4f" $label [simulate $body "0.6 - v(d)"]]
}

# ------------------------------------------------------------------------------
# Mirror of unit strings
# ------------------------------------------------------------------------------

# Reference 1/32 at 0.25 nA, output 2/16 held at a V_SD of 0.2 V.
set body "Iref g 0 0.25e-9
[strings ref 32 1 1 1 g s g]
Vout out 0 0.4
[strings out 16 2 1 1 g s out]"
set ratio [simulate $body "i(Vout) / 0.25e-9"]
puts [format "mirror 2/16 over 1/32, V_SD 0.2 V: %.3f (4 ideal)" $ratio]

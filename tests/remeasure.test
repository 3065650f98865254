# ==============================================================================
# remeasure.test    Second weak-inversion fit against the model's own
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch remeasure]
set cases  [file join $root tests cases remeasure]
set script [file join $root tools remeasure.py]
set python [auto_execok python3]
set grid   {-corners tt -lengths 1 -ratios {1 5} -series {2 16} -mirror {} -jobs 1}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Runs remeasure.py with args and returns its exit code, stdout and stderr lines.
proc remeasure {args} {
    if {$::python eq ""} {
        error "python3 is not on PATH"
    }
    set output [file join $::work stdout.txt]
    set errors [file join $::work stderr.txt]
    set code 0
    if {[catch {exec {*}$::python $::script {*}$args > $output 2> $errors} result options]} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trim [read_text $errors]] \n]
    return [list exit $code out [string trim [read_text $output]] \
        lines [llength $lines] message [lindex $lines 0]]
}

# n and id0 of a successful fit as a dict, or the run itself when the output
# is not exactly those two lines.
proc figures {run} {
    if {[dict get $run exit] != 0
            || ![regexp {^n = (\S+)\nid0 = (\S+)$} [dict get $run out] -> n id0]} {
        return $run
    }
    return [list n $n id0 $id0]
}

proc close_to {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance * abs($target)} {
        return 1
    }
    return "'$value' is not within [expr {100 * $tolerance}] % of $target"
}

# The model of the small grid, built once by the first test that needs it.
# The tests share one interpreter under all.tcl, so the cache has a name of
# its own and is cleared here.
unset -nocomplain remeasure_model
proc model {} {
    if {![info exists ::remeasure_model]} {
        husgen::model::build [file join $::work model] $::grid
        set ::remeasure_model [husgen::model::load [file join $::work model model.tcl]]
    }
    return $::remeasure_model
}

proc sweep {} {
    model
    return [file join $::work model worker1 model_tt.raw]
}

# Compares remeasure.py with the model's fit of device at tt. The deck must
# name the device above the drain source of the same index.
proc agree {device} {
    set model [model]
    set index [expr {[lsearch -exact [dict keys [dict get $model devices]] $device] + 1}]
    set deck [read_text [file join $::work model worker1 model_tt.sp]]
    set named [regexp "\n\\* $device\nVd$index " $deck]
    set run [figures [remeasure fit [sweep] i(vd$index) \
        [dict get $model devices $device ratio] 27]]
    if {![dict exists $run n]} {
        return $run
    }
    set fit [dict get $model fits tt $device]
    list $named [close_to [dict get $run n] [dict get $fit n] 0.02] \
        [close_to [dict get $run id0] [dict get $fit id0] 0.02]
}

# V_SG from -0.6 V to 0.6 V in steps of step.
proc grid_vsg {step} {
    set count [expr {int(1.2 / $step + 1e-9) + 1}]
    set values {}
    for {set point 0} {$point < $count} {incr point} {
        lappend values [expr {-0.6 + $point * $step}]
    }
    return $values
}

# Writes an ascii raw file of one drain current against V_SG, laid out as
# ngspice writes it. The sweep variable holds -V_SG, as the model decks do.
proc write_raw {name vsg current} {
    set lines [list "Title: * $name.sp    synthetic sweep" \
        "Plotname: DC transfer characteristic" "Flags: real" \
        "No. Variables: 2" "No. Points: [llength $vsg]" "Variables:" \
        "\t0\tv(v-sweep)\tvoltage" "\t1\ti(vd1)\tcurrent" "Values:"]
    set point 0
    foreach v $vsg i $current {
        lappend lines [format " %d\t%.16e" $point [expr {-$v}]] [format "\t%.16e" $i] ""
        incr point
    }
    return [husgen::write_text [file join $::work $name.raw] [join $lines \n]]
}

# Current of the EKV interpolation, I_s ln(1 + exp((V_SG - V_t) / (2 n U_T)))^2.
proc ekv {vsg is vt n temp} {
    set ut [husgen::equations::thermal_voltage $temp]
    lmap v $vsg {expr {$is * log(1 + exp(($v - $vt) / (2 * $n * $ut)))**2}}
}

# Current of two exponentials that meet at V_SG = 0 and the knee current,
# with n_below under 0 V and n_above over it.
proc bent {vsg knee n_below n_above temp} {
    set ut [husgen::equations::thermal_voltage $temp]
    lmap v $vsg {
        expr {$knee * exp($v / (($v <= 0 ? $n_below : $n_above) * $ut))}
    }
}

# The current with every value over cap raised 1e4 times, out of the fit range.
proc capped {current cap} {
    lmap i $current {expr {$i > $cap ? 1e4 * $i : $i}}
}

# The Tcl fit of a raw file written by write_raw, or its error.
proc tcl_fit {path ratio temp} {
    set vectors [husgen::model::read_raw $path]
    set vsg [lmap value [dict get $vectors v(v-sweep)] {expr {-$value}}]
    if {[catch {husgen::model::fit $vsg [dict get $vectors i(vd1)] $ratio $temp} result]} {
        return [list error $result]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

test remeasure-python "python3 with numpy is on PATH" -body {
    if {$python eq ""} {
        error "python3 is not on PATH"
    }
    exec {*}$python -c "import numpy; print('numpy')"
} -result numpy

# ------------------------------------------------------------------------------
# Agreement with the model
# ------------------------------------------------------------------------------

test remeasure-pfet-1 "pfet 1/1 fit agrees with the model within 2 %" -body {
    agree "pfet 1/1"
} -result {1 1 1}

test remeasure-pfet-5 "pfet 5/1 fit agrees with the model within 2 %" -body {
    agree "pfet 5/1"
} -result {1 1 1}

test remeasure-string-16 "string 1/16 fit agrees with the model within 2 %" -body {
    agree "string 1/16"
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

test remeasure-missing "a missing raw file is refused with one line" -body {
    set path [file join $work none.raw]
    remeasure fit $path i(vd1) 1 27
} -result [list exit 1 out "" lines 1 \
    message "remeasure: [file join $work none.raw]: no such file"]

test remeasure-short "a raw file cut short is refused with one line" -body {
    remeasure fit [file join $cases short_raw.txt] i(vd1) 1 27
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $cases short_raw.txt]:\
    holds 10 numbers where 4 points of 3 variables need 16"]

test remeasure-word "a word among the values is refused with one line" -body {
    remeasure fit [file join $cases word_raw.txt] i(vd1) 1 27
} -result [list exit 1 out "" lines 1 \
    message "remeasure: [file join $cases word_raw.txt]: 'n/a' at point 1 is not a number"]

test remeasure-deck "a deck in place of a raw file is refused with one line" -body {
    set path [file join $work model worker1 model_tt.sp]
    sweep
    remeasure fit $path i(vd1) 1 27
} -result [list exit 1 out "" lines 1 message \
    "remeasure: [file join $work model worker1 model_tt.sp]: not an ngspice ascii raw file"]

test remeasure-vector "an unknown vector is refused with one line" -body {
    set run [remeasure fit [sweep] i(vd9) 1 27]
    dict set run message [string match "remeasure: [sweep]: no vector i(vd9) (it has *)" \
        [dict get $run message]]
    return $run
} -result {exit 1 out {} lines 1 message 1}

test remeasure-arguments "bad ratios, temperatures and counts are refused with one line" -body {
    lmap arguments [list {i(vd1) 0 27} {i(vd1) one 27} {i(vd1) 1 -300} {i(vd1) 1}] {
        set run [remeasure fit [sweep] {*}$arguments]
        list [dict get $run exit] [dict get $run lines] [dict get $run message]
    }
} -result [list \
    {1 1 {remeasure: ratio '0' is not a positive number}} \
    {1 1 {remeasure: ratio 'one' is not a positive number}} \
    {1 1 {remeasure: temperature '-300' is not a temperature in C}} \
    {1 1 {remeasure: fit takes the 4 arguments RAW VECTOR RATIO TEMP, got 3}}]

# ------------------------------------------------------------------------------
# Weak-inversion limits
# ------------------------------------------------------------------------------

# EKV curves with n = 1.4 and V_t = 0.3 V at 27 C. I_s of 0.110 nA bends the
# steepest decade by 5.1 %, and 0.125 nA by 4.8 %.
test remeasure-bend-over "a steepest decade bent by 5.1 % is refused by both fits" -body {
    set vsg [grid_vsg 0.005]
    set path [write_raw ekv_over $vsg [ekv $vsg 1.10e-10 0.3 1.4 27]]
    set run [remeasure fit $path i(vd1) 1 27]
    list [dict get $run exit] [dict get $run lines] \
        [string match "remeasure: $path: i(vd1): never reaches weak inversion:\
            n changes by 5.1 % across *" [dict get $run message]] \
        [string match "*n changes by 5.1 %*" [tcl_fit $path 1 27]]
} -result {1 1 1 1}

test remeasure-bend-under "a steepest decade bent by 4.8 % is fitted as the model fits it" -body {
    set vsg [grid_vsg 0.005]
    set path [write_raw ekv_under $vsg [ekv $vsg 1.25e-10 0.3 1.4 27]]
    set run [figures [remeasure fit $path i(vd1) 1 27]]
    set fit [tcl_fit $path 1 27]
    list [close_to [dict get $run n] [dict get $fit n] 1e-5] \
        [close_to [dict get $run id0] [dict get $fit id0] 1e-5]
} -result {1 1}

# A line of n = 1.4 at 85 C climbs a decade in 99.5 mV, which holds 8 points
# at a 13 mV step and 7 at a 15 mV step.
test remeasure-points-enough "a decade of 8 points is fitted" -body {
    set vsg [grid_vsg 0.013]
    set path [write_raw points_8 $vsg [bent $vsg 1e-14 1.4 1.4 85]]
    set run [figures [remeasure fit $path i(vd1) 1 85]]
    list [close_to [dict get $run n] 1.4 1e-5] [close_to [dict get $run id0] 1e-14 1e-5]
} -result {1 1}

test remeasure-points-short "a decade of 7 points is refused" -body {
    set vsg [grid_vsg 0.015]
    set path [write_raw points_7 $vsg [bent $vsg 1e-14 1.4 1.4 85]]
    remeasure fit $path i(vd1) 1 85
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $work points_7.raw]:\
    i(vd1): never reaches weak inversion: no decade of 8 or more points between 1e-12 and 1e-09 A"]

# A line of n = 1.4 at 27 C enters the range at 1.09 pA (0.170 V), so its
# first decade ends at 10.9 pA. Over cap the current jumps out of the range.
# A cap of 10.5 pA leaves no point above that decade, and 12 pA leaves one
# at 11.5 pA.
test remeasure-decade-open "a range that ends inside its first decade is refused" -body {
    set vsg [grid_vsg 0.005]
    set path [write_raw decade_open $vsg [capped [bent $vsg 1e-14 1.4 1.4 27] 1.05e-11]]
    remeasure fit $path i(vd1) 1 27
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $work decade_open.raw]:\
    i(vd1): never reaches weak inversion: no decade of 8 or more points between 1e-12 and 1e-09 A"]

test remeasure-decade-whole "a range with one point past its first decade is fitted" -body {
    set vsg [grid_vsg 0.005]
    set path [write_raw decade_whole $vsg [capped [bent $vsg 1e-14 1.4 1.4 27] 1.2e-11]]
    set run [figures [remeasure fit $path i(vd1) 1 27]]
    list [close_to [dict get $run n] 1.4 1e-5] [close_to [dict get $run id0] 1e-14 1e-5]
} -result {1 1}

test remeasure-falling "a current that stops rising in the fit range is refused" -body {
    set vsg [grid_vsg 0.005]
    set current [bent $vsg 1e-14 1.4 1.4 27]
    lset current 160 [lindex $current 159]
    set path [write_raw falling $vsg $current]
    remeasure fit $path i(vd1) 1 27
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $work falling.raw]:\
    i(vd1): the drain current does not rise with V_SG at 0.200 V"]

# ------------------------------------------------------------------------------
# Steepest decade
# ------------------------------------------------------------------------------

# Two lines meet at 31.6 pA and 0 V, each a decade and a half long inside the
# fit range. The n = 1.3 line is the steeper, so its own I_D0 is the knee.
test remeasure-steep-low "the steep line under the shallow one is picked" -body {
    set vsg [grid_vsg 0.005]
    set path [write_raw steep_low $vsg [bent $vsg 3.16228e-11 1.3 1.6 27]]
    set run [figures [remeasure fit $path i(vd1) 1 27]]
    list [close_to [dict get $run n] 1.3 1e-5] [close_to [dict get $run id0] 3.16228e-11 1e-5]
} -result {1 1}

test remeasure-steep-high "the steep line over the shallow one is picked" -body {
    set vsg [grid_vsg 0.005]
    set path [write_raw steep_high $vsg [bent $vsg 3.16228e-11 1.6 1.3 27]]
    set run [figures [remeasure fit $path i(vd1) 1 27]]
    list [close_to [dict get $run n] 1.3 1e-5] [close_to [dict get $run id0] 3.16228e-11 1e-5]
} -result {1 1}

cleanupTests

# ==============================================================================
# remeasure.test    Second weak-inversion fit and start-up measurements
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

# ------------------------------------------------------------------------------
# Start-up helpers
# ------------------------------------------------------------------------------

set startup_cases [file join $root tests cases startup]
set enable        [husgen::benches::enable_time]

# Writes an ngspice wrdata file of columns names (time first) and rows, laid
# out as the startup bench writes it with wr_singlescale and wr_vecnames.
proc write_data {name names rows} {
    set lines [list [join [lmap column $names {format %-15s $column}] " "]]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.8e $value}] "  "] "
    }
    return [husgen::write_text [file join $::work $name.txt] [join $lines \n]\n]
}

# The figures of a remeasure run as a dict, or the run itself when it failed
# or printed a line that is not "name = value".
proc printed {run} {
    if {[dict get $run exit] != 0} {
        return $run
    }
    set result [dict create]
    foreach line [split [dict get $run out] \n] {
        if {![regexp {^(\S+) = (\S+)$} $line -> name value]} {
            return $run
        }
        dict set result $name $value
    }
    return $result
}

# The sizes that husgen size writes in the make flow.
proc shaper_sizes {} {
    return [husgen::sizes::load [file join $::root build size shaper.tcl]]
}

# Names of the figures the startup bench prints for sizes, in the order printed.
proc startup_figures {sizes} {
    set names {}
    foreach {name cycle - - -} $husgen::benches::startup_cases {
        lappend names ${name}_vd_op_v ${name}_vc_op_v settle_${name}_ms
        if {$cycle} {
            foreach {probe -} [husgen::benches::capacitor_probes $sizes] {
                lappend names ${name}_${probe}_mv
            }
        }
    }
    return [list {*}$names t_settle_ms precharge_residual_mv]
}

# The plates of every C1 and C2, which the run with the switches tied off
# writes beside the bench's own columns.
set plates {
    c1s1 {v(xdut.xsection1.spp) v(xdut.xsection1.spn)}
    c2s1 {v(xdut.out1p) v(xdut.out1n)}
    c1s2 {v(xdut.xsection2.spp) v(xdut.xsection2.spn)}
    c2s2 {v(outp) v(outn)}
}

# The standalone startup deck of the shaper at tt, run once a variant: as
# written (working), or with every precharge gate tied to VSS (off), which
# also writes the plate voltages of each power-cycle case. Returns a dict of
# the folder, the printed figures and the error lines of the run. The tests
# share one interpreter under all.tcl, so the cache has a name of its own and
# is cleared here.
unset -nocomplain remeasure_startup
proc startup_run {variant} {
    global remeasure_startup
    if {[info exists remeasure_startup($variant)]} {
        return $remeasure_startup($variant)
    }
    set sizes [shaper_sizes]
    set text [husgen::benches::startup_check $sizes tt 0.6]
    if {$variant eq "off"} {
        foreach {net} {spn OUTN} {
            set switch " PRE $net VSS precharge_switch"
            if {[string first $switch $text] < 0} {
                error "the startup deck has no precharge switch '$switch'"
            }
            set text [string map [list $switch " VSS $net VSS precharge_switch"] $text]
        }
        set nodes [join [concat {*}[dict values $::plates]]]
        if {![regsub -all -line {^( *)wrdata startup_(cycle_\w+)\.txt .*$} $text \
                "&\n\\1wrdata plates_\\2.txt $nodes" text]} {
            error "the startup deck writes no power-cycle case"
        }
    }
    set folder [file join $::work startup_$variant]
    set deck [husgen::write_text [file join $folder startup_$variant.sp] $text]
    set output [husgen::run $folder {} [list ngspice -b [file tail $deck]]]
    set remeasure_startup($variant) [dict create folder $folder \
        figures [husgen::benches::figures $deck $output [startup_figures $sizes]] \
        errors [regexp -all -inline -line {^.*[Ee]rror.*$} $output]]
    return $remeasure_startup($variant)
}

# Every case of a run re-measured from its wrdata file, as a dict of case and
# {settle_ms residual}, the residual being the dict of remeasure residual at
# PRE's fall for a power cycle and empty otherwise.
proc startup_remeasured {variant} {
    set run [startup_run $variant]
    set result [dict create]
    foreach {name cycle release - -} $husgen::benches::startup_cases {
        set data [file join [dict get $run folder] startup_$name.txt]
        set finals [lmap figure [list ${name}_vd_op_v ${name}_vc_op_v] {
            dict get $run figures $figure
        }]
        set settle [printed [remeasure settle $data {*}$finals $::enable]]
        if {![dict exists $settle settle_ms]} {
            error "remeasure settle of $name: $settle"
        }
        set residual {}
        if {$cycle} {
            set residual [printed [remeasure residual $data [husgen::benches::release_time $release]]]
            if {![dict exists $residual residual_mv]} {
                error "remeasure residual of $name: $residual"
            }
        }
        dict set result $name [list [dict get $settle settle_ms] $residual]
    }
    return $result
}

proc greatest {values} {
    return [tcl::mathfunc::max {*}$values]
}

# The value of column at time in a wrdata file, linear between the samples on
# either side.
proc column_at {path column time} {
    set lines [split [string trim [read_text $path]] \n]
    set position [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] $column]
    if {$position < 0} {
        error "$path has no column $column"
    }
    set before {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        set here [lindex $row 0]
        set value [lindex $row $position]
        if {$here >= $time && [llength $before]} {
            lassign $before then earlier
            return [expr {$earlier + ($value - $earlier) * ($time - $then) / ($here - $then)}]
        }
        set before [list $here $value]
    }
    error "$path ends before $time s"
}

# ------------------------------------------------------------------------------
# Start-up measurement limits
# ------------------------------------------------------------------------------

# vd 5 mV off until 1 ms, off by vd_deviation (V) from 1.1 to 2 ms, then by
# tail from 2.1 to 3.5 ms and at its final value of 2 mV at the end, 4 ms.
# vc at 0.3 V, but off by vc_deviation from 1.1 to 2 ms. Enable at 0.1 ms.
proc settle_data {name vd_deviation vc_deviation {tail 0}} {
    set rows {}
    foreach {time vd vc} [list 0 5e-3 0 1e-3 5e-3 0 1.1e-3 $vd_deviation $vc_deviation \
            2e-3 $vd_deviation $vc_deviation 2.1e-3 $tail 0 3.5e-3 $tail 0 4e-3 0 0] {
        lappend rows [list $time [expr {2e-3 + $vd}] [expr {0.3 + $vc}]]
    }
    return [write_data $name {time vd vc} $rows]
}

foreach {name vd vc settle} {
    vd-past     -1.001e-3  0          1.9
    vd-inside   -0.999e-3  0          0.9
    vc-past     0          5.005e-3   1.9
    vc-inside   0          -4.995e-3  0.9
} {
    test remeasure-settle-$name "settle ends at $settle ms ($name its band)" -body {
        set run [printed [remeasure settle [settle_data $name $vd $vc] 2e-3 0.3 1e-4]]
        format %.6f [dict get $run settle_ms]
    } -result [format %.6f $settle]
}

test remeasure-settle-never "an output never outside its bands settles at 0" -body {
    set path [write_data never {time vd vc} {{0 2e-3 0.3} {2e-3 2e-3 0.3} {4e-3 2e-3 0.3}}]
    printed [remeasure settle $path 2e-3 0.3 1e-4]
} -result {settle_ms 0 drift_mv 0}

test remeasure-settle-before "an output outside only before enable settles at 0" -body {
    set path [write_data before {time vd vc} {{0 0 0} {0.9e-4 0 0} {1e-4 2e-3 0.3} {4e-3 2e-3 0.3}}]
    dict get [printed [remeasure settle $path 2e-3 0.3 1e-4]] settle_ms
} -result 0

# A tail of 0.101 mV until 3.5 ms falls to the final value at the end (4 ms).
test remeasure-settle-drift-over "a drift of 0.101 mV over the last 1 ms is refused with one line" -body {
    set path [settle_data drift_over 0 0 0.101e-3]
    remeasure settle $path 2e-3 0.3 1e-4
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $work drift_over.txt]: vd drifts by\
    0.101 mV over the last 1 ms of the run, more than 0.1 mV"]

test remeasure-settle-drift-under "a drift of 0.099 mV over the last 1 ms passes" -body {
    set run [printed [remeasure settle [settle_data drift_under 0 0 0.099e-3] 2e-3 0.3 1e-4]]
    list [dict get $run settle_ms] [format %.4f [dict get $run drift_mv]]
} -result {0.9 0.0990}

# At 0.15 ms, between samples at 0.1 and 0.2 ms: c1s1 -1.8 mV (its magnitude
# the greatest, first), c2s1 0.5, c1s2 0.3 and c2s2 0.9 mV; with c1s1 and
# c2s2 swapped, the greatest comes last.
foreach {name first last expected} {
    first  {-1.6 -2.0}  {0.8 1.0}    {c1s1_mv 1.8000 c2s1_mv 0.5000 c1s2_mv 0.3000 c2s2_mv 0.9000 residual_mv 1.8000}
    last   {0.8 1.0}    {-1.6 -2.0}  {c1s1_mv 0.9000 c2s1_mv 0.5000 c1s2_mv 0.3000 c2s2_mv 1.8000 residual_mv 1.8000}
} {
    test remeasure-residual-$name "the greatest capacitor at a time between samples, $name" -body {
        set rows [list [list 0 0 0.3 {*}[lrepeat 4 0]] \
            [list 1e-4 0 0.3 [lindex $first 0] 0.4 0.2 [lindex $last 0]] \
            [list 2e-4 0 0.3 [lindex $first 1] 0.6 0.4 [lindex $last 1]] \
            [list 1e-3 0 0.3 {*}[lrepeat 4 0]]]
        set path [write_data residual_$name {time vd vc c1s1 c2s1 c1s2 c2s2} $rows]
        dict map {key value} [printed [remeasure residual $path 1.5e-4]] {format %.4f $value}
    } -result $expected
}

# ------------------------------------------------------------------------------
# Refused start-up inputs
# ------------------------------------------------------------------------------

foreach {name command file message} {
    missing   settle    none.txt           "no such file"
    word      settle    word_data.txt      "'n/a' on line 3 is not a number"
    short     settle    short_data.txt     "line 3 holds 2 numbers where the header names 3 columns"
    no-vc     settle    no_vc_data.txt     "no column vc (it has time, vd)"
    no-names  settle    no_names_data.txt  "the first column is '0.00000000e+00', not time, so it was not written with wr_singlescale and wr_vecnames"
    missing   residual  none.txt           "no such file"
    word      residual  word_data.txt      "'n/a' on line 3 is not a number"
    short     residual  short_data.txt     "line 3 holds 2 numbers where the header names 3 columns"
    no-plates residual  no_vc_data.txt     "no capacitor column (it has time, vd)"
} {
    test remeasure-$command-$name "a $name data file is refused by $command with one line" -body {
        set path [file join $startup_cases $file]
        remeasure $command $path {*}[expr {$command eq "settle" ? {2e-3 0.3 1e-4} : {1e-3}}]
    } -result [list exit 1 out "" lines 1 message "remeasure: [file join $startup_cases $file]: $message"]
}

test remeasure-settle-short-run "a run shorter than the drift window is refused with one line" -body {
    set path [write_data short_run {time vd vc} {{0 2e-3 0.3} {0.5e-3 2e-3 0.3} {0.9e-3 2e-3 0.3}}]
    remeasure settle $path 2e-3 0.3 1e-4
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $work short_run.txt]: the run is\
    shorter than the 1 ms that the drift is judged over"]

test remeasure-settle-time-falls "a time that does not rise is refused with one line" -body {
    set path [write_data time_falls {time vd vc} {{0 2e-3 0.3} {2e-3 2e-3 0.3} {1e-3 2e-3 0.3} {3e-3 2e-3 0.3}}]
    remeasure settle $path 2e-3 0.3 1e-4
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $work time_falls.txt]: time does not\
    rise at line 4"]

test remeasure-startup-arguments "bad finals, times and counts are refused with one line" -body {
    set path [settle_data arguments 0 0]
    set runs [list [remeasure settle $path 2e-3 volts 1e-4] [remeasure settle $path 2e-3 0.3 -1e-4] \
        [remeasure settle $path 2e-3 0.3 5e-3] [remeasure settle $path 2e-3 0.3] \
        [remeasure residual $path nan] [remeasure residual $path 4.5e-3] [remeasure residual $path]]
    lmap run $runs {list [dict get $run exit] [dict get $run lines] [dict get $run message]}
} -result [list \
    {1 1 {remeasure: vc_final 'volts' is not a number}} \
    {1 1 {remeasure: enable '-1e-4' is not a time in s}} \
    [list 1 1 "remeasure: [file join $work arguments.txt]: enable of 0.005 s lies outside the run (0 to 0.004 s)"] \
    {1 1 {remeasure: settle takes the 4 arguments DATA VD_FINAL VC_FINAL ENABLE, got 3}} \
    {1 1 {remeasure: time 'nan' is not a number}} \
    [list 1 1 "remeasure: [file join $work arguments.txt]: no capacitor column (it has time, vd, vc)"] \
    {1 1 {remeasure: residual takes the 2 arguments DATA TIME, got 1}}]

# ------------------------------------------------------------------------------
# Startup bench against the re-measurement
# ------------------------------------------------------------------------------

# Every settling time, t_settle_ms and precharge_residual_mv of the bench at
# tt, with working switches and with the gates tied off, against remeasure.py
# on the bench's own wrdata files within 1 %. With working switches every
# capacitor holds about 1e-5 mV at PRE's fall, so only the run with the gates
# tied off, where C1 of section 1 keeps over 100 mV, checks the residual for
# a factor or a sign.
foreach variant {working off} {
    test remeasure-startup-settle-$variant "every case's settling time at tt ($variant switches) within 1 %" -body {
        set figures [dict get [startup_run $variant] figures]
        set result {}
        dict for {name values} [startup_remeasured $variant] {
            set bench [dict get $figures settle_${name}_ms]
            puts "remeasure.test: settle_${name}_ms at tt, $variant switches: $bench ms in the bench,\
                [lindex $values 0] ms re-measured"
            lappend result $name [close_to [lindex $values 0] $bench 0.01]
        }
        list [dict get [startup_run $variant] errors] $result
    } -result {{} {discharged_early 1 discharged_late 1 cycle_early 1 cycle_late 1 offset_late 1}}

    test remeasure-startup-t-settle-$variant "t_settle_ms at tt ($variant switches) is the greatest re-measured within 1 %" -body {
        set latest [greatest [lmap {name values} [startup_remeasured $variant] {lindex $values 0}]]
        set bench [dict get [startup_run $variant] figures t_settle_ms]
        puts "remeasure.test: t_settle_ms at tt, $variant switches: $bench ms in the bench, $latest ms re-measured"
        close_to $latest $bench 0.01
    } -result 1

    test remeasure-startup-residual-$variant "each capacitor and precharge_residual_mv at tt ($variant switches) within 1 %" -body {
        set figures [dict get [startup_run $variant] figures]
        set result {}
        set values {}
        dict for {name measured} [startup_remeasured $variant] {
            set residual [lindex $measured 1]
            dict for {column value} $residual {
                if {$column eq "residual_mv"} {
                    lappend values $value
                    continue
                }
                lappend result ${name}_$column [close_to $value [dict get $figures ${name}_$column] 0.01]
            }
        }
        set bench [dict get $figures precharge_residual_mv]
        puts "remeasure.test: precharge_residual_mv at tt, $variant switches: $bench mV in the bench,\
            [greatest $values] mV re-measured"
        lappend result residual [close_to [greatest $values] $bench 0.01]
    } -result {cycle_early_c1s1_mv 1 cycle_early_c2s1_mv 1 cycle_early_c1s2_mv 1 cycle_early_c2s2_mv 1 cycle_late_c1s1_mv 1 cycle_late_c2s1_mv 1 cycle_late_c1s2_mv 1 cycle_late_c2s2_mv 1 residual 1}
}

# The bench's capacitor columns against the plate voltages themselves, at
# PRE's fall, in mV. A probe of twice the difference, or of the sum of the
# plates, misses by far more than 1 %.
test remeasure-startup-plates-off "each capacitor column at tt (off switches) is the difference of its plates within 1 %" -body {
    set run [startup_run off]
    set result {}
    foreach {name cycle release - -} $husgen::benches::startup_cases {
        if {!$cycle} {
            continue
        }
        set fall [husgen::benches::release_time $release]
        set data [file join [dict get $run folder] startup_$name.txt]
        set nodes [file join [dict get $run folder] plates_$name.txt]
        dict for {probe pair} $plates {
            lassign $pair plus minus
            set hand [expr {1e3 * abs([column_at $nodes $plus $fall] - [column_at $nodes $minus $fall])}]
            lappend result ${name}_$probe [close_to [column_at $data $probe $fall] $hand 0.01]
        }
    }
    return $result
} -result {cycle_early_c1s1 1 cycle_early_c2s1 1 cycle_early_c1s2 1 cycle_early_c2s2 1 cycle_late_c1s1 1 cycle_late_c2s1 1 cycle_late_c1s2 1 cycle_late_c2s2 1}

# ------------------------------------------------------------------------------
# Hand estimate of the offset case
# ------------------------------------------------------------------------------

# The offset case holds three sigma of the M1 pair of section 1 on INP. While
# PRE is high the plates of every C1 are shorted, so each section passes its
# input differential at gm1/gm2 and the output holds a = v_os (gm1/gm2) of
# both sections. When PRE falls each section becomes a first-order high-pass
# with the time constant of its C1 node, tau = 2 C1 / gm1, from no charge on
# C1. The C2 pole is ten times faster and is left out, and the second section
# is taken at the first's tau. Section 1 then gives a e^-x and section 2
# a (1 - x) e^-x, x = t / tau, so the output leaves the 1 mV band for the last
# time on the tail past x = 2, where (x - 1) e^-x = 1 mV / a. The final vd is
# near 0 because the bandpass blocks dc, and the common mode settles well
# before. The estimate is that time plus the release 0.5 ms after enable.
# gm1 = I_B / (n U_T) with the branch current and n of M1 from the sizing
# record at tt, and C1 of the MiM units at nominal capacitance. A factor of 2
# in tau moves the estimate to 0.61 or 1.78 times its value.
test remeasure-startup-hand-offset "settle_offset_late_ms at tt is within 0.7 to 1.4 times the hand estimate" -body {
    set record [husgen::sizing::load_record [file join $root build size sizing.tcl]]
    set sizes [shaper_sizes]
    set sections [dict get $record schematic tt sections]
    set first [lindex $sections 0]
    set units [expr {[dict get $sizes section1 m1_series] * [dict get $sizes section1 m1_parallel]}]
    set models [file join [file dirname [husgen::kit_file combined sky130.lib.spice]] continuous models_global.spice]
    if {![regexp {sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt\s*=\s*(\S+)} [read_text $models] -> sigma]} {
        error "$models gives no threshold mismatch of pfet_01v8_lvt"
    }
    set offset [expr {3 * sqrt(2) * $sigma / sqrt($units)}]
    set gain 1.0
    foreach section $sections {
        set gain [expr {$gain * [dict get $section gm1] / [dict get $section gm2]}]
    }
    set amplitude [expr {$offset * $gain}]
    set gm [expr {[dict get $first current] / ([dict get $first n_m1] * [husgen::equations::thermal_voltage 27])}]
    set c1 [expr {[dict get $sizes section1 c1_units] * [husgen::sizing::unit_capacitance tt]}]
    set tau [expr {2 * $c1 / $gm}]

    # tail crossing by bisection
    set band [expr {1e-3 / $amplitude}]
    if {exp(-2) <= $band} {
        error "an amplitude of $amplitude V never leaves the band on the tail"
    }
    set low 2.0
    set high 40.0
    for {set count 0} {$count < 60} {incr count} {
        set middle [expr {($low + $high) / 2}]
        if {($middle - 1) * exp(-$middle) > $band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set release [expr {[husgen::benches::release_time latest] - $::enable}]
    set estimate [expr {1e3 * ($release + $low * $tau)}]
    set bench [dict get [startup_run working] figures settle_offset_late_ms]
    puts [format "remeasure.test: offset case at tt by hand: v_os %.2f mV, a %.2f mV, gm %.4g S, C1 %.4g F,\
        tau %.4f ms, x %.3f, estimate %.3f ms; bench %.3f ms (ratio %.3f)" [expr {1e3 * $offset}] \
        [expr {1e3 * $amplitude}] $gm $c1 [expr {1e3 * $tau}] $low $estimate $bench [expr {$bench / $estimate}]]
    set ratio [expr {$bench / $estimate}]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 1

cleanupTests

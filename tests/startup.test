# ==============================================================================
# startup.test    Startup bench of the shaper, its deck and measurement lines
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch startup]
set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]
set deck   [husgen::benches::write_bench startup $ladder [file join $work bench]]
set text   [read_text $deck]

# Final values that the stand-in's operating point gives (V)
set vd_final 0.002
set vc_final 0.3

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc within {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance} {
        return 1
    }
    return "'$value' is not within $tolerance of $target"
}

# The value printed as "name = value", or empty when there is none.
proc figure {log name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]} {
        return $value
    }
    return ""
}

proc figures {log names} {
    return [lmap name $names {figure $log $name}]
}

# A PWL source from points {time value}, or a constant source from one
# point. A time may be an expression of the deck's parameters in braces.
proc pwl {name plus minus points {dc ""}} {
    if {[llength $points] == 1} {
        return "$name $plus $minus [format %.9g [lindex $points 0 1]]"
    }
    set words {}
    foreach point $points {
        lassign $point time value
        lappend words $time [format %.9g $value]
    }
    set level [expr {$dc eq "" ? "" : " dc [format %.9g $dc]"}]
    return "$name $plus $minus$level pwl([join $words])"
}

# A stand-in for the shaper behind the bench's ports. traces is a dict:
# output, points {time vd vc} of the differential and common-mode output;
# c1s1, c2s1 and c1s2, points {time differential} across C1 and C2 of
# section 1 and C1 of section 2 (0 V when not given). The operating point
# gives vd_final and vc_final. VCM sits at 0.3 V and IREF on 1 Mohm.
proc startup_stand_in {traces} {
    set outp {}
    set outn {}
    foreach point [dict get $traces output] {
        lassign $point time vd vc
        lappend outp [list $time [expr {$vc + $vd / 2}]]
        lappend outn [list $time [expr {$vc - $vd / 2}]]
    }
    set plates [dict create c1s1 {{0 0}} c2s1 {{0 0}} c1s2 {{0 0}}]
    foreach name {c1s1 c2s1 c1s2} {
        if {[dict exists $traces $name]} {
            dict set plates $name [dict get $traces $name]
        }
    }
    return [list \
        ".subckt plates1 VSS" [pwl Vspp spp VSS [dict get $plates c1s1]] "Vspn spn VSS 0" ".ends plates1" \
        ".subckt plates2 VSS" [pwl Vspp spp VSS [dict get $plates c1s2]] "Vspn spn VSS 0" ".ends plates2" \
        ".subckt shaper INP INN OUTP OUTN VCM IREF PRE VDD VSS" \
        "Vvcm VCM VSS 0.3" "Riref IREF VSS 1meg" \
        "Xsection1 VSS plates1" "Xsection2 VSS plates2" \
        [pwl Vout1p out1p VSS [dict get $plates c2s1]] "Vout1n out1n VSS 0" \
        [pwl Voutp OUTP VSS $outp [expr {$::vc_final + $::vd_final / 2}]] \
        [pwl Voutn OUTN VSS $outn [expr {$::vc_final - $::vd_final / 2}]] \
        ".ends shaper"]
}

# The startup bench of the ladder sizes on the stand-in, with its cases
# replaced by cases, each {name cycle release offset}, or kept when cases
# is "bench". The kit's mismatch switch is sample.
proc bench_text {name traces cases {sample 0}} {
    set bench [husgen::benches::startup_bench $::ladder]
    set first [lsearch -regexp $bench {^\* case \S+$}]
    set final [lsearch -exact $bench {let t_settle_ms = $latest}]
    if {$first < 0 || $final < $first} {
        error "the startup bench has no case lines or no final lines"
    }
    if {$cases ne "bench"} {
        set body {}
        foreach case $cases {
            lappend body "* case [lindex $case 0]" {*}[husgen::benches::startup_case $::ladder {*}$case]
        }
        set bench [list {*}[lrange $bench 0 $first-1] {*}$body {*}[lrange $bench $final end]]
    }
    return [join [list "* $name.sp    startup bench on a stand-in" \
        ".param vdd=0.6 ptat=1 MC_MM_SWITCH=$sample sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0.01089" \
        {*}[startup_stand_in $traces] "" {*}$bench] \n]\n
}

# Runs bench_text in a folder of its own and returns ngspice's output.
proc bench_run {name traces cases {sample 0}} {
    set folder [file join $::work runs $name]
    husgen::write_text [file join $folder run.sp] [bench_text $name $traces $cases $sample]
    return [husgen::run $folder {} {ngspice -b run.sp}]
}

# One discharged case released at the latest time, as a list of cases.
set late {{late 0 latest 0}}

# The output at its final values with deviations from t = 0: each of steps
# is {until vd vc}, held from the previous step until the time until (s) and
# left in 1 ns. Deviations are in V about vd_final and vc_final.
proc deviations {steps} {
    set points [list [list 0 [expr {$::vd_final + [lindex $steps 0 1]}] \
        [expr {$::vc_final + [lindex $steps 0 2]}]]]
    foreach step $steps next [lrange $steps 1 end] {
        lassign $step until vd vc
        if {$next eq ""} {
            set next {- 0 0}
        }
        lassign $next - next_vd next_vc
        set time [expr {[string is double -strict $until] ? $until : "{$until}"}]
        lappend points [list $time [expr {$::vd_final + $vd}] [expr {$::vc_final + $vc}]] \
            [list "{$until + 1e-9}" [expr {$::vd_final + $next_vd}] [expr {$::vc_final + $next_vc}]]
    }
    return [list output $points]
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test startup-written "write_bench writes startup.sp and returns its path" -body {
    list [expr {$deck eq [file join $work bench startup.sp]}] [expr {$text eq [husgen::benches::startup $ladder]}]
} -result {1 1}

test startup-title "the startup bench's title and writer line" -body {
    lrange [split $text \n] 0 1
} -result {{* startup.sp    startup bench of the shaper} {* Written by husgen benches from section_ladder.tcl, do not edit by hand.}}

test startup-no-copies "the startup bench holds no models, cells, subcircuits, temperature or m=" -body {
    regexp -nocase -line {^\s*\.(lib|include|inc|subckt|temp)\M|\sm\s*=} $text
} -result 0

# A quarter of 0.9 nA is 0.225 nA.
test startup-ptat "IREF is ptat times a quarter of I_B, and ptat has no default" -body {
    list [regexp -all -inline -line {^\.param iref_nominal=.*$} $text] \
        [llength [regexp -all -inline -nocase ptat $text]] [regexp -nocase {\mptat\s*=} $text]
} -result {{{.param iref_nominal={ptat * 2.25e-10}}} 1 0}

# Enable at 0.11 ms after a 10 us fall and 0.1 ms off, VDD up at 0.12 ms.
test startup-sources "supply, reference, PRE's pulse and the railed inputs" -body {
    regexp -all -inline -line {^[VIB]\S* .*$} $text
} -result [list \
    {Vdd vdd 0 dc {vdd} pwl(0 {cycle * vdd} 1e-05 0 0.00011 0 0.00012 {vdd})} \
    {Iref iref 0 dc {iref_nominal} pwl(0 {cycle * iref_nominal} 1e-05 0 0.00011 0 0.00012 {iref_nominal})} \
    {Vpre pre 0 dc 0 pwl(0 0 0.00011 0 0.00011001 1.8 {release} 1.8 {release + 1e-08} 0)} \
    {Voffset inpo vcm dc {offset * offset_3sigma}} \
    {Vip inp inpo dc 0 pwl(0 {cycle * 0.3} 0.00011 {cycle * 0.3} 0.00012 0)} \
    {Vin inn vcm dc 0 pwl(0 {-cycle * 0.3} 0.00011 {-cycle * 0.3} 0.00012 0)} \
    {Bsample sample 0 V={MC_MM_SWITCH}}]

test startup-dut "the shaper with 1 pF on VCM" -body {
    regexp -all -inline -line {^[XC]\S* .*$} $text
} -result {{Xdut inp inn outp outn vcm iref pre vdd 0 shaper} {Cvcm vcm 0 1p}}

# M1 of section 1 of the ladder sizes holds 2 x 4 units.
test startup-offset "the offset is three sigma of the M1 pair from the kit's mismatch" -body {
    regexp -all -inline -line {^\.param .*$} $text
} -result {{.param cycle=0 release=0.00061 offset=0} {.param iref_nominal={ptat * 2.25e-10}} {.param offset_3sigma={3 * sqrt(2) * sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt / sqrt(8)}}}

# Earliest release 0.06 ms after enable (0.05 ms after VDD is up) and the
# latest 0.5 ms after enable.
test startup-cases "the five cases with their power cycle, release and offset" -body {
    lmap {- name cycle release offset} [regexp -all -inline \
            {\* case (\S+)\n(?:if \$sample < 0\.5\n)?\s*alterparam cycle=(\S+)\n\s*alterparam release=(\S+)\n\s*alterparam offset=(\S+)\n} \
            $text] {
        list $name $cycle $release $offset
    }
} -result {{discharged_early 0 0.00017 0} {discharged_late 0 0.00061 0} {cycle_early 1 0.00017 0} {cycle_late 1 0.00061 0} {offset_late 0 0.00061 1}}

test startup-mismatch "under mismatch only discharged_late runs, and no residual is printed" -body {
    set flagged {}
    set lines [split $text \n]
    foreach index [lsearch -all -regexp $lines {^\* case \S+$}] {
        lappend flagged [lindex [lindex $lines $index] 2] \
            [expr {[lindex $lines $index+1] eq {if $sample < 0.5}}]
    }
    list $flagged [lrange $lines [lsearch -exact $lines {let t_settle_ms = $latest}] end] \
        [lrange $lines [lsearch -exact $lines .control] [lsearch -exact $lines .control]+8]
} -result [list {discharged_early 1 discharged_late 0 cycle_early 1 cycle_late 1 offset_late 1} \
    [list {let t_settle_ms = $latest} {print t_settle_ms} {if $sample < 0.5} \
        {  let precharge_residual_mv = $residual} {  print precharge_residual_mv} end .endc {} .end ""] \
    [list .control set\ num_threads=1 set\ wr_singlescale set\ wr_vecnames op \
        {let sample_flag = v(sample)} {set sample = "$&sample_flag"} {set latest = 0} {set residual = 0}]]

# The discharged cases start from 0 V and the power cycle from its operating
# point. Every case runs to the same stop, after_enable past enable.
test startup-runs "each case's run, from 0 V or from the operating point" -body {
    set stop [husgen::benches::seconds [expr {[husgen::benches::enable_time] + $husgen::benches::after_enable}]]
    lmap run [regexp -all -inline -line {^ *tran .*$} $text] {
        string map [list " $stop " " STOP "] [string trim $run]
    }
} -result {{tran 2e-06 STOP 0 2e-06 uic} {tran 2e-06 STOP 0 2e-06 uic} {tran 2e-06 STOP 0 2e-06} {tran 2e-06 STOP 0 2e-06} {tran 2e-06 STOP 0 2e-06 uic}}

test startup-probes "every C1 and C2 is probed at PRE's fall in the power cycle" -body {
    list [regexp -all -inline -line {^ *let c\d+s\d+ = .*$} $text] \
        [lmap {- name at} [regexp -all -inline -line {^ *meas tran (\S+) find \S+ at=(\S+)$} $text] {
            list $name $at
        }]
} -result [list [lrepeat 2 \
        {  let c1s1 = 1e3 * abs(v(xdut.xsection1.spp) - v(xdut.xsection1.spn))} \
        {  let c2s1 = 1e3 * abs(v(xdut.out1p) - v(xdut.out1n))} \
        {  let c1s2 = 1e3 * abs(v(xdut.xsection2.spp) - v(xdut.xsection2.spn))} \
        {  let c2s2 = 1e3 * abs(v(outp) - v(outn))}] \
    {{cycle_early_c1s1_mv 0.00017} {cycle_early_c2s1_mv 0.00017} {cycle_early_c1s2_mv 0.00017} {cycle_early_c2s2_mv 0.00017} {cycle_late_c1s1_mv 0.00061} {cycle_late_c2s1_mv 0.00061} {cycle_late_c1s2_mv 0.00061} {cycle_late_c2s2_mv 0.00061}}]

test startup-wrdata "each case writes its output, and the power cycle its capacitors" -body {
    regexp -all -inline -line {^ *wrdata .*$} $text
} -result {{  wrdata startup_discharged_early.txt vd vc} {wrdata startup_discharged_late.txt vd vc} {  wrdata startup_cycle_early.txt vd vc c1s1 c2s1 c1s2 c2s2} {  wrdata startup_cycle_late.txt vd vc c1s1 c2s1 c1s2 c2s2} {  wrdata startup_offset_late.txt vd vc}}

test startup-release-unknown "a release other than earliest or latest is refused" -body {
    husgen::benches::release_time middle
} -returnCodes error -result "husgen: PRE release 'middle' is not earliest or latest"

test startup-no-ladder "a sizing without a ladder has no startup bench" -body {
    husgen::benches::startup [husgen::sizes::load [file join $root specs section_plain.tcl]]
} -returnCodes error -match glob -result "husgen: */section_plain.tcl: no ladder"

test startup-check "the standalone deck holds the header, the shaper file and the same bench" -body {
    set check [husgen::benches::startup_check $ladder tt_cold 0.6]
    set bench [join [husgen::benches::startup_bench $ladder] \n]
    list [lindex [split $check \n] 0] [regexp -line {^\.temp -20$} $check] \
        [regexp -line {^\.param vdd=0\.6 ptat=0\.843412$} $check] \
        [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+) } $check] {set name}] \
        [expr {[string first $bench $check] > 0}]
} -result {{* startup_tt_cold.sp    startup bench of the shaper at tt_cold} 1 1 {shaper section1 section2 ladder start} 1}

# ------------------------------------------------------------------------------
# Settling bands on the stand-in
# ------------------------------------------------------------------------------

# vd 5 mV off until 1 ms, then just past or just inside 1 mV (below the final
# value) until 2.5 ms. Just past, the last time outside is 2.5 ms, 2.39 ms
# after enable at 0.11 ms; just inside, it is 1 ms, 0.89 ms after enable.
foreach {name deviation expected} {past -1.001e-3 2.39 inside -0.999e-3 0.89} {
    test startup-band-vd-$name "vd $name 1 mV of its final value ends at $expected ms" -body {
        set log [bench_run vd_$name [deviations [list {1e-3 5e-3 0} [list 2.5e-3 $deviation 0]]] $late]
        lassign [figures $log {late_vd_op_v late_vc_op_v settle_late_ms}] vd vc settle
        list [within $vd $vd_final 1e-9] [within $vc $vc_final 1e-9] [within $settle $expected 1e-4] \
            [regexp {Error} $log]
    } -result {1 1 1 0}
}

# vc 20 mV off until 1 ms, then just past or just inside 5 mV (above).
foreach {name deviation expected} {past 5.005e-3 2.39 inside 4.995e-3 0.89} {
    test startup-band-vc-$name "vc $name 5 mV of its final value ends at $expected ms" -body {
        set log [bench_run vc_$name [deviations [list {1e-3 0 20e-3} [list 2.5e-3 0 $deviation]]] $late]
        list [within [figure $log settle_late_ms] $expected 1e-4] [regexp {Error} $log]
    } -result {1 0}
}

test startup-never-outside "an output never outside its bands gives 0" -body {
    set log [bench_run never [list output [list [list 0 $vd_final $vc_final] [list 6e-3 $vd_final $vc_final]]] $late]
    list [figures $log {settle_late_ms t_settle_ms}] [regexp {Error} $log]
} -result {{0.000000e+00 0.000000e+00} 0}

test startup-before-enable "an output outside only before enable gives 0" -body {
    set log [bench_run before [deviations {{0.1e-3 20e-3 50e-3}}] $late]
    figures $log {settle_late_ms t_settle_ms}
} -result {0.000000e+00 0.000000e+00}

# ------------------------------------------------------------------------------
# Drift over the last millisecond
# ------------------------------------------------------------------------------

# vd 5 mV off until 1 ms, then offset by drift from its final value until the
# last millisecond of the run and back to it in a straight line at its end.
proc drift_trace {drift} {
    set stop [expr {[husgen::benches::enable_time] + $husgen::benches::after_enable}]
    set from [expr {$::vd_final + $drift}]
    list output [list [list 0 [expr {$::vd_final + 5e-3}] $::vc_final] \
        [list 1e-3 [expr {$::vd_final + 5e-3}] $::vc_final] [list 1.000001e-3 $from $::vc_final] \
        [list [expr {$stop - $husgen::benches::drift_window}] $from $::vc_final] \
        [list $stop $::vd_final $::vc_final]]
}

test startup-drift-over "a tail that drifts by 0.101 mV prints the error line" -body {
    set log [bench_run drift_over [drift_trace 0.101e-3] $late]
    set errors [regexp -all -inline -line {^Error.*$} $log]
    list [llength $errors] \
        [string match "Error: startup: settle_late drifts by 0.101* mV over the last 1 ms of its run" \
            [lindex $errors 0]]
} -result {1 1}

# husgen reads a bench's figures with husgen::benches::simulate, which must
# take no figure from a run that printed the drift error, although the bench
# prints settle_late_ms after its error line.
test startup-drift-no-figure "a tail that drifts by 0.101 mV gives husgen no figure" -body {
    set code [catch {husgen::benches::simulate [file join $work runs drift_figure] drift_figure \
        [bench_text drift_figure [drift_trace 0.101e-3] $late] {settle_late_ms t_settle_ms}} result]
    list $code [string match "husgen: *drift*" $result]
} -result {1 1}

test startup-drift-under "a tail that drifts by 0.099 mV passes with its settling time" -body {
    set log [bench_run drift_under [drift_trace 0.099e-3] $late]
    list [regexp {Error} $log] [within [figure $log settle_late_ms] 0.89 1e-4]
} -result {0 1}

# ------------------------------------------------------------------------------
# Greatest over the cases
# ------------------------------------------------------------------------------

# vd 5 mV off until 0.3 ms after PRE's fall: 0.36 ms after enable for the
# earliest release and 0.8 ms for the latest.
set after_release [deviations {{{release + 0.3e-3} 5e-3 0}}]

foreach {name cases} {
    late-first  {{late 0 latest 0} {early 0 earliest 0}}
    early-first {{early 0 earliest 0} {late 0 latest 0}}
} {
    test startup-greatest-$name "t_settle_ms is the later case's, $name" -body {
        set log [bench_run greatest_$name $after_release $cases]
        lassign [figures $log {settle_early_ms settle_late_ms t_settle_ms}] early late greatest
        list [within $early 0.36 1e-4] [within $late 0.8 1e-4] [within $greatest 0.8 1e-4]
    } -result {1 1 1}
}

# At the earliest release (0.17 ms) C1 of section 1 holds -0.9 mV, the
# greatest, and the others 0.5, 0.3 and 0.1 mV. At the latest (0.61 ms) C1 of
# section 1 holds 0.2 mV and the others 0.5, 0.3 and 0.7 mV. The late case
# first meets its greatest last and a greater one in the next case, the
# early case first meets its greatest first and smaller ones after it.
set plates [dict create \
    output [list [list 0 0.1e-3 $vc_final] [list 0.4e-3 0.1e-3 $vc_final] [list 0.5e-3 0.7e-3 $vc_final] \
        [list 1e-3 0.7e-3 $vc_final] [list 1.1e-3 $vd_final $vc_final]] \
    c1s1 {{0 -0.9e-3} {0.4e-3 -0.9e-3} {0.5e-3 0.2e-3}} \
    c2s1 {{0 0.5e-3}} \
    c1s2 {{0 0.3e-3}}]

foreach {name cases} {
    late-first  {{cycle_late 1 latest 0} {cycle_early 1 earliest 0}}
    early-first {{cycle_early 1 earliest 0} {cycle_late 1 latest 0}}
} {
    test startup-residual-$name "precharge_residual_mv is the greatest capacitor of either case, $name" -body {
        set log [bench_run residual_$name $plates $cases]
        set values [lmap value [figures $log {
            cycle_early_c1s1_mv cycle_early_c2s1_mv cycle_early_c1s2_mv cycle_early_c2s2_mv
            cycle_late_c1s1_mv cycle_late_c2s1_mv cycle_late_c1s2_mv cycle_late_c2s2_mv
            precharge_residual_mv}] {format %.4f $value}]
    } -result {0.9000 0.5000 0.3000 0.1000 0.2000 0.5000 0.3000 0.7000 0.9000}
}

# ------------------------------------------------------------------------------
# Whole bench on the stand-in
# ------------------------------------------------------------------------------

# vd 5 mV off until 0.3 ms after PRE's fall, 1 ms later in the power cycle
# and 2 ms later with the offset: 0.36, 0.8, 1.36, 1.8 and 2.8 ms in the
# bench's order. At PRE's fall the output alone holds a differential, 7 mV.
set by_case [deviations {{{release + 0.3e-3 + 1e-3 * cycle + 2e-3 * offset} 5e-3 0}}]
set settle_names {settle_discharged_early_ms settle_discharged_late_ms settle_cycle_early_ms
    settle_cycle_late_ms settle_offset_late_ms t_settle_ms}

test startup-bench-nominal "every case runs with its own parameters, the later taken" -body {
    set log [bench_run bench_nominal $by_case bench 0]
    list [lmap value [figures $log $settle_names] {format %.3f $value}] \
        [format %.3f [figure $log precharge_residual_mv]] [regexp {Error} $log] \
        [lmap name {discharged_early discharged_late cycle_early cycle_late offset_late} {
            regexp -inline -all {\S+} [lindex [split [read_text [file join $work runs bench_nominal startup_$name.txt]] \n] 0]
        }]
} -result {{0.360 0.800 1.360 1.800 2.800 2.800} 7.000 0 {{time vd vc} {time vd vc} {time vd vc c1s1 c2s1 c1s2 c2s2} {time vd vc c1s1 c2s1 c1s2 c2s2} {time vd vc}}}

test startup-bench-mismatch "under mismatch only discharged_late runs and no residual is printed" -body {
    set log [bench_run bench_mismatch $by_case bench 1]
    list [lmap value [figures $log [list {*}$settle_names precharge_residual_mv]] {
            if {$value eq ""} {string cat -} else {format %.3f $value}
        }] [glob -nocomplain -tails -directory [file join $work runs bench_mismatch] startup_*.txt]
} -result {{- 0.800 - - - 0.800 -} startup_discharged_late.txt}

cleanupTests

# ==============================================================================
# thd.test    THD bench of the shaper, its method and second measurement
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch thd]
set cases  [file join $root tests cases thd]
set script [file join $root tools remeasure.py]
set python [auto_execok python3]
set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]
set deck   [husgen::benches::write_bench thd $ladder [file join $work bench]]
set text   [read_text $deck]

# Stand-ins run at 1 kHz. The cubic is y = x + a x^3 of the differential
# input x, and the bandpass is a high-pass and a low-pass RC of 1 kHz with a
# buffer between them.
set frequency 1000
set cubic     40
set resistor  159154.943

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The value printed as "name = value", or empty when there is none.
proc figure {log name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]} {
        return $value
    }
    return ""
}

proc close_to {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance * abs($target)} {
        return 1
    }
    return "'$value' is not within [expr {100 * $tolerance}] % of $target"
}

proc errors {log} {
    return [regexp -all -inline -line {^.*[Ee]rror.*$} $log]
}

# THD in % of y = x + a x^3 for x of peak amplitude, with the third harmonic
# passed at ratio times the fundamental's gain.
proc hand_thd {amplitude ratio} {
    set square [expr {$::cubic * $amplitude * $amplitude}]
    return [expr {100 * $ratio * ($square / 4) / (1 + 3 * $square / 4)}]
}

# Peak amplitude at which hand_thd is 1 %.
proc hand_amplitude {ratio} {
    return [expr {sqrt(0.01 / ($::cubic * (0.25 * $ratio - 0.0075)))}]
}

# Circuits behind the bench's sources, each driving node out from inp and
# inn. The RC bandpass passes 1/2 at 1 kHz and 3/10 at 3 kHz.
proc circuit {kind} {
    set bandpass [list "Chp x h 1n" "Rhp h 0 $::resistor" "Ebuffer b 0 h 0 1" \
        "Rlp b out $::resistor" "Clp out 0 1n"]
    set cube "V=v(inp,inn) + $::cubic * v(inp,inn) * v(inp,inn) * v(inp,inn)"
    switch -- $kind {
        linear   {return [list "Ediff x 0 inp inn 1" {*}$bandpass]}
        cubic    {return [list "Bcubic out 0 $cube"]}
        filtered {return [list "Bcubic x 0 $cube" {*}$bandpass]}
        falling  {return [list "Bstep out 0 V=v(inp,inn) + 1e-3 * tanh(v(inp,inn) / 1e-4)"]}
        resistor {return [list "Rload out 0 1k"]}
    }
    error "no stand-in $kind"
}

# Runs control lines on the bench's sources and circuit kind, at a sine of
# 1 kHz, in a folder of its own, and returns ngspice's output. The default
# vntol of 1 uV leaves Newton errors near 1 uV on the cubic's output, 0.13 %
# of its THD at 30 mV, so the stand-ins run at tighter tolerances.
proc stand_in {name kind lines} {
    set deck [list "* $name.sp    thd lines on a stand-in" \
        "Vcm vcm 0 0.3" "Vip inp vcm dc 0 ac 0.5" "Vin inn vcm dc 0 ac 0.5 180" \
        {*}[circuit $kind] ".options reltol=1e-6 vntol=1e-12" "" ".control" "set num_threads=1" "op" \
        "set thd_fc = $::frequency" {*}$lines ".endc" "" ".end"]
    set folder [file join $::work runs $name]
    husgen::write_text [file join $folder run.sp] [join $deck \n]\n
    return [husgen::run $folder {} {ngspice -b run.sp}]
}

# One run of the bench at 30 mV on circuit kind, with the peak of the output's
# fundamental in mV.
proc single_run {kind} {
    return [stand_in single_$kind $kind [list {*}[husgen::benches::thd_settings] \
        "set thd_a1 = 0.03" {*}[husgen::benches::thd_run 1 v(out)] \
        "let out_mv = 1e3 * fourier11\[1\]\[$husgen::benches::thd_periods\]" "print out_mv"]]
}

# The bench's search on circuit kind, run once per kind.
unset -nocomplain thd_searches
proc search {kind} {
    if {![info exists ::thd_searches($kind)]} {
        set ::thd_searches($kind) [stand_in search_$kind $kind [husgen::benches::thd_lines v(out)]]
    }
    return $::thd_searches($kind)
}

# The third amplitude from two runs given as {amplitude thd}, in mV.
proc third {first second} {
    lassign $first a1 t1
    lassign $second a2 t2
    set log [stand_in third_[incr ::thirds] resistor [list "set thd_a1 = $a1" "set thd_1 = $t1" \
        "set thd_a2 = $a2" "set thd_2 = $t2" {*}[husgen::benches::thd_third] \
        "let third_mv = 1e3 * thd_a3" "print third_mv"]]
    return [list [figure $log third_mv] [errors $log]]
}
set thirds 0

proc confirm {thd} {
    set log [stand_in confirm_[incr ::confirms] resistor [list "let vin3_mv = 30" "let thd3_pct = $thd" \
        {*}[husgen::benches::thd_confirm]]]
    return [list [figure $log thd_pct] [errors $log]]
}
set confirms 0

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

# Figures of a successful remeasure run as a dict.
proc printed {run} {
    if {[dict get $run exit] != 0} {
        return $run
    }
    set figures {}
    foreach line [split [dict get $run out] \n] {
        regexp {^(\S+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

proc write_data {name names rows} {
    set lines [list [join $names "  "]]
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.8e $value}] "  "]
    }
    return [husgen::write_text [file join $::work $name.txt] [join $lines \n]\n]
}

# The thd bench at tt on the shaper's schematic, run once.
unset -nocomplain thd_shaper
proc shaper_run {} {
    if {![info exists ::thd_shaper]} {
        set sizes [husgen::sizes::load [file join $::root build size shaper.tcl]]
        set folder [file join $::work shaper_tt]
        set path [husgen::write_text [file join $folder thd_tt.sp] [husgen::benches::thd_check $sizes tt 0.6]]
        set output [husgen::run $folder {} [list ngspice -b [file tail $path]]]
        set ::thd_shaper [dict create folder $folder output $output \
            figures [husgen::benches::figures $path $output {idd_na fc_hz sine_hz vin_uvrms vin_1pct_mv thd_pct dr_db fom_j}]]
    }
    return $::thd_shaper
}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test thd-written "write_bench writes thd.sp and returns its path" -body {
    list [expr {$deck eq [file join $work bench thd.sp]}] [expr {$text eq [husgen::benches::thd $ladder]}]
} -result {1 1}

test thd-title "the thd bench's title and writer line" -body {
    lrange [split $text \n] 0 1
} -result {{* thd.sp    thd bench of the shaper} {* Written by husgen benches from section_ladder.tcl, do not edit by hand.}}

test thd-no-copies "the thd bench holds no models, cells, subcircuits, temperature or m=" -body {
    regexp -nocase -line {^\s*\.(lib|include|inc|subckt|temp)\M|\sm\s*=} $text
} -result 0

# A quarter of 0.9 nA is 0.225 nA.
test thd-ptat "IREF is ptat times a quarter of I_B, and ptat has no default" -body {
    list [regexp -all -inline -line {^Iref .*$} $text] \
        [llength [regexp -all -inline -nocase ptat $text]] [regexp -nocase {\mptat\s*=} $text]
} -result {{{Iref iref 0 {ptat * 2.25e-10}}} 1 0}

test thd-threads "the control block runs on one thread" -body {
    set lines [split $text \n]
    set start [lsearch -exact $lines .control]
    list [lrange $lines $start $start+2] [regexp -all {num_threads} $text]
} -result {{.control {set num_threads=1} op} 1}

# The sine takes fc of the same deck's ac figures, and dr_db the noise of its
# noise lines, each kept in a variable before the next analysis.
test thd-order "ac figures, sine frequency, noise, search, dynamic range and figure of merit in that order" -body {
    set lines [split $text \n]
    set marks [lmap pattern {{print k_db *} {set thd_fc = "$&fc_hz"} {noise *} {set noise_uvrms = "$&vin_uvrms"}
            {tran *} {print vin_1pct_mv thd_pct} {wrdata thd.txt vin vd} {print dr_db} {print fom_j} .endc} {
        lsearch -glob $lines $pattern
    }]
    expr {$marks eq [lsort -integer $marks] && [lindex $marks 0] >= 0}
} -result 1

# 12 periods of a step of 1/256 period, Fourier over the last 4 at fc/4 up
# to harmonic 36 of fc/4 (harmonic 9 of fc) on a grid of 1024 points.
test thd-timing "three runs of 12 periods at 1/256 period, Fourier over 4 periods" -body {
    list [regexp -all -inline -line {^set (nfreqs|fourgridsize|polydegree) = .*$} $text] \
        [regexp -all -inline -line {^let thd_(step|stop|fundamental) = .*$} $text] \
        [regexp -all -inline -line {^tran .*$} $text] \
        [regexp -all -inline -line {^fourier .*$} $text]
} -result [list {{set nfreqs = 37} nfreqs {set fourgridsize = 1024} fourgridsize {set polydegree = 1} polydegree} \
    {{let thd_step = thd_period / 256} step {let thd_stop = 12 * thd_period} stop {let thd_fundamental = $thd_fc / 4} fundamental} \
    [lrepeat 3 {tran $thd_step $thd_stop 0 $thd_step}] [lrepeat 3 {fourier $thd_fundamental vd}]]

# Half the differential amplitude on each input, in opposite phase.
test thd-sine "each run drives Vip and Vin with half the amplitude in opposite phase" -body {
    regexp -all -inline -line {^alter .*$} $text
} -result [lrepeat 3 {alter @vip[sin] = [ 0 $thd_half $thd_fc ]} {alter @vin[sin] = [ 0 -$thd_half $thd_fc ]}]

test thd-harmonics "THD takes bins 8 to 36 in steps of 4 over bin 4 of each run's Fourier vector" -body {
    lmap line [regexp -all -inline -line {^let thd\d_pct = .*$} $text] {
        set bins [lmap {- vector bin} [regexp -all -inline {fourier(\d\d)\[1\]\[(\d+)\]} $line] {
            string cat $vector:$bin
        }]
        lsort -unique -dictionary $bins
    }
} -result [list \
    {11:4 11:8 11:12 11:16 11:20 11:24 11:28 11:32 11:36} \
    {21:4 21:8 21:12 21:16 21:20 21:24 21:28 21:32 21:36} \
    {31:4 31:8 31:12 31:16 31:20 31:24 31:28 31:32 31:36}]

test thd-error-line "a confirmed THD outside 0.9 to 1.1 % echoes an Error line" -body {
    set lines [split $text \n]
    set index [lsearch -glob $lines {if thd_pct *}]
    lrange $lines $index $index+2
} -result {{if thd_pct < 0.9 or thd_pct > 1.1} {  echo "Error: thd: the confirming run gives $&thd_pct % THD at $&vin_1pct_mv mV, outside 0.9 to 1.1 %"} end}

test thd-no-ladder "a sizing without a ladder has no thd bench" -body {
    husgen::benches::thd [husgen::sizes::load [file join $root specs section_plain.tcl]]
} -returnCodes error -match glob -result "husgen: */section_plain.tcl: no ladder"

test thd-check "the standalone deck holds the header, the shaper file and the same bench" -body {
    set check [husgen::benches::thd_check $ladder tt_hot 0.6]
    set bench [join [husgen::benches::thd_bench $ladder] \n]
    list [lindex [split $check \n] 0] [regexp -line {^\.temp 85$} $check] \
        [regexp -line {^\.param vdd=0\.6 ptat=1\.193237$} $check] \
        [lmap {- name} [regexp -all -inline -line {^\.subckt (\S+) } $check] {set name}] \
        [expr {[string first $bench $check] > 0}]
} -result {{* thd_tt_hot.sp    thd bench of the shaper at tt_hot} 1 1 {shaper section1 section2 ladder start} 1}

test thd-check-corner "the standalone deck refuses an unknown corner" -body {
    husgen::benches::thd_check $ladder tt_warm 0.6
} -returnCodes error -match glob -result "husgen: unknown corner 'tt_warm' *"

# ------------------------------------------------------------------------------
# Method on stand-ins
# ------------------------------------------------------------------------------

# The bandpass passes half of the 30 mV input at 1 kHz.
test thd-linear "a linear bandpass gives a THD under 1e-5 % and half the input" -body {
    set log [single_run linear]
    puts "thd.test: linear bandpass at 30 mV: [figure $log thd1_pct] % THD, [figure $log out_mv] mV out"
    list [expr {[figure $log thd1_pct] < 1e-5}] [close_to [figure $log out_mv] 15 1e-3] [errors $log]
} -result {1 1 {}}

# Linear interpolation onto the Fourier grid lowers harmonic 3 by up to
# (3 w h)^2 / 8 at a step h of a 256th of a period, 7e-4 of the THD, so the
# hand values are held to 0.2 %.
test thd-cubic "a cubic gives its hand THD within 0.2 %" -body {
    set log [single_run cubic]
    set hand [hand_thd 0.03 1]
    puts "thd.test: cubic at 30 mV: [figure $log thd1_pct] % THD against [format %.6g $hand] % by hand"
    list [close_to [figure $log thd1_pct] $hand 2e-3] [errors $log]
} -result {1 {}}

# The bandpass after the cubic passes its third harmonic at 0.3 / 0.5 of the
# fundamental's gain, and starts from rest, so the settling counts.
test thd-cubic-filtered "a cubic before the bandpass gives its hand THD within 0.2 %" -body {
    set log [single_run filtered]
    set hand [hand_thd 0.03 0.6]
    puts "thd.test: cubic before the bandpass at 30 mV: [figure $log thd1_pct] % THD against\
        [format %.6g $hand] % by hand"
    list [close_to [figure $log thd1_pct] $hand 2e-3] [errors $log]
} -result {1 {}}

# ------------------------------------------------------------------------------
# Amplitude search
# ------------------------------------------------------------------------------

foreach {kind ratio} {cubic 1 filtered 0.6} {
    test thd-search-$kind "the search on the $kind stand-in finds the 1 % amplitude within 2 %" -body {
        set log [search $kind]
        set hand [expr {1e3 * [hand_amplitude $ratio]}]
        puts "thd.test: search on the $kind stand-in: [figure $log vin_1pct_mv] mV at [figure $log thd_pct] %,\
            [format %.6g $hand] mV by hand"
        list [close_to [figure $log vin_1pct_mv] $hand 0.02] [close_to [figure $log thd_pct] 1 0.1] [errors $log]
    } -result {1 1 {}}
}

test thd-search-second "the second amplitude follows the square law from the first" -body {
    set log [stand_in second resistor [list "set thd_a1 = 0.03" "set thd_1 = 0.5" \
        {*}[husgen::benches::thd_second] "let second_mv = 1e3 * thd_a2" "print second_mv"]]
    close_to [figure $log second_mv] [expr {30 * sqrt(2)}] 1e-5
} -result 1

# THD of 0.5 % at 20 mV and 1.6875 % at 30 mV is a slope of 3, so 1 % lies
# at 20 mV times the cube root of 2, from either order of the runs.
foreach {name first second} {
    rising   {0.02 0.5}     {0.03 1.6875}
    falling  {0.03 1.6875}  {0.02 0.5}
} {
    test thd-search-third-$name "the third amplitude on the log-log line, runs $name" -body {
        lassign [third $first $second] amplitude errors
        list [close_to $amplitude [expr {20 * pow(2, 1.0 / 3)}] 1e-5] $errors
    } -result {1 {}}
}

# Amplitudes 0.09 % apart keep the square law, 0.11 % apart take the slope
# of 3 of their THD.
foreach {name ratio law} {under 1.0009 2 over 1.0011 3} {
    test thd-search-span-$name "runs [expr {100 * ($ratio - 1)}] % apart take a slope of $law" -body {
        set a2 [expr {0.03 * $ratio}]
        set t2 [expr {0.9 * pow($ratio, 3)}]
        lassign [third {0.03 0.9} [list $a2 $t2]] amplitude errors
        list [close_to $amplitude [expr {1e3 * $a2 * pow(1 / $t2, 1.0 / $law)}] 1e-5] $errors
    } -result {1 {}}
}

test thd-search-flat "a THD that stays flat with amplitude voids the run" -body {
    lindex [third {0.02 0.5} {0.03 0.5}] 1
} -result {{Error: thd: THD does not grow with amplitude, 0.5 % at 0.02 V and 0.5 % at 0.03 V}}

test thd-search-growing "a THD that grows slightly with amplitude passes" -body {
    lindex [third {0.02 0.5} {0.03 0.502}] 1
} -result {}

test thd-search-falling "a stand-in whose THD falls with amplitude voids the run" -body {
    set log [search falling]
    set line [lindex [regexp -all -inline -line {^Error: thd: .*$} $log] 0]
    list [string match "Error: thd: THD does not grow with amplitude, *" $line] \
        [catch {husgen::benches::figures falling.sp $log {vin_1pct_mv thd_pct}} message] \
        [string match "husgen: falling.sp printed 'Error: thd: *" $message]
} -result {1 1 1}

foreach {thd voided} {0.899 1 0.901 0 1.099 0 1.101 1} {
    test thd-confirm-$thd "a confirmed THD of $thd % [expr {$voided ? {voids} : {keeps}}] the run" -body {
        lassign [confirm $thd] printed errors
        list [close_to $printed $thd 1e-6] [llength $errors]
    } -result [list 1 $voided]
}

# 30 mV peak over 80 uVrms is 20 log10(30e3 / sqrt(2) / 80) dB.
test thd-range "dr_db is the rms input at 1 % THD over the input noise in dB" -body {
    set log [stand_in range resistor [list "let vin_1pct_mv = 30" "set noise_uvrms = 80" \
        {*}[husgen::benches::dynamic_range_lines]]]
    close_to [figure $log dr_db] [expr {20 * log10(30e3 / sqrt(2) / 80)}] 1e-6
} -result 1

# ------------------------------------------------------------------------------
# Second measurement
# ------------------------------------------------------------------------------

test thd-remeasure-filtered "remeasure thd on the filtered cubic's search within 1 %" -body {
    set log [search filtered]
    set run [printed [remeasure thd [file join $work runs search_filtered thd.txt] $frequency 4]]
    puts "thd.test: filtered cubic: [figure $log thd_pct] % in the deck, [dict get $run thd_pct] % re-measured"
    list [close_to [dict get $run thd_pct] [figure $log thd_pct] 0.01] \
        [close_to [dict get $run vin_mv] [figure $log vin_1pct_mv] 0.01]
} -result {1 1}

test thd-remeasure-shaper "remeasure thd on the shaper at tt within 1 % of the deck" -body {
    set shaper [shaper_run]
    set figures [dict get $shaper figures]
    set run [printed [remeasure thd [file join [dict get $shaper folder] thd.txt] \
        [dict get $figures sine_hz] $husgen::benches::thd_periods]]
    puts "thd.test: shaper at tt: vin_1pct_mv [dict get $figures vin_1pct_mv], thd_pct\
        [dict get $figures thd_pct] in the deck; [dict get $run vin_mv] mV and [dict get $run thd_pct] %\
        re-measured; dr_db [dict get $figures dr_db]"
    list [close_to [dict get $run thd_pct] [dict get $figures thd_pct] 0.01] \
        [close_to [dict get $run vin_mv] [dict get $figures vin_1pct_mv] 0.01]
} -result {1 1}

test thd-shaper-range "the shaper's dr_db follows from its vin_1pct_mv and vin_uvrms" -body {
    set figures [dict get [shaper_run] figures]
    close_to [dict get $figures dr_db] [expr {20 * log10(1e3 * [dict get $figures vin_1pct_mv] / sqrt(2) \
        / [dict get $figures vin_uvrms])}] 1e-5
} -result 1

# Eq. 1 by hand from the deck's own supply current, sine frequency and
# dynamic range at 0.6 V, for the fourth-order cascade; a missing factor of
# the order or a DR taken as an amplitude ratio is off by far more.
test thd-shaper-merit "the shaper's fom_j is Eq. 1 of its idd_na, sine_hz and dr_db within 0.1 %" -body {
    set figures [dict get [shaper_run] figures]
    set hand [expr {0.6 * [dict get $figures idd_na] * 1e-9 / (4 * [dict get $figures sine_hz] \
        * pow(10, [dict get $figures dr_db] / 10))}]
    puts "thd.test: shaper at tt: fom_j [dict get $figures fom_j] J in the deck, $hand J by hand"
    list [close_to [dict get $figures fom_j] $hand 1e-3] \
        [close_to [dict get $figures fom_j] [husgen::equations::fom [expr {0.6 * [dict get $figures idd_na] * 1e-9}] \
            4 [dict get $figures sine_hz] [dict get $figures dr_db]] 1e-3]
} -result {1 1}

test thd-merit-order "the figure of merit takes the order of the cascade, two per section" -body {
    lsearch -inline -glob [split $text \n] {let fom_j = *}
} -result {let fom_j = v(vdd) * -i(Vdd) / (4 * $thd_fc * 10^($thd_dr / 10))}

foreach {name file message} {
    missing  none.txt          "no such file"
    word     word_data.txt     "'n/a' on line 3 is not a number"
    no-vd    no_vd_data.txt    "no column vd (it has time, vin)"
} {
    test thd-remeasure-$name "a $name data file is refused by thd with one line" -body {
        remeasure thd [file join $cases $file] 1000 1
    } -result [list exit 1 out "" lines 1 message "remeasure: [file join $cases $file]: $message"]
}

# One period of 1 kHz is 1 ms, against runs of 0.999 and 1.001 ms.
foreach {name end exit} {short 0.999e-3 1 whole 1.001e-3 0} {
    test thd-remeasure-$name "a run of $end s against one period of 1 kHz" -body {
        set rows {}
        for {set point 0} {$point <= 100} {incr point} {
            set time [expr {$end * $point / 100.0}]
            set value [expr {0.03 * sin(2 * acos(-1) * 1000 * $time)}]
            lappend rows [list $time $value $value]
        }
        set run [remeasure thd [write_data run_$name {time vin vd} $rows] 1000 1]
        list [dict get $run exit] [dict get $run lines]
    } -result [list $exit [expr {$exit ? 1 : 0}]]
}

test thd-remeasure-silent "an output with no fundamental is refused with one line" -body {
    set path [write_data silent {time vin vd} {{0 0 0} {0.5e-3 0.01 0} {1e-3 0 0}}]
    remeasure thd $path 1000 1
} -result [list exit 1 out "" lines 1 message "remeasure: [file join $work silent.txt]: vd holds no\
    fundamental at 1000 Hz"]

test thd-remeasure-arguments "bad frequencies, periods and counts are refused with one line" -body {
    set path [file join $cases word_data.txt]
    lmap arguments [list [list $path 0 4] [list $path hz 4] [list $path 1000 0] [list $path 1000 2.5] \
            [list $path 1000]] {
        set run [remeasure thd {*}$arguments]
        list [dict get $run exit] [dict get $run lines] [dict get $run message]
    }
} -result {{1 1 {remeasure: frequency '0' is not a positive number}} {1 1 {remeasure: frequency 'hz' is not a positive number}} {1 1 {remeasure: periods '0' is not a whole count of periods}} {1 1 {remeasure: periods '2.5' is not a whole count of periods}} {1 1 {remeasure: thd takes the 3 arguments DATA FREQUENCY PERIODS, got 2}}}

cleanupTests

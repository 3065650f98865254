# ==============================================================================
# noise.test    Noise bench of the shaper and the band and noise re-measurement
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch noise]
set script [file join $root tools remeasure.py]
set python [auto_execok python3]
set ladder [husgen::sizes::load [file join $root specs section_ladder.tcl]]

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

# The figures a successful run printed as "name = value", as a dict, or the
# run itself when it failed or printed anything else.
proc printed {run} {
    if {[dict get $run exit] != 0 || [dict get $run lines] != 0} {
        return $run
    }
    set figures [dict create]
    foreach line [split [dict get $run out] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return $run
        }
        dict set figures $name $value
    }
    return $figures
}

# A refused run as {exit lines stdout message}.
proc refused {run} {
    dict with run {
        return [list $exit $lines [string length $out] $message]
    }
}

proc close_to {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance * abs($target)} {
        return 1
    }
    return "'$value' is not within [expr {100 * $tolerance}] % of $target"
}

proc within {value target tolerance} {
    if {[string is double -strict $value] && abs($value - $target) <= $tolerance} {
        return 1
    }
    return "'$value' is not within $tolerance of $target"
}

# Writes a wrdata file of columns names and rows under the scratch folder
# and returns its path.
proc data {name names rows} {
    set lines [list " [join $names "       "]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.8e $value}] { }] "
    }
    return [husgen::write_text [file join $::work $name.txt] [join $lines \n]\n]
}

# ------------------------------------------------------------------------------
# Benches at tt
# ------------------------------------------------------------------------------

proc shaper_sizes {} {
    return [husgen::sizes::load [file join $::root build size shaper.tcl]]
}

# The ac or noise bench of the flow's sizes as signoff writes it, run at tt
# on the schematic with the header and the shaper file in place of the
# title, once each. Returns {folder figures}.
unset -nocomplain noise_runs
proc bench_run {bench} {
    global noise_runs
    if {[info exists noise_runs($bench)]} {
        return $noise_runs($bench)
    }
    set sizes [shaper_sizes]
    set lines [split [husgen::benches::$bench $sizes] \n]
    set body [lrange $lines [lsearch -exact $lines ""] end]
    set text [join [list {*}[husgen::benches::header "${bench}_tt.sp    $bench bench at tt" tt 0.6] \
        [husgen::netlist::shaper_file $sizes] {*}$body] \n]
    set names [husgen::benches::ac_figures $sizes]
    if {$bench eq "noise"} {
        lappend names vin_uvrms
    }
    set folder [file join $::work $bench]
    set figures [husgen::benches::simulate $folder ${bench}_tt $text $names]
    set noise_runs($bench) [list $folder $figures]
    return $noise_runs($bench)
}

# ------------------------------------------------------------------------------
# Noise bench
# ------------------------------------------------------------------------------

test noise-deck "the noise bench takes ptat without a default and writes the output noise" -body {
    set text [husgen::benches::noise $ladder]
    list [llength [regexp -all -inline -nocase ptat $text]] \
        [regexp -line {^wrdata noise\.txt onoise_spectrum$} $text] \
        [regexp -all -line {^set wr_(singlescale|vecnames)$} $text] \
        [regexp -all -line {^print vin_uvrms$} $text]
} -result {1 1 2 1}

# The sizing predicts the input noise of the schematic from the same sizes
# ("Sizing of the shaper", Section 5, gave 82.8 against 83.7 uVrms on earlier sizes).
test noise-tt-predicted "vin_uvrms of the noise bench at tt is within 10 % of the sizing's prediction" -body {
    set record [husgen::sizing::load_record [file join $root build size sizing.tcl]]
    set predicted [dict get [husgen::sizing::predicted $record tt] vin_uvrms]
    set simulated [dict get [lindex [bench_run noise] 1] vin_uvrms]
    puts [format "noise.test: input noise at tt: %.2f uVrms predicted, %.2f uVrms in the noise bench" \
        $predicted $simulated]
    close_to $simulated $predicted 0.1
} -result 1

test noise-tt-band "remeasure band on the ac bench's ac.txt at tt matches its figures" -body {
    lassign [bench_run ac] folder figures
    set again [printed [remeasure band [file join $folder ac.txt]]]
    puts "noise.test: ac bench at tt: [dict filter $figures key k_db f_*_hz fc_hz]; re-measured: $again"
    list [within [dict get $again k_db] [dict get $figures k_db] 0.1] \
        [close_to [dict get $again fc_hz] [dict get $figures fc_hz] 0.01] \
        [close_to [dict get $again f_low_hz] [dict get $figures f_low_hz] 0.01] \
        [close_to [dict get $again f_high_hz] [dict get $figures f_high_hz] 0.01]
} -result {1 1 1 1}

test noise-tt-remeasure "remeasure noise on the noise bench's noise.txt at tt matches vin_uvrms" -body {
    lassign [bench_run noise] folder figures
    set again [printed [remeasure noise [file join $folder noise.txt] [dict get $figures f_low_hz] \
        [dict get $figures f_high_hz] [dict get $figures k_db]]]
    puts "noise.test: noise bench at tt: vin_uvrms [dict get $figures vin_uvrms]; re-measured: $again"
    close_to [dict get $again vin_uvrms] [dict get $figures vin_uvrms] 0.01
} -result 1

# ------------------------------------------------------------------------------
# Band re-measurement by hand
# ------------------------------------------------------------------------------

# Two equal sections of f0 1 kHz, Q 0.3 and a peak gain of 0.8, sampled at
# 100 points per decade from 10 Hz to 100 kHz. Each section is 1.5 dB down
# where Q^2 (x - 1/x)^2 = 10^0.15 - 1 at x = f / f0. Note that Eq. 11's band
# of husgen::equations::band is the half-power band, 3.01 dB down, and lies
# 0.16 % outside.
test noise-band-hand "remeasure band on a cascade of two sections gives its f0, K and edges" -body {
    set rows {}
    for {set point 0} {$point <= 400} {incr point} {
        set frequency [expr {10 * 10 ** ($point / 100.0)}]
        set x [expr {$frequency / 1000.0}]
        set power [expr {1.0 / (1 + 0.09 * ($x - 1 / $x) ** 2)}]
        lappend rows [list $frequency [expr {20 * log10(0.64 * $power)}] 0 0]
    }
    set path [data cascade {frequency gain_db gain1_db gain2_db} $rows]
    set span [expr {sqrt(10 ** 0.15 - 1) / 0.3}]
    set x [expr {($span + sqrt($span ** 2 + 4)) / 2}]
    set low [expr {1000 / $x}]
    set high [expr {1000 * $x}]
    set again [printed [remeasure band $path]]
    list [close_to [dict get $again fc_hz] 1000 0.001] [within [dict get $again k_db] [expr {40 * log10(0.8)}] 0.001] \
        [close_to [dict get $again f_low_hz] $low 0.001] [close_to [dict get $again f_high_hz] $high 0.001]
} -result {1 1 1 1}

# A first or last point 3.01 dB under the peak holds an edge, by
# interpolation in log f, and 2.99 dB under it does not.
set octaves {10 20 40 80 160}
foreach {name gains result} [list \
        low-inside   {-3.01 -1 0 -1 -10}  [expr {10 * 2 ** (0.01 / 2.01)}] \
        low-outside  {-2.99 -1 0 -1 -10}  "the peak, so that edge lies outside the sweep" \
        high-inside  {-10 -1 0 -1 -3.01}  [expr {80 * 2 ** (2.0 / 2.01)}] \
        high-outside {-10 -1 0 -1 -2.99}  "the peak, so that edge lies outside the sweep"] {
    test noise-band-edge-$name "an edge $name the sweep by 0.01 dB" -body {
        set path [data edge_$name {frequency gain_db} [lmap frequency $octaves gain $gains {list $frequency $gain}]]
        set run [remeasure band $path]
        if {[string match *outside $name]} {
            set side [expr {[string match low* $name] ? "under" : "over"}]
            return [expr {[refused $run] eq [list 1 1 0 "remeasure: $path: gain_db stays within 3 dB of its peak of 0 dB $side $result"]}]
        }
        set again [printed $run]
        close_to [dict get $again [expr {[string match low* $name] ? "f_low_hz" : "f_high_hz"}]] $result 1e-5
    } -result 1
}

# Two peaks of -1 and 0 dB with a dip between them, in both orders: the band
# is the one about the greater, whose nearest crossings are 3 dB under it.
foreach {name gains low high} [list \
        greater-second {-10 -1 -10 0 -10} [expr {40 * 2 ** (7.0 / 10)}] [expr {80 * 2 ** (3.0 / 10)}] \
        greater-first  {-10 0 -10 -1 -10} [expr {10 * 2 ** (7.0 / 10)}] [expr {20 * 2 ** (3.0 / 10)}]] {
    test noise-band-peak-$name "of two unequal peaks the band is about the greater ($name)" -body {
        set path [data peak_$name {frequency gain_db} [lmap frequency $octaves gain $gains {list $frequency $gain}]]
        set again [printed [remeasure band $path]]
        list [dict get $again k_db] [close_to [dict get $again f_low_hz] $low 1e-5] \
            [close_to [dict get $again f_high_hz] $high 1e-5]
    } -result {0 1 1}
}

# ------------------------------------------------------------------------------
# Noise re-measurement by hand
# ------------------------------------------------------------------------------

# 1 uV/sqrt(Hz) from 100 Hz to 1.1 kHz behind a peak gain of 20 dB is
# sqrt(1000) / 10 uVrms at the input over the whole sweep, and 3 uVrms over
# 150 Hz to 1.05 kHz, whose ends lie between points.
set flat [data flat {frequency onoise_spectrum} [lmap frequency {100 200 300 400 500 600 700 800 900 1000 1100} {
    list $frequency 1e-6
}]]
set sloped [data sloped {frequency onoise_spectrum} {{100 1e-6} {200 2e-6} {300 3e-6}}]

foreach {name path arguments result} [list \
        whole   $flat   {100 1100 20}   [expr {sqrt(1000) / 10}] \
        between $flat   {150 1050 20}   3.0 \
        sloped  $sloped {100 300 0}     [expr {sqrt(((1 + 4) * 100 + (4 + 9) * 100) / 2.0)}] \
        low-within-slack  $flat {99.9995 1100 20} [expr {sqrt(1000) / 10}]] {
    test noise-hand-$name "remeasure noise over a band by hand ($name)" -body {
        close_to [dict get [printed [remeasure noise $path {*}$arguments]] vin_uvrms] $result 1e-6
    } -result 1
}

# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

set garbled [husgen::write_text [file join $work garbled.txt] \
    " frequency       gain_db\n 1.0e+01 -3.5\n 2.0e+01 abc\n 4.0e+01 -3.5\n"]
set timed [data timed {time vd vc} {{0 0 0.3} {1e-3 0 0.3} {2e-3 0 0.3}}]
set falling [data falling {frequency gain_db} {{10 -5} {20 0} {15 -5}}]
set gains [data gains {frequency gain_db} {{10 -5} {20 0} {40 -5}}]
set direct [data direct {frequency gain_db} {{0 -5} {20 0} {40 -5}}]
set negative [data negative {frequency onoise_spectrum} {{100 1e-6} {200 -1e-9} {300 1e-6}}]
set missing [file join $work none.txt]

foreach {name arguments message} [list \
    band-missing      [list band $missing]            "remeasure: $missing: no such file" \
    band-garbled      [list band $garbled]            "remeasure: $garbled: 'abc' on line 3 is not a number" \
    band-time         [list band $timed]              "remeasure: $timed: the first column is 'time', not frequency, so it was not written with wr_singlescale and wr_vecnames" \
    band-falling      [list band $falling]            "remeasure: $falling: frequency does not rise at line 4" \
    band-no-gain      [list band $flat]               "remeasure: $flat: no column gain_db (it has frequency, onoise_spectrum)" \
    band-direct       [list band $direct]             "remeasure: $direct: the sweep starts at 0 Hz, not above 0" \
    band-arguments    [list band $flat 1]             "remeasure: band takes the 1 argument DATA, got 2" \
    noise-missing     [list noise $missing 100 1100 0] "remeasure: $missing: no such file" \
    noise-garbled     [list noise $garbled 10 40 0]   "remeasure: $garbled: 'abc' on line 3 is not a number" \
    noise-falling     [list noise $falling 10 20 0]   "remeasure: $falling: frequency does not rise at line 4" \
    noise-no-spectrum [list noise $gains 10 40 0]     "remeasure: $gains: no column onoise_spectrum (it has frequency, gain_db)" \
    noise-negative    [list noise $negative 100 300 0] "remeasure: $negative: onoise_spectrum holds -1e-09, not a noise density" \
    noise-low-past    [list noise $flat 99.998 1100 20] "remeasure: $flat: the band of 99.998 to 1100 Hz is not inside the sweep (100 to 1100 Hz)" \
    noise-high-past   [list noise $flat 100 1100.022 20] "remeasure: $flat: the band of 100 to 1100.02 Hz is not inside the sweep (100 to 1100 Hz)" \
    noise-order       [list noise $flat 1100 100 20]  "remeasure: f_low of 1100 Hz is not under f_high of 100 Hz" \
    noise-peak        [list noise $flat 100 1100 nan] "remeasure: peak_db 'nan' is not a number" \
    noise-zero        [list noise $flat 0 1100 20]    "remeasure: f_low '0' is not a positive number" \
    noise-arguments   [list noise $flat 100 1100]     "remeasure: noise takes the 4 arguments DATA F_LOW F_HIGH PEAK_DB, got 3"] {
    test noise-refused-$name "remeasure refuses a bad input ($name) with one line" -body {
        refused [remeasure {*}$arguments]
    } -result [list 1 1 0 $message]
}

cleanupTests

# ==============================================================================
# spec.test    Shaper specification and its reader
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work      [scratch spec]
set cases     [file join $root tests cases spec]
set committed [file join $root specs shaper_1khz.tcl]
set shaper    [husgen::spec::load $committed]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# The fault of loading path without the leading "husgen: PATH: ", or the
# whole message when it does not start so or runs over one line.
proc fault {path} {
    if {![catch {husgen::spec::load $path} message]} {
        return accepted
    }
    set prefix "husgen: $path: "
    if {[string first $prefix $message] != 0 || [string first \n $message] >= 0} {
        return $message
    }
    return [string range $message [string length $prefix] end]
}

# Writes the committed specification with changes, each a key path and a
# value, as name.tcl in the scratch folder, and returns its path.
proc variant {name args} {
    set spec [dict remove $::shaper file]
    foreach {keys value} $args {
        dict set spec {*}$keys $value
    }
    return [husgen::write_text [file join $::work $name.tcl] "$spec\n"]
}

proc changed {args} {
    fault [variant changed {*}$args]
}

proc case {name} {
    return [file join $::cases $name.tcl]
}

# Bounds of the binding rows of the limits table, as a dict of row name and
# its min and max.
proc table_rows {} {
    set text [read_text [file join $::root signoff shaper.limits.toml]]
    set rows {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        regexp -line {^name\s*=\s*"([^"]+)"} $block -> name
        set bounds {}
        foreach side {min max} {
            if {[regexp -line "^$side\\s*=\\s*(\\S+)" $block -> value]} {
                dict set bounds $side $value
            }
        }
        dict set rows $name $bounds
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Committed specification
# ------------------------------------------------------------------------------

test spec-committed "the committed specification loads" -body {
    lmap keys {kit vdd fc_hz {limits idd_na} {limits gain_db} {targets band_hz} file} {
        dict get $shaper {*}$keys
    }
} -result [list sky130A 0.6 1000 8 -4 3000 $committed]

# The centre frequency row gives fc_hz as the middle of its range and
# fc_tolerance as half the range over the middle.
test spec-limits-table "the committed limits match the binding rows of the limits table" -body {
    set rows [table_rows]
    set low [dict get $rows centre_frequency min]
    set high [dict get $rows centre_frequency max]
    lmap value [list [expr {($low + $high) / 2.0}] \
            [dict get $rows supply_current max] \
            [expr {($high - $low) / double($high + $low)}] \
            [dict get $rows midband_gain min] \
            [dict get $rows input_noise max] \
            [dict get $rows linear_input min] \
            [dict get $rows start_up max]] {
        format %g $value
    }
} -result [lmap value [list [dict get $shaper fc_hz] \
    {*}[lmap field {idd_na fc_tolerance gain_db noise_uv linear_mv settle_ms} {
        dict get $shaper limits $field
    }]] {format %g $value}]

# By hand: K = 10^(-3/40) = 0.84140, so C1/C2 >= K / (1 - K) = 5.3050. The
# band gives Q = 0.643594 x 1000 / 3000 = 0.214531, whose larger root of
# Q = sqrt(r) / (1 + r) is 19.677.
test spec-committed-range "the committed targets leave C1/C2 from 5.305 to 19.68" -body {
    list [format %.6f [husgen::spec::band_q $shaper]] \
        {*}[lmap ratio [husgen::spec::ratio_range $shaper] {format %.4g $ratio}]
} -result {0.214531 5.305 19.68}

# ------------------------------------------------------------------------------
# Files and fields
# ------------------------------------------------------------------------------

test spec-missing-file "a missing file is refused" -body {
    fault [case absent]
} -result "no such file"

test spec-garbled "an unbalanced brace is refused" -body {
    fault [case garbled]
} -result "not a dict of names and values"

test spec-top-twice "a field given twice at top level is named" -body {
    fault [case top_twice]
} -result "vdd is given twice"

test spec-group-twice "a field given twice inside a group is named" -body {
    fault [case group_twice]
} -result "targets noise_uv is given twice"

test spec-missing-field "a missing field is named" -body {
    fault [case missing_field]
} -result "targets band_hz is missing"

test spec-missing-top "a missing top-level field is named" -body {
    set spec [dict remove $shaper file vdd]
    fault [husgen::write_text [file join $work no_vdd.tcl] $spec]
} -result "vdd is missing"

test spec-unknown-field "an unknown field is named" -body {
    fault [case unknown_field]
} -result "limits dr_db is not a field of the specification"

test spec-group-not-dict "a group that is not a dict is refused" -body {
    changed limits {idd_na 8 noise_uv}
} -result "limits is not a dict of names and values"

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

test spec-not-number "a value with a unit is not a number" -body {
    fault [case not_number]
} -result "limits settle_ms is '3ms', not a number"

# expr would read 01000 as octal 512, and Inf passes string is double.
test spec-not-decimal "a leading zero and Inf are not numbers" -body {
    list [changed fc_hz 01000] [changed {targets noise_uv} Inf]
} -result {{fc_hz is '01000', not a number} {targets noise_uv is 'Inf', not a number}}

test spec-not-number-lines "a value over two lines is shown on one" -body {
    changed vdd "0.6\n0.7"
} -result "vdd is '0.6 0.7', not a number"

test spec-negative "a negative noise limit is refused" -body {
    fault [case negative]
} -result "limits noise_uv is -150, not above zero"

test spec-zero "a zero start-up limit is refused" -body {
    changed {limits settle_ms} 0
} -result "limits settle_ms is 0, not above zero"

test spec-positive-gain "a gain target above 0 dB is refused" -body {
    fault [case positive_gain]
} -result "targets gain_db is 1, not under 0 dB"

test spec-zero-gain "a gain limit of 0 dB is refused" -body {
    changed {limits gain_db} 0
} -result "limits gain_db is 0, not under 0 dB"

test spec-tolerance "a tolerance of 0.99 is accepted and 1 refused" -body {
    list [changed {limits fc_tolerance} 0.99] [changed {limits fc_tolerance} 1]
} -result {accepted {limits fc_tolerance is 1, not under 1}}

test spec-vdd "vdd of 1.8 V is accepted, 1.81 V and 0 V refused" -body {
    list [changed vdd 1.8] [changed vdd 1.81] [changed vdd 0]
} -result {accepted {vdd is 1.81, over 1.8 V} {vdd is 0, not above zero}}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

test spec-nokit "a kit that is not installed is named with its folder" -body {
    fault [case nokit]
} -result "kit nokit is not installed, there is no folder [file join $env(PDK_ROOT) nokit libs.tech]"

test spec-kit-path "a kit given as a path is refused" -body {
    changed kit ../sky130A
} -result "kit '../sky130A' is not a kit name"

test spec-no-pdk-root "the kit can't be looked for without PDK_ROOT" -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    fault $committed
} -cleanup {
    set env(PDK_ROOT) $saved
} -result "kit sky130A can't be looked for, PDK_ROOT is not set"

# ------------------------------------------------------------------------------
# Targets and limits
# ------------------------------------------------------------------------------

test spec-targets-at-limits "targets equal to their limits are accepted" -body {
    changed {targets idd_na} 8 {targets fc_tolerance} 0.25 {targets noise_uv} 150 \
        {targets gain_db} -4
} -result accepted

test spec-target-idd "a supply current target over its limit is refused" -body {
    changed {targets idd_na} 8.01
} -result "targets idd_na is 8.01, over the limit of 8"

test spec-target-tolerance "a tolerance target over its limit is refused" -body {
    changed {targets fc_tolerance} 0.26
} -result "targets fc_tolerance is 0.26, over the limit of 0.25"

test spec-target-noise "a noise target over its limit is refused" -body {
    changed {targets noise_uv} 150.1
} -result "targets noise_uv is 150.1, over the limit of 150"

test spec-target-gain "a gain target under its limit is refused" -body {
    changed {targets gain_db} -4.01
} -result "targets gain_db is -4.01, under the limit of -4"

# ------------------------------------------------------------------------------
# Band and gain
# ------------------------------------------------------------------------------

# Two sections of Q = 0.4 at 1 kHz: sqrt(sqrt(2) - 1) x 1000 / 0.4 = 1608.99 Hz.
test spec-band-formula "the band of band_q agrees with husgen::equations::band" -body {
    lassign [husgen::equations::band 1000 0.4 2] low high
    set spec [dict replace $shaper targets [dict replace [dict get $shaper targets] \
        band_hz [expr {$high - $low}]]]
    list [format %.2f [expr {$high - $low}]] [format %.12f [husgen::spec::band_q $spec]]
} -result {1608.99 0.400000000000}

# Q = 0.5 at 1287.1885 Hz.
test spec-band-q-at "a band of 1287.19 Hz needs a Q just under 0.5" -body {
    set spec [dict create fc_hz 1000 targets {band_hz 1287.19}]
    format %.6f [husgen::spec::band_q $spec]
} -result 0.499999

test spec-band-q-past "a band of 1287.18 Hz needs a Q over 0.5 and is refused" -body {
    set spec [dict create fc_hz 1000 targets {band_hz 1287.18} file past.tcl]
    catch {husgen::spec::band_q $spec} message
    list $message [changed {targets band_hz} 1287.18]
} -result [list \
    "husgen: past.tcl: targets band_hz is 1287.18, which needs a section Q of 0.500003, over 0.5" \
    "targets band_hz is 1287.18, which needs a section Q of 0.500003, over 0.5"]

# The -3 dB gain target needs C1/C2 of 5.30498, which the band keeps down to
# 1761.79 Hz.
test spec-conflict-inside "a band of 1761.8 Hz leaves room for the gain target" -body {
    set path [variant inside {targets band_hz} 1761.8]
    lassign [husgen::spec::ratio_range [husgen::spec::load $path]] least most
    list [format %.5f $least] [expr {$most > $least}]
} -result {5.30498 1}

test spec-conflict-past "a band of 1761.7 Hz conflicts with the gain target" -body {
    changed {targets band_hz} 1761.7
} -result "targets gain_db of -3 needs a C1/C2 of at least 5.305, over the 5.304 that band_hz of 1761.7 allows"

cleanupTests

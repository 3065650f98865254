# ==============================================================================
# model.test    Device sweeps, weak-inversion fit and operating window
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work   [scratch model]
set husgen [file join $root bin husgen]
set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc thermal {temp} {
    return [husgen::equations::thermal_voltage $temp]
}

proc steps {count size {start 0.0}} {
    set values {}
    for {set step 0} {$step < $count} {incr step} {
        lappend values [expr {$start + $size * $step}]
    }
    return $values
}

# V_SG grid of the model's sweeps, rising.
proc sweep_vsg {} {
    return [steps 241 0.005 -0.6]
}

# I_D of an EKV device: weak inversion well under is, square law well over.
proc ekv {vsg is threshold n temp} {
    set ut [thermal $temp]
    return [lmap v $vsg {expr {$is * log(1 + exp(($v - $threshold) / (2 * $n * $ut)))**2}}]
}

# I_D with slope factor n_low up to current knee and n_high above it.
proc two_slopes {vsg n_low n_high knee temp} {
    set ut [thermal $temp]
    set v_knee [expr {$n_low * $ut * log($knee / 1e-12)}]
    return [lmap v $vsg {
        if {$v <= $v_knee} {
            expr {1e-12 * exp($v / ($n_low * $ut))}
        } else {
            expr {$knee * exp(($v - $v_knee) / ($n_high * $ut))}
        }
    }]
}

proc within {value reference fraction} {
    return [expr {abs($value - $reference) <= $fraction * abs($reference)}]
}

proc write_raw {path text} {
    husgen::write_text $path $text
}

# A model dict of two corners whose strings have V_SG linear in ln I,
# through vsg at 1 nA with the given slope per decade.
proc toy_model {rows} {
    set model [dict create kit sky130A vsd 0.2 corners {} devices {} fits {} curves {}]
    foreach {corner temp entries} $rows {
        dict set model corners $corner [list tt $temp 1.0]
        foreach {device vsg} $entries {
            dict set model devices "string 1/$device" [list kind string series $device]
            dict set model curves $corner "string 1/$device" \
                [list 1e-11 [expr {$vsg - 0.2}] 1e-9 $vsg 1e-7 [expr {$vsg + 0.2}]]
        }
    }
    return $model
}

# Adds a mirror string of length um to corner of a toy model, with the same
# 0.1 V a decade through vsg at 1 nA.
proc toy_mirror {model corner length vsg} {
    dict set model devices "mirror 1/$length" \
        [list kind mirror series [expr {$length / 8}] unit mirror_unit]
    dict set model curves $corner "mirror 1/$length" \
        [list 1e-11 [expr {$vsg - 0.2}] 1e-9 $vsg 1e-7 [expr {$vsg + 0.2}]]
    return $model
}

# A toy model of corners at 27 C, each {corner string_vsg mirror_vsg}: M1 and
# M2 read the 1/1 string and the diodes the 1/16 mirror string.
proc toy_ladder {rows} {
    set strings {}
    foreach {corner unit mirror} $rows {
        lappend strings $corner 27 [list 1 $unit]
    }
    set model [toy_model $strings]
    foreach {corner unit mirror} $rows {
        set model [toy_mirror $model $corner 16 $mirror]
    }
    return $model
}

# A ladder sizing with 1/16 diodes and MB of 2/16 (mirror units). By default
# I_B is 4 nA and M1 and M2 are 4/1, so that each diode (I_B/4) and each
# string of M1 and M2 carries 1 nA, where the toy curves are read.
proc ladder_sizing {name {current 4e-9} {series 1}} {
    set path [file join $::work $name.tcl]
    set section [list m1_series $series m1_parallel 4 m2_series $series m2_parallel 4 \
        mb_series 2 mb_parallel 2 c1_units 28 c2_units 2]
    husgen::write_text $path [join [list "i_bias $current" "bias_unit mirror_unit" \
        "ref_series 4" "ref_parallel 1" \
        "ladder {diode_series 2 diode_parallel 1 sink_series 4 sink_parallel 1}" \
        "section1 {$section}" "section2 {$section}"] \n]\n
    return [husgen::sizes::load $path]
}

proc ladder_figures {window corner} {
    set row [dict get $window rows $corner]
    lmap value [concat [dict values [dict get $row levels]] [dict values [dict get $row vsd]]] {
        format %.4f $value
    }
}

# ------------------------------------------------------------------------------
# Grid and options
# ------------------------------------------------------------------------------

test model-short-length "L under 0.35 um is refused" -body {
    husgen::model::devices {0.3 1} {1} {}
} -returnCodes error -result "husgen: L of 0.3 um is under the 0.35 um minimum of pfet_01v8_lvt"

test model-shortest-length "L of 0.35 um is taken" -body {
    dict keys [husgen::model::devices {0.35} {2 20} {}]
} -result {{pfet 0.7/0.35} {pfet 7/0.35}}

test model-narrow-width "a W under 0.42 um leaves that W/L out" -body {
    dict keys [husgen::model::devices {4} {0.1 0.2} {2}]
} -result {{pfet 0.8/4} {string 1/2}}

test model-empty-string "a string of no units is refused" -body {
    husgen::model::devices {1} {1} {0}
} -returnCodes error -result "husgen: a string of 0 units is not a whole number of units"

test model-mirror-grid "mirror strings join the grid after the 1/1 strings" -body {
    dict keys [husgen::model::devices {} {} {2} {1 2 6}]
} -result {{string 1/2} {mirror 1/8} {mirror 1/16} {mirror 1/48}}

test model-mirror-entry "a mirror string of 2 units is 1/16 at a density of 1/16" -body {
    dict get [husgen::model::devices {} {} {} {2}] "mirror 1/16"
} -result {kind mirror w 1 l 16 ratio 0.0625 series 2 unit mirror_unit}

test model-mirror-empty "a mirror string of no units is refused" -body {
    husgen::model::devices {} {} {} {0}
} -returnCodes error -result "husgen: a string of 0 units is not a whole number of units"

test model-mirror-deck "a mirror string is written of mirror_unit, wells on its source" -body {
    set devices [husgen::model::devices {} {} {2} {2}]
    set deck [split [husgen::model::deck tt $devices kit.lib {cells/pfet_unit.spice cells/mirror_unit.spice} out.raw] \n]
    set first [expr {[lsearch -exact $deck "* mirror 1/16"] + 1}]
    set last [expr {[lsearch -exact -start $first $deck ""] - 1}]
    list [lsearch -all -inline -glob $deck ".include *"] [lrange $deck $first $last]
} -result {{{.include cells/pfet_unit.spice} {.include cells/mirror_unit.spice}} {{Vd2 d2 0 -0.2} {Xx2_1_01 x2_1_1 g 0 0 mirror_unit} {Xx2_1_02 d2 g x2_1_1 0 mirror_unit}}}

test model-wrong-kit "the made-up kit nokit is refused and nothing is written" -body {
    set folder [file join $work nokit]
    set status [catch {exec tclsh $husgen model $folder -kit nokit 2>@1} output]
    list $status [llength [split [string map {"\nchild process exited abnormally" ""} $output] \n]] \
        [string match "husgen: kit nokit is not installed under *" $output] \
        [file exists $folder]
} -result {1 1 1 0}

test model-short-length-command "husgen model with L of 0.3 um writes nothing" -body {
    set folder [file join $work short]
    set status [catch {exec tclsh $husgen model $folder -lengths "0.3 1" 2>@1} output]
    list $status [string map {"\nchild process exited abnormally" ""} $output] [file exists $folder]
} -result {1 {husgen: L of 0.3 um is under the 0.35 um minimum of pfet_01v8_lvt} 0}

test model-unknown-corner "an unknown corner is refused" -body {
    husgen::model::build [file join $work corner] {-corners {tt hot}}
} -returnCodes error -match glob -result "husgen: unknown corner 'hot' *"

test model-no-jobs "a worker count of zero is refused" -body {
    husgen::model::build [file join $work jobs] {-jobs 0}
} -returnCodes error -result "husgen: -jobs 0 is not a count of workers"

test model-unknown-option "an unknown option is refused" -body {
    exec tclsh $husgen model [file join $work option] -temp 27 2>@1
} -returnCodes error -match glob -result "husgen: unknown option -temp*"

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

test model-fit-known "n and I_D0 of a pure exponential are recovered" -body {
    set vsg [sweep_vsg]
    set ut [thermal 27]
    set current [lmap v $vsg {expr {2e-12 * exp($v / (1.4 * $ut))}}]
    set fit [husgen::model::fit $vsg $current 1.0 27]
    list [within [dict get $fit n] 1.4 1e-6] [within [dict get $fit id0] 2e-12 1e-6]
} -result {1 1}

test model-fit-ekv-inside "a sweep whose steepest decade bends by 4.8 % is taken" -body {
    set vsg [sweep_vsg]
    set fit [husgen::model::fit $vsg [ekv $vsg 1.2e-10 0.1 1.4 27] 1.0 27]
    expr {[dict get $fit n] > 1.4 && [dict get $fit n] < 1.6}
} -result 1

test model-fit-ekv-short "a sweep whose steepest decade bends by 5.1 % is refused" -body {
    set vsg [sweep_vsg]
    husgen::model::fit $vsg [ekv $vsg 1.1e-10 0.1 1.4 27] 1.0 27
} -returnCodes error -match glob -result "never reaches weak inversion: n changes by 5.1 % *"

test model-fit-no-decade "a sweep with no whole decade in the range is refused" -body {
    set vsg [steps 11 0.005]
    set ut [thermal 27]
    set current [lmap v $vsg {expr {1e-11 * exp($v / (1.4 * $ut))}}]
    husgen::model::fit $vsg $current 1.0 27
} -returnCodes error -match glob -result "never reaches weak inversion: no decade *"

test model-fit-steep-low "of two slopes, the steeper is fitted when it lies low" -body {
    set vsg [sweep_vsg]
    set fit [husgen::model::fit $vsg [two_slopes $vsg 1.3 1.6 3e-11 27] 1.0 27]
    format %.3f [dict get $fit n]
} -result 1.300

test model-fit-steep-high "of two slopes, the steeper is fitted when it lies high" -body {
    set vsg [sweep_vsg]
    set fit [husgen::model::fit $vsg [two_slopes $vsg 1.6 1.3 3e-11 27] 1.0 27]
    format %.3f [dict get $fit n]
} -result 1.300

test model-fit-eight-points "a decade of 8 points is fitted" -body {
    set vsg [steps 60 0.01]
    set current [lmap v $vsg {expr {1e-13 * exp($v / 0.01 * log(10) / 7.5)}}]
    dict exists [husgen::model::fit $vsg $current 1.0 27] n
} -result 1

test model-fit-seven-points "a decade of 7 points is refused" -body {
    set vsg [steps 60 0.01]
    set current [lmap v $vsg {expr {1e-13 * exp($v / 0.01 * log(10) / 6.5)}}]
    husgen::model::fit $vsg $current 1.0 27
} -returnCodes error -match glob -result "never reaches weak inversion: no decade of 8 or more points *"

test model-fit-falling "a current that falls as V_SG rises is refused" -body {
    set vsg [sweep_vsg]
    set ut [thermal 27]
    set current [lmap v $vsg {expr {2e-12 * exp($v / (1.4 * $ut))}}]
    lset current 150 [expr {[lindex $current 149] * 0.5}]
    husgen::model::fit $vsg $current 1.0 27
} -returnCodes error -match glob -result "the drain current does not rise with V_SG at *"

# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

set raw_header "Title: * test\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(vd1)\tcurrent\nValues:\n"

test model-raw-good "an ascii raw file is read" -body {
    set path [file join $work good.raw]
    write_raw $path "$raw_header 0\t0.1\n\t1e-12\n 1\t0.2\n\t2e-12\n"
    husgen::model::read_raw $path
} -result {v(v-sweep) {0.1 0.2} i(vd1) {1e-12 2e-12}}

test model-raw-missing "a missing raw file fails with one line" -body {
    husgen::model::read_raw [file join $work none.raw]
} -returnCodes error -match glob -result "husgen: */none.raw: no ngspice output"

test model-raw-cut "a raw file cut short fails with one line" -body {
    set path [file join $work cut.raw]
    write_raw $path "$raw_header 0\t0.1\n\t1e-12\n 1\t0.2\n"
    husgen::model::read_raw $path
} -returnCodes error -match glob -result "husgen: */cut.raw holds 5 numbers where 2 points of 2 variables need 6"

test model-raw-word "a raw file with a word for a value fails with one line" -body {
    set path [file join $work word.raw]
    write_raw $path "$raw_header 0\t0.1\n\tnan-ish\n 1\t0.2\n\t2e-12\n"
    husgen::model::read_raw $path
} -returnCodes error -match glob -result "husgen: */word.raw: 'nan-ish' at point 0 is not a number"

test model-raw-nan "a raw file with nan for a value fails with one line" -body {
    set path [file join $work nan.raw]
    write_raw $path "$raw_header 0\t0.1\n\t1e-12\n 1\t0.2\n\tnan\n"
    husgen::model::read_raw $path
} -returnCodes error -match glob -result "husgen: */nan.raw: 'nan' at point 1 is not a number"

test model-raw-text "a file that is not a raw file fails with one line" -body {
    set path [file join $work text.raw]
    write_raw $path "ngspice was here\n"
    husgen::model::read_raw $path
} -returnCodes error -match glob -result "husgen: */text.raw is not an ngspice ascii raw file"

test model-run-failed "an ngspice run that fails stops with one line" -body {
    set folder [file join $work failed]
    set deck [husgen::write_text [file join $folder bad.sp] \
        "* bad.sp    deck with an unknown cell\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"]
    husgen::model::run_decks [list [list $deck] {}]
} -returnCodes error -match glob -result "husgen: ngspice failed on bad.sp: *nosuchcell* (log in */failed/bad.log)"

# ------------------------------------------------------------------------------
# Curves and window, by hand
# ------------------------------------------------------------------------------

test model-curve-middle "V_SG halfway in ln I is halfway between the points" -body {
    set model [toy_model {hot 85 {1 0.3}}]
    format %.4f [husgen::model::vsg_at $model hot "string 1/1" 1e-10]
} -result 0.2000

test model-curve-outside "a current off the curve is refused" -body {
    set model [toy_model {hot 85 {1 0.3}}]
    husgen::model::vsg_at $model hot "string 1/1" 1e-6
} -returnCodes error -match glob -result "husgen: 1e-06 A is outside the curve of string 1/1 at hot *"

test model-size-fraction "a size of part of a unit is refused" -body {
    husgen::model::parse_size 0.5/1
} -returnCodes error -match glob -result "husgen: size '0.5/1' is not W/L as whole 1/1 units*"

test model-size-missing-string "a string length that the model lacks is refused" -body {
    set model [toy_model {hot 85 {1 0.3 2 0.35}}]
    husgen::model::string_vsg $model hot 1/7 1e-9
} -returnCodes error -result "husgen: the model has no string of 7 units (it has 1, 2)"

# Two parallel strings carry half the current each.
test model-size-parallel "V_SG of 2/1 is that of 1/1 at half the current" -body {
    set model [toy_model {hot 85 {1 0.3}}]
    expr {[husgen::model::string_vsg $model hot 2/1 2e-9] == [husgen::model::vsg_at $model hot "string 1/1" 1e-9]}
} -result 1

# A curve of 0.09 V a decade under 1 nA and 0.12 V a decade over it at 27 C:
# n = 0.09 / (ln 10 x 0.0258649 V) = 1.5112 under and 0.12 / 0.0595565 V
# = 2.0149 over, by hand.
proc two_slopes {} {
    set model [toy_model {tt 27 {2 0.3}}]
    dict set model curves tt "string 1/2" {1e-11 0.12 1e-9 0.3 1e-7 0.54}
    return $model
}

test model-n-low "n at a current under the knee is the lower slope's" -body {
    format %.4f [husgen::model::n_at [two_slopes] tt "string 1/2" 1e-10]
} -result 1.5112

test model-n-high "n at a current over the knee is the higher slope's" -body {
    format %.4f [husgen::model::n_at [two_slopes] tt "string 1/2" 5e-9]
} -result 2.0149

test model-n-first-point "n at the curve's first point is taken" -body {
    format %.4f [husgen::model::n_at [two_slopes] tt "string 1/2" 1e-11]
} -result 1.5112

test model-n-outside "n at a current off the curve is refused" -body {
    husgen::model::n_at [two_slopes] tt "string 1/2" 2e-7
} -returnCodes error -match glob -result "husgen: 2e-07 A is outside the curve of string 1/2 at tt *"

test model-n-parallel "n of 2/2 is that of 1/2 at half the current" -body {
    expr {[husgen::model::string_n [two_slopes] tt 2/2 2e-10]
        == [husgen::model::n_at [two_slopes] tt "string 1/2" 1e-10]}
} -result 1

test model-n-missing-string "n of a string length that the model lacks is refused" -body {
    husgen::model::string_n [two_slopes] tt 1/7 1e-9
} -returnCodes error -result "husgen: the model has no string of 7 units (it has 2)"

# 4 U_T is 0.12345 V at 85 C and 0.08726 V at -20 C. Each MB string of 2/16
# carries 0.5 nA, 0.30103 decade under 1 nA at 0.1 V a decade.
test model-window-hand "margins of both limits match a hand calculation" -body {
    set model [toy_model {hot 85 {1 0.15 2 0.20 16 0.25} cold -20 {1 0.24 2 0.25 16 0.4}}]
    set window [husgen::model::window $model 1e-9 1/1 1/2 2/16 0.6]
    set hot [dict get $window rows hot]
    set cold [dict get $window rows cold]
    format "%.5f %.5f %.5f %.5f" [dict get $hot hot] [dict get $cold cold] \
        [dict get $cold vsd_mb] [dict get $cold vsg_mb]
} -result "0.02655 0.02274 0.11000 0.36990"

test model-window-hot-just-past "V_SG 1 mV under 4 U_T hot closes the window" -body {
    set limit [expr {4 * [thermal 85]}]
    set model [toy_model [list hot 85 [list 1 [expr {$limit - 0.001}] 16 0.2]]]
    set window [husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6]
    list [format %.4f [lindex [dict get $window hot] 0]] [lindex [split [husgen::model::window_text $window] \n] end]
} -result {-0.0010 {window closed}}

test model-window-hot-just-inside "V_SG 1 mV over 4 U_T hot keeps it open" -body {
    set limit [expr {4 * [thermal 85]}]
    set model [toy_model [list hot 85 [list 1 [expr {$limit + 0.001}] 16 0.2]]]
    set window [husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6]
    list [format %.4f [lindex [dict get $window hot] 0]] [lindex [split [husgen::model::window_text $window] \n] end]
} -result {0.0010 {window open}}

test model-window-cold-just-past "a stack 1 mV over what VDD allows cold closes it" -body {
    set vsg [expr {(0.6 - 4 * [thermal -20] + 0.001) / 2}]
    set model [toy_model [list cold -20 [list 1 $vsg 16 0.3]]]
    set window [husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6]
    list [format %.4f [lindex [dict get $window cold] 0]] [lindex [split [husgen::model::window_text $window] \n] end]
} -result {-0.0010 {window closed}}

test model-window-cold-just-inside "a stack 1 mV under what VDD allows cold fits" -body {
    set vsg [expr {(0.6 - 4 * [thermal -20] - 0.001) / 2}]
    set model [toy_model [list cold -20 [list 1 $vsg 16 0.3]]]
    set window [husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6]
    list [format %.4f [lindex [dict get $window cold] 0]] [lindex [split [husgen::model::window_text $window] \n] end]
} -result {0.0010 {window open}}

test model-window-least-first "the least margin is found in the first corner" -body {
    set model [toy_model {a 85 {1 0.13 16 0.3} b 85 {1 0.15 16 0.3}}]
    lindex [dict get [husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6] hot] 1
} -result a

test model-window-least-second "the least margin is found in the second corner" -body {
    set model [toy_model {a 85 {1 0.15 16 0.3} b 85 {1 0.13 16 0.3}}]
    lindex [dict get [husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6] hot] 1
} -result b

test model-window-bad-current "an I_B that is not a current is refused" -body {
    husgen::model::window [toy_model {hot 85 {1 0.3}}] 1nA 1/1 1/1 1/1 0.6
} -returnCodes error -result "husgen: I_B of '1nA' is not a positive current"

test model-window-missing-model "husgen model window without a model fails with one line" -body {
    set status [catch {exec tclsh $husgen model window -model [file join $work none.tcl] 1e-9 1/2 1/2 2/16 2>@1} output]
    list $status [string map {"\nchild process exited abnormally" ""} $output]
} -match glob -result {1 {husgen: */none.tcl: no such file}}

test model-window-garbled-model "a model file without its parts fails with one line" -body {
    set path [file join $work garbled.tcl]
    husgen::write_text $path "kit sky130A\nvsd 0.2\n"
    husgen::model::load $path
} -returnCodes error -match glob -result "husgen: */garbled.tcl: no corners, not a model written by husgen model"

# The greater least margin wins whichever order the candidates come in.
test model-best-forward "the best plain sizing is found in one order" -body {
    set model [toy_model {hot 85 {1 0.12 2 0.15} cold -20 {1 0.2 2 0.25}}]
    lrange [husgen::model::best_plain $model 1e-9 0.6 {1/1 1/2} {hot cold}] 0 1
} -result {1/2 1/2}

test model-best-backward "the best plain sizing is found in the other order" -body {
    set model [toy_model {hot 85 {1 0.12 2 0.15} cold -20 {1 0.2 2 0.25}}]
    lrange [husgen::model::best_plain $model 1e-9 0.6 {1/2 1/1} {hot cold}] 0 1
} -result {1/2 1/2}

# Fewer units win unless the larger pair gains more than 1 mV.
test model-best-tie-inside "a pair 0.9 mV better but larger loses" -body {
    set model [toy_model {hot 85 {1 0.15 2 0.1509}}]
    lrange [husgen::model::best_plain $model 1e-9 0.6 {1/2 1/1} {hot}] 0 1
} -result {1/1 1/1}

test model-best-tie-past "a pair 1.1 mV better and larger wins" -body {
    set model [toy_model {hot 85 {1 0.15 2 0.1511}}]
    lrange [husgen::model::best_plain $model 1e-9 0.6 {1/2 1/1} {hot}] 0 1
} -result {1/2 1/2}

test model-window-corners "the window can be taken at some corners only" -body {
    set model [toy_model {a 85 {1 0.13 16 0.3} b 85 {1 0.15 16 0.3}}]
    dict keys [dict get [husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6 {b}] rows]
} -result b

test model-window-unknown-corner "a corner the model lacks is refused" -body {
    set model [toy_model {a 85 {1 0.13 16 0.3}}]
    husgen::model::window $model 1e-9 1/1 1/1 2/16 0.6 {c}
} -returnCodes error -result "husgen: the model has no corner c"

test model-mirror-size "V_SG of a 2/16 mirror size is that of mirror 1/16 at half the current" -body {
    set model [toy_mirror [toy_model {hot 85 {1 0.3}}] hot 16 0.35]
    expr {[husgen::model::string_vsg $model hot 2/16 2e-9 mirror_unit]
        == [husgen::model::vsg_at $model hot "mirror 1/16" 1e-9]}
} -result 1

test model-mirror-size-fraction "a mirror size of part of a mirror unit is refused" -body {
    husgen::model::parse_size 1/12 mirror_unit
} -returnCodes error -result "husgen: size '1/12' is not W/L as whole units of mirror_unit (1/8 um, for example 2/16)"

test model-current-at "the current at a V_SG halfway in the curve is halfway in ln I" -body {
    set model [toy_model {hot 85 {1 0.3}}]
    format %.4g [husgen::model::current_at $model hot "string 1/1" 0.2]
} -result 1e-10

test model-current-outside "a V_SG off the curve is refused" -body {
    set model [toy_model {hot 85 {1 0.3}}]
    husgen::model::current_at $model hot "string 1/1" 0.6
} -returnCodes error -result "husgen: V_SG of 0.6000 V is outside the curve of string 1/1 at hot"

# The 1/32 reference at 0.25 nA sits at 0.3 + 0.1 log10(0.25) = 0.23979 V.
# Each 1/16 string reaches that at 10^(-0.10206) nA = 0.79057 nA, so 2/16
# carries 1.58114 nA against the 1 nA of the W/L ratio.
test model-mirror-ratio "a mirror of strings of unequal length reads off its ratio by hand" -body {
    set model [toy_mirror [toy_mirror [toy_model {warm 27 {1 0.15}}] warm 32 0.3] warm 16 0.25]
    format %.5f [husgen::model::mirror_ratio $model warm 1/32 2/16 0.25e-9 mirror_unit]
} -result 1.58114

# ------------------------------------------------------------------------------
# Ladder window, by hand
# ------------------------------------------------------------------------------

# Diodes of 0.25 V and M1 and M2 of 0.15 V at VDD = 0.6 V: VCM = 0.35, VG1 =
# 0.10 and VG2 clipped from -0.15 to 0. Section 1: SP = 0.50, OUT = 0.25, so
# MB 0.10, M1 0.25, M2 0.25. Section 2 from 0.25: SP = 0.40, OUT = 0.15, so
# MB 0.20, M1 0.25, M2 0.15. 4 U_T at 27 C is 0.10346 V.
test model-ladder-hand "levels and V_SD of the ladder match a hand calculation" -body {
    set window [husgen::model::ladder_window [toy_ladder {warm 0.15 0.25}] [ladder_sizing hand] 0.6]
    list [ladder_figures $window warm] [format %.5f [lindex [dict get $window least] 0]] \
        [lrange [dict get $window least] 1 2]
} -result {{0.3500 0.1000 0.0000 0.1000 0.2500 0.2500 0.2000 0.2500 0.1500} -0.00346 {warm mb1}}

test model-ladder-clip-above "three diodes of 0.199 V leave VG2 at 3 mV" -body {
    set window [husgen::model::ladder_window [toy_ladder {warm 0.15 0.199}] [ladder_sizing above] 0.6]
    ladder_figures $window warm
} -result {0.4010 0.2020 0.0030 0.0490 0.1990 0.3520 0.0980 0.3490 0.1530}

test model-ladder-clip-below "three diodes of 0.201 V clip VG2 at 0" -body {
    set window [husgen::model::ladder_window [toy_ladder {warm 0.15 0.201}] [ladder_sizing below] 0.6]
    ladder_figures $window warm
} -result {0.3990 0.1980 0.0000 0.0510 0.2010 0.3480 0.1020 0.3480 0.1500}

# With VG2 clipped, M2 of section 2 keeps V_SD = V_SG and sets the least margin.
foreach {name offset result} {past -0.001 -0.0010 inside 0.001 0.0010} {
    test model-ladder-margin-$name "V_SD [expr {1000 * $offset}] mV off 4 U_T gives a margin of $result" -body {
        set vsg [expr {4 * [thermal 27] + $offset}]
        set window [husgen::model::ladder_window [toy_ladder [list warm $vsg 0.25]] [ladder_sizing margin] 0.6]
        lassign [dict get $window least] margin corner device
        list [format %.4f $margin] $corner $device
    } -result [list $result warm m2s2]
}

# Corner b has diodes 10 mV lower, so MB of section 1 keeps 10 mV less.
foreach order {{a b} {b a}} {
    test model-ladder-least-[join $order {}] "the least ladder margin is found with corners in the order $order" -body {
        set model [toy_ladder {a 0.15 0.25 b 0.15 0.24}]
        set window [husgen::model::ladder_window $model [ladder_sizing least] 0.6 $order]
        lassign [dict get $window least] margin corner device
        list [format %.5f $margin] $corner $device
    } -result {-0.01346 b mb1}
}

test model-ladder-no-ladder "a sizing without a ladder is refused with one line" -body {
    husgen::model::ladder_window [toy_ladder {warm 0.15 0.25}] \
        [husgen::sizes::load [file join $root specs section_plain.tcl]] 0.6
} -returnCodes error -result "husgen: [file join $root specs section_plain.tcl]: no ladder"

test model-ladder-no-mirror "a model without the mirror string of the diodes is refused with one line" -body {
    set model [toy_mirror [toy_model {warm 27 {1 0.15}}] warm 8 0.2]
    husgen::model::ladder_window $model [ladder_sizing nomirror] 0.6
} -returnCodes error -result "husgen: the model has no string of 2 mirror units (it has 1)"

test model-ladder-candidates "each candidate diode gets the least margin of its own window" -body {
    set model [toy_mirror [toy_ladder {warm 0.15 0.25}] warm 8 0.2]
    set candidates [husgen::model::ladder_candidates $model [ladder_sizing candidates] 0.6 {1/8 1/16} {warm}]
    list [dict keys $candidates] [format %.5f [lindex [dict get $candidates 1/16] 0]] \
        [format %.5f [lindex [dict get $candidates 1/8] 0]] [lrange [dict get $candidates 1/8] 1 2]
} -result {{1/8 1/16} -0.00346 -0.05346 {warm mb1}}

# ------------------------------------------------------------------------------
# Sweeps against direct simulations and the study table
# ------------------------------------------------------------------------------

set sweep [file join $work sweep]
set built [catch {
    husgen::model::build $sweep {-corners {tt ss ff tt_cold tt_hot ss_cold} -lengths {1 2}
        -ratios {0.5 2 5} -series {1 2 16} -mirror {2} -jobs 2}
} message]
if {$built} {
    puts "model.test: the small sweep failed: $message"
}

test model-build-table "the small sweep writes its dict and table" -body {
    set model [husgen::model::load [file join $sweep model.tcl]]
    set rows [regexp -all -line {^(pfet|string|mirror) \S+ +[-0-9]} [read_text [file join $sweep model_table.txt]]]
    list [dict keys [dict get $model devices]] $rows
} -result {{{pfet 0.5/1} {pfet 2/1} {pfet 5/1} {pfet 1/2} {pfet 4/2} {pfet 10/2} {string 1/1} {string 1/2} {string 1/16} {mirror 1/16}} 30}

test model-sweep-ran "the small sweep ran" -body {
    set built
} -result 0

# I_D at V_SG = 0 from an operating point of its own, against the fitted I_D0.
# Both corners put V_SG = 0 inside or just past the fitted decade.
foreach corner {tt ss} {
    test model-direct-id0-$corner "I_D at V_SG = 0 matches I_D0 at $corner within 3 %" -body {
        set folder [file join $work direct_$corner]
        file mkdir $folder
        set temp [lindex [dict get $husgen::model::corners $corner] 1]
        husgen::write_text [file join $folder direct.sp] [join [list \
            "* direct.sp    one string of 2 units at V_SG = 0" \
            ".lib $models $corner" ".include [file join $root cells pfet_unit.spice]" \
            ".temp $temp" ".option gmin=1e-15 abstol=1e-16" \
            "Vd d 0 -0.2" "Xa a 0 0 0 pfet_unit" "Xb d 0 a 0 pfet_unit" \
            ".control" "set num_threads=1" "op" "echo \"id = \$&i(Vd)\"" ".endc" ".end"] \n]
        set log [husgen::run $folder {} {ngspice -b direct.sp}]
        regexp {id = ([-0-9.eE+]+)} $log -> direct
        set model [husgen::model::load [file join $sweep model.tcl]]
        set fitted [dict get $model fits $corner "string 1/2" id0]
        within $direct $fitted 0.03
    } -result 1
}

# V_SG at the PTAT current of 1 nA at 27 C against the tables of the
# architecture's Section 2 (diode-connected, ngspice 45). Only points where the
# diode keeps V_SD of at least 4 U_T are compared: under that the diode leaves
# saturation, and the sweep's V_SD of 0.2 V reads low.
set study {
    {pfet 1/2}  {ss_cold 0.421 tt_cold 0.330 ss 0.325 tt 0.234 ff 0.144}
    {pfet 2/1}  {ss_cold 0.363 tt_cold 0.273 ss 0.258 tt 0.169}
    {pfet 5/1}  {ss_cold 0.355 tt_cold 0.268 ss 0.249 tt 0.164}
    {1/2}       {ss_cold 0.405 tt_cold 0.309 tt 0.210}
    {5/1}       {ss_cold 0.311 tt_cold 0.217 tt 0.112}
    {2/16}      {ss_cold 0.473 tt_cold 0.377 tt 0.281 tt_hot 0.168}
}

test model-study-vsg "V_SG at 1 nA is within 6 mV of the study table" -body {
    set model [husgen::model::load [file join $sweep model.tcl]]
    set misses {}
    foreach {size row} $study {
        foreach {corner reference} $row {
            set current [expr {1e-9 * [lindex [dict get $model corners $corner] 2]}]
            if {[string match "pfet *" $size]} {
                set vsg [husgen::model::vsg_at $model $corner $size $current]
            } else {
                set vsg [husgen::model::string_vsg $model $corner $size $current]
            }
            if {abs($vsg - $reference) > 0.006} {
                lappend misses [format "%s %s %.4f against %.3f" $size $corner $vsg $reference]
            }
        }
    }
    set misses
} -result {}

# The same for a string of 2 mirror units, whose V_SG = 0 lies just under
# its fitted decade.
test model-direct-id0-mirror "I_D at V_SG = 0 of mirror 1/16 matches I_D0 at tt within 3 %" -body {
    set folder [file join $work direct_mirror]
    file mkdir $folder
    husgen::write_text [file join $folder direct.sp] [join [list \
        "* direct.sp    one string of 2 mirror units at V_SG = 0" \
        ".lib $models tt" ".include [file join $root cells mirror_unit.spice]" \
        ".temp 27" ".option gmin=1e-15 abstol=1e-16" \
        "Vd d 0 -0.2" "Xa a 0 0 0 mirror_unit" "Xb d 0 a 0 mirror_unit" \
        ".control" "set num_threads=1" "op" "echo \"id = \$&i(Vd)\"" ".endc" ".end"] \n]
    set log [husgen::run $folder {} {ngspice -b direct.sp}]
    regexp {id = ([-0-9.eE+]+)} $log -> direct
    set model [husgen::model::load [file join $sweep model.tcl]]
    within $direct [dict get $model fits tt "mirror 1/16" id0] 0.03
} -result 1

# Levels and V_SD of two ladder-biased sections with 1/16 diodes, MB of 2/16
# and M1 and M2 of 4/2 at I_B = 0.8 nA, from the ladder study run of
# 2026-12-23 (schematic, ngspice 45): VCM VG1 VG2, then V_SD of MB, M1 and M2
# of section 1 and of section 2.
set ladder_study {
    tt       {0.335 0.077 0.007 0.129 0.257 0.214 0.249 0.205 0.147}
    ss       {0.246 0.009 0.001 0.120 0.237 0.243 0.123 0.242 0.235}
    ff       {0.424 0.248 0.081 0.136 0.177 0.287 0.272 0.203 0.124}
    tt_cold  {0.236 0.005 0.000 0.119 0.231 0.250 0.106 0.249 0.244}
    tt_hot   {0.451 0.304 0.158 0.141 0.151 0.308 0.284 0.150 0.166}
}

# Levels are compared where they are at least 0.1 V. Under that the nfet sink
# leaves saturation and draws less than I_B/4, so the study's level sits higher.
# V_SD may differ by up to 20 mV, because the sweeps read V_SG at V_SD = 0.2 V.
test model-ladder-study "the ladder window is within 3 mV (levels) and 20 mV (V_SD) of the study" -body {
    set model [husgen::model::load [file join $sweep model.tcl]]
    set window [husgen::model::ladder_window $model [ladder_sizing study 0.8e-9 2] 0.6 \
        [dict keys $ladder_study]]
    set misses {}
    dict for {corner reference} $ladder_study {
        set figures [ladder_figures $window $corner]
        foreach value $figures expected $reference position {0 1 2 3 4 5 6 7 8} {
            set tolerance [expr {$position < 3 ? 0.003 : 0.020}]
            if {$position < 3 && $expected < 0.1} continue
            if {abs($value - $expected) > $tolerance} {
                lappend misses [format "%s %d %.4f against %.3f" $corner $position $value $expected]
            }
        }
    }
    set misses
} -result {}

cleanupTests

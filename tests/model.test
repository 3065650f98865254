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

test model-wrong-kit "the made-up kit nokit is refused and nothing is written" -body {
    set folder [file join $work nokit]
    set status [catch {exec tclsh $husgen model $folder -kit nokit 2>@1} output]
    list $status [llength [split [string map {"\nchild process exited abnormally" ""} $output] \n]] \
        [string match "husgen: no */nokit/libs.tech/combined/sky130.lib.spice in the kit*" $output] \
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

# ------------------------------------------------------------------------------
# Sweeps against direct simulations and the study table
# ------------------------------------------------------------------------------

set sweep [file join $work sweep]
set built [catch {
    husgen::model::build $sweep {-corners {tt ss ff tt_cold tt_hot ss_cold} -lengths {1 2}
        -ratios {0.5 2 5} -series {1 2 16} -jobs 2}
} message]
if {$built} {
    puts "model.test: the small sweep failed: $message"
}

test model-build-table "the small sweep writes its dict and table" -body {
    set model [husgen::model::load [file join $sweep model.tcl]]
    set rows [regexp -all -line {^(pfet|string) \S+ +[-0-9]} [read_text [file join $sweep model_table.txt]]]
    list [dict keys [dict get $model devices]] $rows
} -result {{{pfet 0.5/1} {pfet 2/1} {pfet 5/1} {pfet 1/2} {pfet 4/2} {pfet 10/2} {string 1/1} {string 1/2} {string 1/16}} 27}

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

cleanupTests

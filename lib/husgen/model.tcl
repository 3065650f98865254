# ==============================================================================
# model.tcl    pfet_01v8_lvt sweeps, weak-inversion fits and window
# ==============================================================================

namespace eval husgen::model {
    # name      process  temp  ptat
    variable corners {
        tt        {tt    27   1.0}
        ss        {ss    27   1.0}
        ff        {ff    27   1.0}
        tt_cold   {tt   -20   0.843412}
        tt_hot    {tt    85   1.193237}
        ss_cold   {ss   -20   0.843412}
        ff_hot    {ff    85   1.193237}
    }

    # Single devices (L in um, W/L), strings of the 1/1 unit and strings of
    # the 1/8 mirror unit (units in series)
    variable lengths {0.35 0.5 1 2 4 8}
    variable ratios  {0.1 0.2 0.5 1 2 5 10 20}
    variable series  {1 2 3 4 5 6 8 10 12 16 20 24 32}
    variable mirror  {1 2 3 4 5 6}

    # cell          name    W (um)  L (um)
    variable units {
        pfet_unit    {kind string  w 1  l 1}
        mirror_unit  {kind mirror  w 1  l 8}
    }

    variable rules [dict create]
    dict set rules l_min         0.35     ;# shortest L of pfet_01v8_lvt (um)
    dict set rules w_min         0.42     ;# narrowest W of pfet_01v8_lvt (um)
    dict set rules vsd           0.2      ;# V_SD of every sweep (V)
    dict set rules vsg_low      -0.6      ;# sweep start (V)
    dict set rules vsg_high      0.6      ;# sweep end (V)
    dict set rules vsg_step      0.005    ;# sweep step (V)
    dict set rules density_low   1e-12    ;# fit range, I_D per unit W/L (A)
    dict set rules density_high  1e-9
    dict set rules fit_points    8        ;# fewest points in the fitted decade
    dict set rules straight      0.05     ;# largest change of n across that decade
    dict set rules curve_low     1e-12    ;# V_SG curve range (A)
    dict set rules curve_high    1e-7
    dict set rules curve_steps   10       ;# curve points per decade
    dict set rules limit_ut      4        ;# V_SG and V_SD(MB) of at least this many U_T
    dict set rules reference     1e-9     ;# current of the V_SG table at 27 C (A)
    dict set rules margin_tie    0.001    ;# margins closer than this are a tie (V)
}

proc husgen::model::rule {name} {
    variable rules
    return [dict get $rules $name]
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

proc husgen::model::check_corners {names} {
    variable corners
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "husgen: unknown corner '$name' (known: [join [dict keys $corners]])"
        }
    }
}

# Devices of the sweep as a dict of name and {kind w l ratio ?series unit?}.
# A W under the kit's minimum leaves that W/L out at that L.
proc husgen::model::devices {lengths ratios series {mirror {}}} {
    set devices [dict create]
    foreach l $lengths {
        if {![string is double -strict $l] || $l < [rule l_min]} {
            error "husgen: L of $l um is under the [rule l_min] um minimum of pfet_01v8_lvt"
        }
        foreach ratio $ratios {
            if {![string is double -strict $ratio] || $ratio <= 0} {
                error "husgen: W/L of $ratio is not a positive number"
            }
            set w [format %.4g [expr {$ratio * $l}]]
            if {$w < [rule w_min]} {
                continue
            }
            dict set devices "pfet $w/[format %g $l]" [list kind pfet w $w l $l ratio $ratio]
        }
    }
    foreach {unit counts} [list pfet_unit $series mirror_unit $mirror] {
        foreach count $counts {
            if {![string is integer -strict $count] || $count < 1} {
                error "husgen: a string of $count units is not a whole number of units"
            }
            set device [unit_device $unit $count]
            set w [unit_value $unit w]
            set l [expr {[unit_value $unit l] * $count}]
            dict set devices $device [list kind [unit_value $unit kind] w $w l $l \
                ratio [expr {double($w) / $l}] series $count unit $unit]
        }
    }
    if {![dict size $devices]} {
        error "husgen: no device in the sweep grid"
    }
    return $devices
}

proc husgen::model::unit_value {unit key} {
    variable units
    if {![dict exists $units $unit]} {
        error "husgen: unknown unit cell '$unit' (known: [join [dict keys $units] {, }])"
    }
    return [dict get $units $unit $key]
}

# The model's name of one string of count units, with W/L in um
# ("string 1/16" is 16 units of the 1/1 pfet, "mirror 1/16" 2 mirror units).
proc husgen::model::unit_device {unit count} {
    return "[unit_value $unit kind] [unit_value $unit w]/[expr {[unit_value $unit l] * $count}]"
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# One string of count mirror units from source to drain, wells on the source.
proc husgen::model::mirror_string {prefix count gate source drain} {
    set lines {}
    set from $source
    for {set unit 1} {$unit <= $count} {incr unit} {
        set to [expr {$unit == $count ? $drain : "${prefix}_1_$unit"}]
        lappend lines [format "X%s_1_%02d %s %s %s %s mirror_unit" $prefix $unit $to $gate $from $source]
        set from $to
    }
    return $lines
}

# One deck a corner: the gate sweeps every device at once, each drain on a
# source of its own so that each current can be read.
proc husgen::model::deck {corner devices library cells raw} {
    variable corners
    lassign [dict get $corners $corner] process temp
    set lines [list "* model_$corner.sp    pfet_01v8_lvt sweeps at $process, $temp C" \
        "* Written by husgen model, do not edit by hand." "" ".lib $library $process"]
    foreach cell $cells {
        lappend lines ".include $cell"
    }
    lappend lines ".temp $temp" \
        "* The default gmin puts a 0.2 pA floor under every drain, and the default" \
        "* abstol leaves the inner nodes of a string loose at a few pA." \
        ".option gmin=1e-15 abstol=1e-16" "" "Vgate g 0 0"
    set vectors {}
    set index 0
    dict for {device values} $devices {
        incr index
        lappend lines "* $device"
        lappend lines [format "Vd%d d%d 0 %g" $index $index [expr {-[rule vsd]}]]
        switch -- [dict get $values kind] {
            pfet {
                lappend lines [format "X%d d%d g 0 0 sky130_fd_pr__pfet_01v8_lvt w=%g l=%g" \
                    $index $index [dict get $values w] [dict get $values l]]
            }
            string {
                lappend lines {*}[husgen::netlist::strings x$index [dict get $values series] 1 g 0 d$index 0]
            }
            mirror {
                lappend lines {*}[mirror_string x$index [dict get $values series] g 0 d$index]
            }
        }
        lappend vectors "i(vd$index)"
    }
    lappend lines "" ".control" "set num_threads=1" "set filetype=ascii" \
        [format "dc Vgate %g %g %g" [expr {-[rule vsg_low]}] [expr {-[rule vsg_high]}] \
            [expr {-[rule vsg_step]}]] \
        "write $raw $vectors" ".endc" "" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs the decks of queues, one list of deck paths per worker, with ngspice.
# Each worker runs its own decks one after another.
proc husgen::model::run_decks {queues} {
    variable state
    if {[auto_execok ngspice] eq ""} {
        error "husgen: ngspice is not on PATH"
    }
    array unset state
    set state(finished) 0
    set state(failed) {}
    set count 0
    set worker 0
    foreach queue $queues {
        set state(queue,$worker) $queue
        incr count [llength $queue]
        start_next $worker
        incr worker
    }
    while {$state(finished) < $count} {
        vwait husgen::model::state(finished)
    }
    if {[llength $state(failed)]} {
        error [lindex $state(failed) 0]
    }
}

proc husgen::model::start_next {worker} {
    variable state
    if {![llength $state(queue,$worker)]} {
        return
    }
    set deck [lindex $state(queue,$worker) 0]
    set state(queue,$worker) [lrange $state(queue,$worker) 1 end]
    set command [list sh -c {cd "$1" && exec ngspice -b "$2"} sh [file dirname $deck] [file tail $deck]]
    set handle [open |[concat $command [list 2>@1]] r]
    fconfigure $handle -blocking 0
    set state(output,$deck) ""
    fileevent $handle readable [list husgen::model::collect $worker $deck $handle]
}

proc husgen::model::collect {worker deck handle} {
    variable state
    append state(output,$deck) [read $handle]
    if {![eof $handle]} {
        return
    }
    fconfigure $handle -blocking 1
    set status [catch {close $handle}]
    set log [file rootname $deck].log
    husgen::write_text $log $state(output,$deck)
    if {$status} {
        set first [string trim [lsearch -inline -regexp [split $state(output,$deck) \n] {(?i)error}]]
        set cause [expr {$first eq "" ? "" : ": $first"}]
        lappend state(failed) "husgen: ngspice failed on [file tail $deck]$cause (log in $log)"
    }
    start_next $worker
    incr state(finished)
}

# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

# Reads an ngspice ascii raw file and returns a dict of vector name and values.
proc husgen::model::read_raw {path} {
    set text [husgen::read_text $path "no ngspice output"]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> count]
            || ![regexp {No\. Points:\s*(\d+)} $text -> points]
            || ![regexp {\nVariables:\n(.*?)\nValues:\n(.*)$} $text -> header body]} {
        error "husgen: $path is not an ngspice ascii raw file"
    }
    set names {}
    foreach line [split [string trim $header] \n] {
        if {[llength $line] != 3} {
            error "husgen: $path: unreadable variable line '[string trim $line]'"
        }
        lappend names [string tolower [lindex $line 1]]
    }
    if {[llength $names] != $count} {
        error "husgen: $path lists [llength $names] variables where its header says $count"
    }
    set values [regexp -all -inline {\S+} $body]
    if {[llength $values] != $points * ($count + 1)} {
        error "husgen: $path holds [llength $values] numbers where $points points of $count variables need [expr {$points * ($count + 1)}]"
    }
    set vectors [dict create]
    foreach name $names {
        dict set vectors $name {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $values $position] ne $point} {
            error "husgen: $path: point $point is out of order"
        }
        incr position
        foreach name $names {
            set value [lindex $values $position]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "husgen: $path: '$value' at point $point is not a number"
            }
            dict lappend vectors $name $value
            incr position
        }
    }
    return $vectors
}

# ------------------------------------------------------------------------------
# Weak-inversion fit
# ------------------------------------------------------------------------------

# Least-squares line through x and y, returned as {slope intercept}.
proc husgen::model::line {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# Fits I_D = I_D0 exp(V_SG / (n U_T)) to the steepest decade of current inside
# the density range, and returns {n id0 from to}. A sweep with no whole decade
# in that range, or whose steepest decade bends by more than the straight rule,
# never reaches weak inversion and is rejected.
proc husgen::model::fit {vsg current ratio temp} {
    set ut [husgen::equations::thermal_voltage $temp]
    set low [expr {[rule density_low] * $ratio}]
    set high [expr {[rule density_high] * $ratio}]
    set decade [expr {log(10.0)}]

    set xs {}
    set ys {}
    foreach v $vsg i $current {
        if {$i >= $low && $i <= $high} {
            lappend xs $v
            lappend ys [expr {log($i)}]
        }
    }
    foreach y [lrange $ys 1 end] x [lrange $xs 1 end] y0 [lrange $ys 0 end-1] x0 [lrange $xs 0 end-1] {
        if {$x <= $x0 || $y <= $y0} {
            error [format "the drain current does not rise with V_SG at %.3f V" $x]
        }
    }

    set best {}
    set count [llength $ys]
    for {set start 0} {$start < $count} {incr start} {
        set top [expr {[lindex $ys $start] + $decade}]
        set end $start
        while {$end + 1 < $count && [lindex $ys [expr {$end + 1}]] <= $top} {
            incr end
        }
        if {$end + 1 >= $count} {
            break
        }
        if {$end - $start + 1 < [rule fit_points]} {
            continue
        }
        lassign [line [lrange $xs $start $end] [lrange $ys $start $end]] slope intercept
        if {![llength $best] || $slope > [lindex $best 0]} {
            set best [list $slope $intercept $start $end]
        }
    }
    if {![llength $best]} {
        error [format "never reaches weak inversion: no decade of %d or more points between %.3g and %.3g A" \
            [rule fit_points] $low $high]
    }

    lassign $best slope intercept start end
    set n [expr {1.0 / ($slope * $ut)}]
    set middle [expr {[lindex $ys $start] + $decade / 2}]
    set lower {}
    set upper {}
    for {set point $start} {$point <= $end} {incr point} {
        lappend [expr {[lindex $ys $point] <= $middle ? "lower" : "upper"}] $point
    }
    set halves {}
    foreach half [list $lower $upper] {
        set first [lindex $half 0]
        set last [lindex $half end]
        if {[llength $half] < 3} {
            error "the fitted decade has fewer than 3 points in one half"
        }
        lassign [line [lrange $xs $first $last] [lrange $ys $first $last]] half_slope
        lappend halves [expr {1.0 / ($half_slope * $ut)}]
    }
    set bend [expr {abs([lindex $halves 1] - [lindex $halves 0]) / $n}]
    if {$bend > [rule straight]} {
        error [format "never reaches weak inversion: n changes by %.1f %% across the steepest decade (%.3g to %.3g A)" \
            [expr {100 * $bend}] [expr {exp([lindex $ys $start])}] [expr {exp([lindex $ys $end])}]]
    }
    return [list n $n id0 [expr {exp($intercept)}] \
        from [expr {exp([lindex $ys $start])}] to [expr {exp([lindex $ys $end])}]]
}

# V_SG at log-spaced currents, read from the rising part of the sweep above
# its leakage floor, as a list of current and V_SG.
proc husgen::model::curve {vsg current} {
    set top [expr {[llength $current] - 1}]
    set bottom $top
    while {$bottom > 0 && [lindex $current [expr {$bottom - 1}]] > 0
            && [lindex $current [expr {$bottom - 1}]] < [lindex $current $bottom]} {
        incr bottom -1
    }
    set steps [rule curve_steps]
    set first [expr {int(round($steps * log10([rule curve_low])))}]
    set last [expr {int(round($steps * log10([rule curve_high])))}]
    set pairs {}
    set point $bottom
    for {set step $first} {$step <= $last} {incr step} {
        set target [expr {pow(10.0, double($step) / $steps)}]
        if {$target < [lindex $current $bottom] || $target > [lindex $current $top]} {
            continue
        }
        while {$point < $top && [lindex $current [expr {$point + 1}]] < $target} {
            incr point
        }
        set next [expr {min($point + 1, $top)}]
        set i0 [lindex $current $point]
        set i1 [lindex $current $next]
        set v0 [lindex $vsg $point]
        set v1 [lindex $vsg $next]
        set v [expr {$next == $point ? $v0 : $v0 + ($v1 - $v0) * log($target / $i0) / log($i1 / $i0)}]
        lappend pairs [format %.4g $target] [format %.5f $v]
    }
    return $pairs
}

# ------------------------------------------------------------------------------
# Model step
# ------------------------------------------------------------------------------

# Sweeps the grid at each corner, fits every sweep, and writes folder/model.tcl
# and folder/model_table.txt. Returns the paths written.
proc husgen::model::build {folder options} {
    variable corners
    variable lengths
    variable ratios
    variable series
    variable mirror
    set settings [dict merge [dict create -kit $husgen::kit -jobs 2 -corners [dict keys $corners] \
        -lengths $lengths -ratios $ratios -series $series -mirror $mirror] $options]

    set library [husgen::kit_path [dict get $settings -kit] combined sky130.lib.spice]
    set jobs [dict get $settings -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "husgen: -jobs $jobs is not a count of workers"
    }
    check_corners [dict get $settings -corners]
    set devices [devices [dict get $settings -lengths] [dict get $settings -ratios] \
        [dict get $settings -series] [dict get $settings -mirror]]
    set cells [lmap cell {pfet_unit mirror_unit} {file join $husgen::root cells $cell.spice}]

    # decks, dealt to the workers in turn
    set runs [dict create]
    set queues [lrepeat $jobs {}]
    set index 0
    foreach corner [dict get $settings -corners] {
        set worker [expr {$index % $jobs}]
        set work [file normalize [file join $folder worker[expr {$worker + 1}]]]
        file mkdir $work
        set raw [file join $work model_$corner.raw]
        file delete $raw
        set path [husgen::write_text [file join $work model_$corner.sp] \
            [deck $corner $devices $library $cells $raw]]
        dict set runs $corner $path
        lset queues $worker [concat [lindex $queues $worker] [list $path]]
        incr index
    }
    run_decks $queues

    # fits and curves
    set fits [dict create]
    set curves [dict create]
    dict for {corner path} $runs {
        set raw [file rootname $path].raw
        set vectors [read_raw $raw]
        set temp [lindex [dict get $corners $corner] 1]
        set vsg [lmap value [dict get $vectors v(v-sweep)] {expr {-$value}}]
        set order [lsort -real -indices $vsg]
        set vsg [lmap position $order {lindex $vsg $position}]
        set index 0
        dict for {device values} $devices {
            incr index
            set name i(vd$index)
            if {![dict exists $vectors $name]} {
                error "husgen: $raw has no vector $name"
            }
            set column [dict get $vectors $name]
            set current [lmap position $order {lindex $column $position}]
            if {[catch {fit $vsg $current [dict get $values ratio] $temp} result]} {
                error "husgen: $device at $corner: $result"
            }
            dict set fits $corner $device $result
            dict set curves $corner $device [curve $vsg $current]
        }
    }

    set model [dict create kit [dict get $settings -kit] vsd [rule vsd] \
        density [list [rule density_low] [rule density_high]] \
        corners [dict filter $corners script {name process} \
            {expr {$name in [dict get $settings -corners]}}] \
        devices $devices fits $fits curves $curves]
    set written {}
    lappend written [write_model [file join $folder model.tcl] $model]
    lappend written [husgen::write_text [file join $folder model_table.txt] [table $model]]
    return $written
}

proc husgen::model::write_model {path model} {
    set lines [list "# model.tcl    pfet_01v8_lvt sweeps and fits" \
        "# Written by husgen model, do not edit by hand."]
    dict for {key value} $model {
        if {$key in {fits curves}} {
            lappend lines "$key \{"
            dict for {corner entries} $value {
                lappend lines "    $corner \{"
                dict for {device entry} $entries {
                    lappend lines "        [list $device $entry]"
                }
                lappend lines "    \}"
            }
            lappend lines "\}"
        } else {
            lappend lines [list $key $value]
        }
    }
    return [husgen::write_text $path [join $lines \n]\n]
}

# Reads a model file written by build and checks that it holds each part.
proc husgen::model::load {path} {
    set model [husgen::sizes::read_dict $path]
    foreach key {kit vsd corners devices fits curves} {
        if {![dict exists $model $key]} {
            error "husgen: $path: no $key, not a model written by husgen model"
        }
    }
    return $model
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# The two points of the curve of device at corner on either side of current,
# as {i0 v0 i1 v1}.
proc husgen::model::bracket {model corner device current} {
    if {![dict exists $model curves $corner $device]} {
        error "husgen: the model has no $device at $corner"
    }
    set pairs [dict get $model curves $corner $device]
    set previous {}
    foreach {i v} $pairs {
        if {$i >= $current} {
            if {![llength $previous]} {
                if {$i == $current && [llength $pairs] >= 4} {
                    return [lrange $pairs 0 3]
                }
                break
            }
            return [list {*}$previous $i $v]
        }
        set previous [list $i $v]
    }
    error [format "husgen: %.3g A is outside the curve of %s at %s (%.3g to %.3g A)" \
        $current $device $corner [lindex $pairs 0] [lindex $pairs end-1]]
}

# V_SG of device at current from the curve of corner, interpolated in ln I.
proc husgen::model::vsg_at {model corner device current} {
    lassign [bracket $model $corner $device $current] i0 v0 i1 v1
    return [expr {$v0 + ($v1 - $v0) * log($current / $i0) / log($i1 / $i0)}]
}

# Current of device at V_SG vsg from the curve of corner, interpolated in ln I.
proc husgen::model::current_at {model corner device vsg} {
    if {![dict exists $model curves $corner $device]} {
        error "husgen: the model has no $device at $corner"
    }
    set pairs [dict get $model curves $corner $device]
    foreach {i0 v0} [lrange $pairs 0 end-2] {i1 v1} [lrange $pairs 2 end] {
        if {$vsg >= $v0 && $vsg <= $v1 && $v1 > $v0} {
            return [expr {$i0 * exp(log($i1 / $i0) * ($vsg - $v0) / ($v1 - $v0))}]
        }
    }
    error [format "husgen: V_SG of %.4f V is outside the curve of %s at %s" $vsg $device $corner]
}

# n of device at current and corner, the slope of its curve there:
# dV_SG / d ln I_D over U_T, so that gm = I_D / (n U_T) at that current.
proc husgen::model::n_at {model corner device current} {
    lassign [bracket $model $corner $device $current] i0 v0 i1 v1
    set temp [lindex [dict get $model corners $corner] 1]
    return [expr {($v1 - $v0) / (log($i1 / $i0) * [husgen::equations::thermal_voltage $temp])}]
}

proc husgen::model::table {model} {
    set corners [dict keys [dict get $model corners]]
    set devices [dict keys [dict get $model devices]]
    set heading [format "%-18s" device]
    foreach corner $corners {
        append heading [format " %9s" $corner]
    }
    set lines [list \
        "# model_table.txt    pfet_01v8_lvt weak-inversion fits per corner" \
        "# Written by \"husgen model build/model\" (make model) from the kit's combined" \
        "# models. doc/model_table.txt is a copy, held equal to the built one by" \
        "# signoff's rebuilt check." \
        "#" \
        "# Rows name the unit each device is built from. \"pfet W/L\" is a single" \
        "# pfet_01v8_lvt, \"string 1/L\" is L units of the 1/1 unit pfet (pfet_unit)" \
        "# in series, and \"mirror 1/L\" is L/8 units of the 1/8 mirror unit" \
        "# (mirror_unit) in series. Every string has its wells on its own source." \
        "#" \
        "# Every sweep holds V_SD at [rule vsd] V with the bulk on the source. n and I_D0" \
        "# (A, the line at V_SG = 0) come from the steepest decade of I_D between" \
        "# [rule density_low] and [rule density_high] A per unit W/L. V_SG is read off the sweep at" \
        "# [rule reference] A at 27 C, scaled with absolute temperature."]
    foreach {title key} {"n" n "I_D0 (A)" id0 "V_SG at the PTAT reference current (V)" vsg} {
        lappend lines "" "# $title" $heading
        foreach device $devices {
            set row [format "%-18s" $device]
            foreach corner $corners {
                if {$key eq "vsg"} {
                    set ptat [lindex [dict get $model corners $corner] 2]
                    append row [format " %9.4f" [vsg_at $model $corner $device [expr {[rule reference] * $ptat}]]]
                } elseif {$key eq "n"} {
                    append row [format " %9.4f" [dict get $model fits $corner $device n]]
                } else {
                    append row [format " %9.3e" [dict get $model fits $corner $device id0]]
                }
            }
            lappend lines $row
        }
    }
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Operating window
# ------------------------------------------------------------------------------

# A size as W/L in um of strings of a unit cell, P/L: P strings of L um,
# returned as {strings units}. L must be whole units of the cell.
proc husgen::model::parse_size {text {unit pfet_unit}} {
    set length [unit_value $unit l]
    if {![regexp {^([0-9]+)/([0-9]+)$} $text -> parallel total]
            || $parallel < 1 || $total < 1 || [scan $total %d] % $length} {
        if {$unit eq "pfet_unit"} {
            error "husgen: size '$text' is not W/L as whole 1/1 units (strings/units, for example 2/16)"
        }
        error "husgen: size '$text' is not W/L as whole units of $unit\
            ([unit_value $unit w]/$length um, for example 2/[expr {2 * $length}])"
    }
    return [list [scan $parallel %d] [expr {[scan $total %d] / $length}]]
}

# The size text of parallel strings of count units.
proc husgen::model::size_text {unit parallel count} {
    return $parallel/[expr {[unit_value $unit l] * $count}]
}

# The model's device of a string size, as {device parallel}.
proc husgen::model::string_device {model size {unit pfet_unit}} {
    lassign [parse_size $size $unit] parallel count
    set device [unit_device $unit $count]
    if {![dict exists $model devices $device]} {
        set kind [unit_value $unit kind]
        set known [lmap name [dict keys [dict get $model devices]] {
            if {![string match "$kind *" $name]} continue
            expr {[lindex [split $name /] 1] / [unit_value $unit l]}
        }]
        set cell [expr {$unit eq "pfet_unit" ? "units" : "[string map {_unit {}} $unit] units"}]
        error "husgen: the model has no string of $count $cell (it has [join $known {, }])"
    }
    return [list $device $parallel]
}

# V_SG of a string size carrying current, at corner.
proc husgen::model::string_vsg {model corner size current {unit pfet_unit}} {
    lassign [string_device $model $size $unit] device parallel
    return [vsg_at $model $corner $device [expr {double($current) / $parallel}]]
}

# n of a string size carrying current, at corner.
proc husgen::model::string_n {model corner size current {unit pfet_unit}} {
    lassign [string_device $model $size $unit] device parallel
    return [n_at $model $corner $device [expr {double($current) / $parallel}]]
}

# Margins of the two limits for V_SG of M1 and M2 at temp, as
# {hot cold vsd_mb limit}: V_SG of both over limit_ut U_T (each one's V_SD
# equals its V_SG), and V_SD of MB, what VDD leaves under the stack, over it.
proc husgen::model::margins {vsg1 vsg2 vdd temp} {
    set limit [expr {[rule limit_ut] * [husgen::equations::thermal_voltage $temp]}]
    set vsd_mb [expr {$vdd - $vsg1 - $vsg2}]
    return [list [expr {min($vsg1, $vsg2) - $limit}] [expr {$vsd_mb - $limit}] $vsd_mb $limit]
}

proc husgen::model::check_bias {current vdd} {
    if {![string is double -strict $current] || $current <= 0} {
        error "husgen: I_B of '$current' is not a positive current"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "husgen: VDD of '$vdd' is not a positive voltage"
    }
}

# The window of a section stack at I_B (27 C, PTAT) for M1, M2 and MB sizes,
# at corners (default every corner of the model). Returns rows per corner and
# the least margin of each limit with its corner.
proc husgen::model::window {model current m1 m2 mb vdd {corners {}}} {
    check_bias $current $vdd
    if {![llength $corners]} {
        set corners [dict keys [dict get $model corners]]
    }
    set rows [dict create]
    set hot {}
    set cold {}
    foreach corner $corners {
        if {![dict exists $model corners $corner]} {
            error "husgen: the model has no corner $corner"
        }
        lassign [dict get $model corners $corner] process temp ptat
        set bias [expr {$current * $ptat}]
        set vsg1 [string_vsg $model $corner $m1 $bias]
        set vsg2 [string_vsg $model $corner $m2 $bias]
        set vsgb [string_vsg $model $corner $mb $bias]
        lassign [margins $vsg1 $vsg2 $vdd $temp] hot_margin cold_margin vsd_mb limit
        dict set rows $corner [list temp $temp current $bias vsg_m1 $vsg1 vsg_m2 $vsg2 \
            vsg_mb $vsgb limit $limit vsd_mb $vsd_mb hot $hot_margin cold $cold_margin]
        if {![llength $hot] || $hot_margin < [lindex $hot 0]} {
            set hot [list $hot_margin $corner]
        }
        if {![llength $cold] || $cold_margin < [lindex $cold 0]} {
            set cold [list $cold_margin $corner]
        }
    }
    return [dict create current $current vdd $vdd m1 $m1 m2 $m2 mb $mb \
        rows $rows hot $hot cold $cold]
}

proc husgen::model::window_text {window} {
    set lines [list [format "operating window at I_B = %.3g nA (27 C, PTAT), VDD = %g V" \
        [expr {[dict get $window current] * 1e9}] [dict get $window vdd]] \
        "M1 [dict get $window m1], M2 [dict get $window m2], MB [dict get $window mb] (W/L in um, strings of the 1/1 unit)" \
        "" [format "%-8s %5s %7s %7s %7s %7s %7s %7s %7s %7s" \
            corner temp I_B/nA vsg_m1 vsg_m2 vsg_mb 4U_T hot vsd_mb cold]]
    dict for {corner row} [dict get $window rows] {
        dict with row {
            lappend lines [format "%-8s %5d %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f %7.3f" \
                $corner $temp [expr {$current * 1e9}] $vsg_m1 $vsg_m2 $vsg_mb $limit $hot $vsd_mb $cold]
        }
    }
    lassign [dict get $window hot] hot hot_corner
    lassign [dict get $window cold] cold cold_corner
    lappend lines "" \
        [format "least V_SG margin      %7.3f V at %s" $hot $hot_corner] \
        [format "least V_SD(MB) margin  %7.3f V at %s" $cold $cold_corner] \
        "window [expr {$hot >= 0 && $cold >= 0 ? {open} : {closed}}]"
    return [join $lines \n]
}

# The M1 and M2 sizes from candidates whose window over corners has the
# largest least margin, as {m1 m2 margin}. Candidates are tried from the fewest
# units up, and a pair must beat the best so far by the tie margin to replace it.
proc husgen::model::best_plain {model current vdd candidates corners} {
    check_bias $current $vdd
    set candidates [lsort -command husgen::model::compare_units $candidates]
    set vsg [dict create]
    foreach size $candidates {
        foreach corner $corners {
            if {![dict exists $model corners $corner]} {
                error "husgen: the model has no corner $corner"
            }
            set ptat [lindex [dict get $model corners $corner] 2]
            dict set vsg $size $corner [string_vsg $model $corner $size [expr {$current * $ptat}]]
        }
    }
    set best {}
    foreach m1 $candidates {
        foreach m2 $candidates {
            set least {}
            foreach corner $corners {
                set temp [lindex [dict get $model corners $corner] 1]
                lassign [margins [dict get $vsg $m1 $corner] [dict get $vsg $m2 $corner] $vdd $temp] hot cold
                set margin [expr {min($hot, $cold)}]
                if {![llength $least] || $margin < $least} {
                    set least $margin
                }
            }
            if {![llength $best] || $least > [lindex $best 2] + [rule margin_tie]} {
                set best [list $m1 $m2 $least]
            }
        }
    }
    return $best
}

proc husgen::model::compare_units {one other} {
    lassign [parse_size $one] parallel count
    lassign [parse_size $other] other_parallel other_count
    return [expr {$parallel * $count - $other_parallel * $other_count}]
}

# ------------------------------------------------------------------------------
# Ladder window
# ------------------------------------------------------------------------------

# The ladder diode and the M1, M2 and MB of each section of a sizing, as W/L
# in um. MB and the diodes are strung from the sizing's bias unit.
proc husgen::model::ladder_sizes {sizes} {
    set ladder [husgen::sizes::ladder $sizes]
    set unit [dict get $sizes bias_unit]
    set result [dict create unit $unit \
        diode [size_text $unit [dict get $ladder diode_parallel] [dict get $ladder diode_series]]]
    foreach index [dict get $sizes sections] {
        set values [husgen::sizes::section $sizes $index]
        foreach {device cell} [list m1 pfet_unit m2 pfet_unit mb $unit] {
            dict set result sections $index $device \
                [size_text $cell [dict get $values ${device}_parallel] [dict get $values ${device}_series]]
        }
    }
    return $result
}

# Levels and V_SD of every device of a ladder-biased cascade at corners
# (default every corner of the model). Level k sits k diodes under VDD and its
# sink clips it at VSS: VCM is level 1 and the M2 gate of section s is level
# s + 1. Returns rows per corner and the least margin over 4 U_T as
# {margin corner device}.
proc husgen::model::ladder_window {model sizes vdd {corners {}}} {
    set current [dict get $sizes i_bias]
    check_bias $current $vdd
    set plan [ladder_sizes $sizes]
    set unit [dict get $plan unit]
    if {![llength $corners]} {
        set corners [dict keys [dict get $model corners]]
    }
    set rows [dict create]
    set least {}
    foreach corner $corners {
        if {![dict exists $model corners $corner]} {
            error "husgen: the model has no corner $corner"
        }
        lassign [dict get $model corners $corner] process temp ptat
        set bias [expr {$current * $ptat}]
        set share [expr {$bias * [husgen::sizes::reference_share $sizes [lindex [dict get $sizes sections] 0]]}]
        set limit [expr {[rule limit_ut] * [husgen::equations::thermal_voltage $temp]}]
        set diode [string_vsg $model $corner [dict get $plan diode] $share $unit]

        # levels
        set levels [dict create vcm [expr {max($vdd - $diode, 0.0)}]]
        set step 2
        dict for {index section} [dict get $plan sections] {
            dict set levels vg$index [expr {max($vdd - $step * $diode, 0.0)}]
            incr step
        }

        # sections in cascade
        set input [dict get $levels vcm]
        set vsd [dict create]
        dict for {index section} [dict get $plan sections] {
            set source [expr {$input + [string_vsg $model $corner [dict get $section m1] $bias]}]
            set output [expr {[dict get $levels vg$index] + [string_vsg $model $corner [dict get $section m2] $bias]}]
            dict set vsd mb$index [expr {$vdd - $source}]
            dict set vsd m1s$index [expr {$source - $output}]
            dict set vsd m2s$index $output
            set input $output
        }

        set margins [dict map {device value} $vsd {expr {$value - $limit}}]
        dict for {device margin} $margins {
            if {![llength $least] || $margin < [lindex $least 0]} {
                set least [list $margin $corner $device]
            }
        }
        dict set rows $corner [dict create temp $temp current $bias share $share \
            vsg_diode $diode limit $limit levels $levels vsd $vsd margins $margins]
    }
    return [dict create current $current vdd $vdd sizes $plan rows $rows least $least]
}

# The least ladder margin over corners for each candidate diode size (W/L of
# the bias unit), as a dict of size and {margin corner device}.
proc husgen::model::ladder_candidates {model sizes vdd candidates corners} {
    set unit [dict get $sizes bias_unit]
    set ladder [husgen::sizes::ladder $sizes]
    set result [dict create]
    foreach size $candidates {
        lassign [parse_size $size $unit] parallel count
        dict set ladder diode_parallel $parallel
        dict set ladder diode_series $count
        dict set sizes ladder $ladder
        dict set result $size [dict get [ladder_window $model $sizes $vdd $corners] least]
    }
    return $result
}

# The current of a mirror output over its ideal value at corner, both sizes
# as W/L of unit. The reference carries current and the output is read at
# the reference's V_SG. Strings of different lengths do not scale as W/L.
proc husgen::model::mirror_ratio {model corner reference output current {unit pfet_unit}} {
    lassign [string_device $model $output $unit] device parallel
    set vsg [string_vsg $model $corner $reference $current $unit]
    set ideal [expr {$current * [size_ratio $output $unit] / [size_ratio $reference $unit]}]
    return [expr {$parallel * [current_at $model $corner $device $vsg] / $ideal}]
}

proc husgen::model::size_ratio {size unit} {
    lassign [parse_size $size $unit] parallel count
    return [expr {double($parallel) * [unit_value $unit w] / ($count * [unit_value $unit l])}]
}

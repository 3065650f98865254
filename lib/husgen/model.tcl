# ==============================================================================
# model.tcl    pfet_01v8_lvt sweeps, weak-inversion fits and curves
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

    # V_SD of the string sweeps (V), the vsd rule's among them
    variable drains  {0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.25 0.3 0.4}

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
    dict set rules reference     1e-9     ;# current of the V_SG table at 27 C (A)
    dict set rules search_steps  50       ;# bisection steps of the drain accessors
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
        if {![string is double -strict $l]} {
            error "husgen: L of '$l' is not a length in um"
        }
        if {$l < [rule l_min]} {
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

# One deck a corner: the gate sweeps every device at once, each drain on a
# source of its own so that each current can be read. The strings are then
# swept again at each other V_SD of drains, each sweep to a raw file of its own.
proc husgen::model::deck {corner devices library cells raw} {
    variable corners
    variable drains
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
    set strings {}
    set index 0
    dict for {device values} $devices {
        incr index
        if {[dict get $values kind] ne "pfet"} {
            lappend strings $index
        }
        lappend lines "* $device"
        lappend lines [format "Vd%d d%d 0 %g" $index $index [expr {-[rule vsd]}]]
        if {[dict get $values kind] eq "pfet"} {
            lappend lines [format "X%d d%d g 0 0 sky130_fd_pr__pfet_01v8_lvt w=%g l=%g" \
                $index $index [dict get $values w] [dict get $values l]]
        } else {
            lappend lines {*}[husgen::netlist::strings x$index [dict get $values series] 1 g 0 d$index 0 \
                [dict get $values unit]]
        }
        lappend vectors "i(vd$index)"
    }
    set sweep [format "dc Vgate %g %g %g" [expr {-[rule vsg_low]}] [expr {-[rule vsg_high]}] \
        [expr {-[rule vsg_step]}]]
    lappend lines "" ".control" "set num_threads=1" "set filetype=ascii" $sweep "write $raw $vectors"

    # strings at the other drain voltages
    if {[llength $strings]} {
        foreach vsd $drains {
            if {$vsd == [rule vsd]} {
                continue
            }
            foreach index $strings {
                lappend lines [format "alter vd%d dc=%g" $index [expr {-$vsd}]]
            }
            lappend lines $sweep "write [drain_raw $raw $vsd] [lmap index $strings {string cat i(vd$index)}]"
        }
    }
    lappend lines ".endc" "" ".end"
    return [join $lines \n]\n
}

# The raw file of the sweep at vsd beside the corner's raw file
# (model_tt_vsd050.raw at 0.05 V).
proc husgen::model::drain_raw {raw vsd} {
    return [format "%s_vsd%03d.raw" [file rootname $raw] [expr {int(round($vsd * 1000))}]]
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

# V_SG, rising, and the drain current of each of names at those points, read
# from a raw file of a corner's deck, as {vsg {device current ...}}. The
# drain source of a device is numbered by its place in devices.
proc husgen::model::read_sweep {raw devices names} {
    set vectors [read_raw $raw]
    if {![dict exists $vectors v(v-sweep)]} {
        error "husgen: $raw has no vector v(v-sweep)"
    }
    set vsg [lmap value [dict get $vectors v(v-sweep)] {expr {-$value}}]
    set order [lsort -real -indices $vsg]
    set vsg [lmap position $order {lindex $vsg $position}]
    set currents [dict create]
    set index 0
    dict for {device values} $devices {
        incr index
        if {$device ni $names} {
            continue
        }
        set name i(vd$index)
        if {![dict exists $vectors $name]} {
            error "husgen: $raw has no vector $name"
        }
        set column [dict get $vectors $name]
        dict set currents $device [lmap position $order {lindex $column $position}]
    }
    return [list $vsg $currents]
}

# The V_SG curve of each string of names from the raw file of one drain
# voltage, as a dict of device and curve.
proc husgen::model::drain_curves {raw devices names} {
    lassign [read_sweep $raw $devices $names] vsg currents
    set curves [dict create]
    dict for {device current} $currents {
        set pairs [curve $vsg $current]
        if {[llength $pairs] < 4} {
            error [format "husgen: %s: the current of %s gives no V_SG curve between %.3g and %.3g A" \
                $raw $device [rule curve_low] [rule curve_high]]
        }
        dict set curves $device $pairs
    }
    return $curves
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
    variable drains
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
    set drain [dict create]
    set strings [dict keys [dict filter $devices script {device values} \
        {expr {[dict get $values kind] ne "pfet"}}]]
    dict for {corner path} $runs {
        set raw [file rootname $path].raw
        set temp [lindex [dict get $corners $corner] 1]
        lassign [read_sweep $raw $devices [dict keys $devices]] vsg currents
        dict for {device current} $currents {
            if {[catch {fit $vsg $current [dict get $devices $device ratio] $temp} result]} {
                error "husgen: $device at $corner: $result"
            }
            dict set fits $corner $device $result
            dict set curves $corner $device [curve $vsg $current]
        }

        # strings at each drain voltage
        set sweeps [dict create]
        foreach vsd $drains {
            if {$vsd == [rule vsd]} {
                set read [dict filter [dict get $curves $corner] key {*}$strings]
            } else {
                set read [drain_curves [drain_raw $raw $vsd] $devices $strings]
            }
            dict for {device pairs} $read {
                dict lappend sweeps $device $vsd $pairs
            }
        }
        dict set drain $corner $sweeps
    }

    set model [dict create kit [dict get $settings -kit] vsd [rule vsd] \
        density [list [rule density_low] [rule density_high]] \
        corners [dict filter $corners script {name process} \
            {expr {$name in [dict get $settings -corners]}}] \
        devices $devices fits $fits curves $curves drain $drain]
    set written {}
    lappend written [write_model [file join $folder model.tcl] $model]
    lappend written [husgen::write_text [file join $folder model_table.txt] [table $model]]
    return $written
}

proc husgen::model::write_model {path model} {
    set lines [list "# model.tcl    pfet_01v8_lvt sweeps and fits" \
        "# Written by husgen model, do not edit by hand."]
    dict for {key value} $model {
        if {$key in {fits curves drain}} {
            lappend lines "$key \{"
            dict for {corner entries} $value {
                lappend lines "    $corner \{"
                dict for {device entry} $entries {
                    if {$key ne "drain"} {
                        lappend lines "        [list $device $entry]"
                        continue
                    }
                    lappend lines "        [list $device] \{"
                    foreach {vsd pairs} $entry {
                        lappend lines "            [list $vsd $pairs]"
                    }
                    lappend lines "        \}"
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
    foreach key {kit vsd corners devices fits curves drain} {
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
    return [bracket_pairs [dict get $model curves $corner $device] $current "$device at $corner"]
}

# The same for a curve given as pairs, named in errors by name.
proc husgen::model::bracket_pairs {pairs current name} {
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
    error [format "husgen: %.3g A is outside the curve of %s (%.3g to %.3g A)" \
        $current $name [lindex $pairs 0] [lindex $pairs end-1]]
}

# V_SG of device at current from the curve of corner, interpolated in ln I.
proc husgen::model::vsg_at {model corner device current} {
    if {![dict exists $model curves $corner $device]} {
        error "husgen: the model has no $device at $corner"
    }
    return [curve_vsg [dict get $model curves $corner $device] $current "$device at $corner"]
}

proc husgen::model::curve_vsg {pairs current name} {
    lassign [bracket_pairs $pairs $current $name] i0 v0 i1 v1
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
# Drain sweeps
# ------------------------------------------------------------------------------

# The sweeps of a string at corner as a flat list of V_SD and curve, rising
# in V_SD.
proc husgen::model::drain_sweeps {model corner device} {
    if {![dict exists $model corners $corner]} {
        error "husgen: the model has no corner $corner"
    }
    if {![dict exists $model drain $corner $device]} {
        error "husgen: the model has no drain sweeps of $device at $corner"
    }
    return [lsort -real -index 0 -stride 2 [dict get $model drain $corner $device]]
}

proc husgen::model::check_vsd {vsd} {
    if {![string is double -strict $vsd]} {
        error "husgen: V_SD of '$vsd' is not a voltage"
    }
}

proc husgen::model::check_current {current} {
    if {![string is double -strict $current] || $current <= 0} {
        error "husgen: a string current of '$current' is not a positive current"
    }
}

proc husgen::model::under_sweeps {device corner vsd lowest} {
    return [format "husgen: V_SD of %g V is under the lowest swept for %s at %s, %g V" \
        $vsd $device $corner $lowest]
}

# The two sweeps on either side of vsd, as {vsd curve vsd curve}.
proc husgen::model::drain_pair {model corner device vsd} {
    check_vsd $vsd
    set sweeps [drain_sweeps $model $corner $device]
    if {$vsd < [lindex $sweeps 0]} {
        error [under_sweeps $device $corner $vsd [lindex $sweeps 0]]
    }
    foreach {low lower} [lrange $sweeps 0 end-2] {high higher} [lrange $sweeps 2 end] {
        if {$vsd <= $high} {
            return [list $low $lower $high $higher]
        }
    }

    # Past the highest V_SD the string is deep in saturation and its gds is
    # small, so the highest sweep stands for every V_SD over it.
    return [concat [lrange $sweeps end-1 end] [lrange $sweeps end-1 end]]
}

# V_SG of device carrying current at V_SD vsd and corner: each neighbouring
# sweep read as vsg_at reads a curve, then linear in V_SD.
proc husgen::model::vsg_at_drain {model corner device current vsd} {
    check_current $current
    lassign [drain_pair $model $corner $device $vsd] low lower high higher
    set v0 [curve_vsg $lower $current "$device at $corner, V_SD $low V"]
    if {$high == $low} {
        return $v0
    }
    set v1 [curve_vsg $higher $current "$device at $corner, V_SD $high V"]
    return [expr {$v0 + ($v1 - $v0) * ($vsd - $low) / ($high - $low)}]
}

# gds/gm of device at current, vsd and corner, which is -dV_SG/dV_SD at
# fixed current. At a swept V_SD the difference spans the sweeps on both
# sides of it, between two sweeps it spans those two, and at the lowest and
# past the highest it takes the two end sweeps. Up to 0.2 V gds/gm falls by
# 40 % or more within 50 mV, so the sweeps there are 25 mV apart.
proc husgen::model::gds_ratio {model corner device current vsd} {
    check_current $current
    check_vsd $vsd
    set sweeps [drain_sweeps $model $corner $device]
    set voltages [lmap {value pairs} $sweeps {set value}]
    set last [expr {[llength $voltages] - 1}]
    if {$last < 1} {
        error "husgen: $device at $corner has a single drain sweep, so no gds"
    }
    if {$vsd < [lindex $voltages 0]} {
        error [under_sweeps $device $corner $vsd [lindex $voltages 0]]
    }
    set low [expr {$last - 1}]
    set high $last
    for {set index 0} {$index < $last} {incr index} {
        if {$vsd == [lindex $voltages $index]} {
            set low [expr {max($index - 1, 0)}]
            set high [expr {$index + 1}]
            break
        }
        if {$vsd < [lindex $voltages [expr {$index + 1}]]} {
            set low $index
            set high [expr {$index + 1}]
            break
        }
    }
    set v0 [curve_vsg [lindex $sweeps [expr {2 * $low + 1}]] $current \
        "$device at $corner, V_SD [lindex $voltages $low] V"]
    set v1 [curve_vsg [lindex $sweeps [expr {2 * $high + 1}]] $current \
        "$device at $corner, V_SD [lindex $voltages $high] V"]
    return [expr {-($v1 - $v0) / ([lindex $voltages $high] - [lindex $voltages $low])}]
}

# Current of device at V_SG vsg, vsd and corner, the inverse of vsg_at_drain,
# found by bisection in ln I over the currents of both neighbouring sweeps.
proc husgen::model::current_at_drain {model corner device vsg vsd} {
    lassign [drain_pair $model $corner $device $vsd] low lower high higher
    if {![string is double -strict $vsg]} {
        error "husgen: V_SG of '$vsg' is not a voltage"
    }
    set bottom [expr {max([lindex $lower 0], [lindex $higher 0])}]
    set top [expr {min([lindex $lower end-1], [lindex $higher end-1])}]
    set least [vsg_at_drain $model $corner $device $bottom $vsd]
    set most [vsg_at_drain $model $corner $device $top $vsd]
    if {$vsg < $least || $vsg > $most} {
        error [format "husgen: V_SG of %.4f V is outside the sweeps of %s at %s, V_SD %g V (%.4f to %.4f V)" \
            $vsg $device $corner $vsd $least $most]
    }
    set lower_ln [expr {log($bottom)}]
    set upper_ln [expr {log($top)}]
    for {set step 0} {$step < [rule search_steps]} {incr step} {
        set middle [expr {($lower_ln + $upper_ln) / 2}]
        set current [expr {min(max(exp($middle), $bottom), $top)}]
        if {[vsg_at_drain $model $corner $device $current $vsd] < $vsg} {
            set lower_ln $middle
        } else {
            set upper_ln $middle
        }
    }
    return [expr {min(max(exp(($lower_ln + $upper_ln) / 2), $bottom), $top)}]
}

# V_SG of device with its gate on its drain, carrying current at corner: the
# V_SD at which vsg_at_drain gives V_SG = V_SD, found by bisection.
proc husgen::model::diode_vsg {model corner device current} {
    check_current $current
    set sweeps [drain_sweeps $model $corner $device]
    set lowest [lindex $sweeps 0]
    set highest [lindex $sweeps end-1]
    set top [vsg_at_drain $model $corner $device $current $highest]
    if {$top >= $highest} {
        return $top
    }
    set bottom [vsg_at_drain $model $corner $device $current $lowest]
    if {$bottom < $lowest} {
        error [format "husgen: the diode of %s at %.3g A and %s sits under the lowest swept V_SD of %g V (V_SG %.4f V there)" \
            $device $current $corner $lowest $bottom]
    }
    set lower $lowest
    set upper $highest
    for {set step 0} {$step < [rule search_steps]} {incr step} {
        set middle [expr {($lower + $upper) / 2}]
        if {[vsg_at_drain $model $corner $device $current $middle] > $middle} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {($lower + $upper) / 2}]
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

# ==============================================================================
# layout.tcl    Magic tiling of the biquad section
# ==============================================================================

namespace eval husgen::layout {
    variable ports {INP INN OUTP OUTN VG VB PRE VDD VSS}

    # Unit pfet, in its own coordinates (um)
    variable pfet {}
    dict set pfet width         5.46     ;# n-well, so units of one well abut
    dict set pfet left          -0.65
    dict set pfet low           -1.14
    dict set pfet high          2.14
    dict set pfet source_x      1.435    ;# via1 centres on the metal1 of each port
    dict set pfet drain_x       2.725
    dict set pfet tap_x         -0.385
    dict set pfet gate_x        2.08
    dict set pfet sd_y          0.43
    dict set pfet tap_y         -0.37
    dict set pfet gate_y        1.325
    dict set pfet bulk          W

    # Mirror unit, the unit pfet with an 8 um gate (um)
    variable mirror $pfet
    dict set mirror width       12.46
    dict set mirror drain_x     9.725
    dict set mirror gate_x      5.58

    # Precharge switch, nfet_01v8 with no dummies (um)
    variable switch {}
    dict set switch width       2.52     ;# p-tap ring
    dict set switch left        -0.47
    dict set switch low         -0.60
    dict set switch high        1.38
    dict set switch source_x    0.145
    dict set switch drain_x     1.435
    dict set switch tap_x       -0.385
    dict set switch gate_x      0.79
    dict set switch sd_y        0.21
    dict set switch tap_y       0.21
    dict set switch gate_y      0.745
    dict set switch bulk        B

    variable geometry [dict create pfet_unit $pfet mirror_unit $mirror precharge_switch $switch]

    # Unit MiM, in its own coordinates (um)
    variable mim {}
    dict set mim left          -5.93    ;# metal3 of the bottom plate
    dict set mim right         5.93
    dict set mim low           -5.20
    dict set mim high          5.20
    dict set mim top_x         0.00     ;# metal4 stubs leave the plates downwards
    dict set mim top_y         -4.805
    dict set mim bottom_x      5.67
    dict set mim bottom_y      -5.14

    # Wiring (um)
    variable rules {}
    dict set rules well_gap      1.40     ;# n-wells of two nets, 1.27 minimum
    dict set rules mim_gap       1.20     ;# bottom plate to the next capacitor, capm.11
    dict set rules ring_gap      0.40     ;# p-tap rings of two switches, 0.27 minimum
    dict set rules via1          0.26
    dict set rules via2          0.28
    dict set rules via3          0.32
    dict set rules stub_m2       0.30
    dict set rules stub_m4       0.40
    dict set rules track         0.46     ;# metal3 channel track
    dict set rules track_pitch   0.80
    dict set rules track_end     0.30     ;# track past its last via
    dict set rules margin_pfet   0.35     ;# channel edge to an n-well
    dict set rules margin_nfet   0.35     ;# channel edge to a p-tap ring
    dict set rules margin_mim    1.20     ;# channel edge to a bottom plate, capm.11
    dict set rules channel_min   1.40
    dict set rules bus           0.40     ;# metal2 side bus
    dict set rules bus_pitch     1.00
    dict set rules bus_clearance 1.50
}

proc husgen::layout::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc husgen::layout::um {value} {
    return [format %.3fum [grid $value]]
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# A and B in an order whose centroids coincide, count of each.
proc husgen::layout::centroid_order {count what} {
    if {$count % 2} {
        error "husgen: layout: $what needs an even count per half for a common centroid, not $count"
    }
    set order {}
    for {set i 0} {$i < $count / 2} {incr i} {
        lappend order A B B A
    }
    return $order
}

# Unit pfet ports of string position in a string of series units.
proc husgen::layout::string_nets {prefix string position series source drain gate well} {
    set from [expr {$position == 0 ? $source : "${prefix}_${string}_$position"}]
    set to [expr {$position == $series - 1 ? $drain : "${prefix}_${string}_[expr {$position + 1}]"}]
    return [dict create S $from D $to G $gate W $well]
}

proc husgen::layout::unit_width {cell} {
    variable geometry
    return [dict get $geometry $cell width]
}

# MB strings of the bias cell, A and B strings in a common-centroid order.
# Every MB well is on VDD, so the strings of one row abut. The strings share
# one row, or take a row each, whichever comes nearer to width.
proc husgen::layout::mb_rows {values cell width} {
    set series [dict get $values mb_series]
    set parallel [dict get $values mb_parallel]
    set pitch [unit_width $cell]
    set order [centroid_order $parallel "MB strings"]
    set single [expr {$series * $pitch}]
    set shared [expr {abs([llength $order] * $single - $width) <= abs($single - $width)}]
    set halves {A {mbp spp} B {mbn spn}}
    set rows {}
    set units {}
    set next {A 0 B 0}
    foreach half $order {
        lassign [dict get $halves $half] prefix sp
        set string [dict get $next $half]
        dict incr next $half
        for {set position 0} {$position < $series} {incr position} {
            lappend units [dict create x [expr {[llength $units] * $pitch}] \
                nets [string_nets $prefix $string $position $series VDD $sp VB VDD] \
                device mb half $half]
        }
        if {!$shared} {
            lappend rows [dict create kind pfet cell $cell units $units]
            set units {}
        }
    }
    if {$shared} {
        lappend rows [dict create kind pfet cell $cell units $units]
    }
    return $rows
}

# One row of the units of a pair, A and B units in a common-centroid order,
# with a gap wherever the well changes net.
proc husgen::layout::pair_row {values device halves} {
    variable rules
    set series [dict get $values ${device}_series]
    set count [expr {$series * [dict get $values ${device}_parallel]}]
    set units {}
    set next {A 0 B 0}
    set x 0.0
    set previous ""
    foreach half [centroid_order $count "[string toupper $device] units"] {
        lassign [dict get $halves $half] prefix source drain gate well
        set index [dict get $next $half]
        dict incr next $half
        if {$previous ne ""} {
            set x [expr {$x + [unit_width pfet_unit]}]
            if {$previous ne $half} {
                set x [expr {$x + [dict get $rules well_gap]}]
            }
        }
        lappend units [dict create x $x nets [string_nets $prefix [expr {$index / $series}] \
            [expr {$index % $series}] $series $source $drain $gate $well] \
            device $device half $half]
        set previous $half
    }
    return [dict create kind pfet cell pfet_unit units $units]
}

# The precharge switches of the netlist writer's table side by side, each
# across one floating capacitor. Magic refuses tap contacts that abut between
# subcells, so the rings are kept apart.
proc husgen::layout::switch_row {} {
    variable rules
    set units {}
    set x 0.0
    foreach {device nets} $husgen::netlist::switches {
        lassign $nets drain source gate bulk
        lappend units [dict create x $x nets [dict create D $drain G $gate S $source B $bulk] \
            device $device half {}]
        set x [expr {$x + [unit_width precharge_switch] + [dict get $rules ring_gap]}]
    }
    return [dict create kind nfet cell precharge_switch units $units]
}

# MiM units on a grid near the width of the widest pfet row, each floating capacitor's
# halves on slots that mirror through the centre of the grid. Returns the rows
# and the number of columns.
proc husgen::layout::mim_rows {values width} {
    variable mim
    variable rules
    set pitch [expr {[dict get $mim right] - [dict get $mim left] + [dict get $rules mim_gap]}]
    set c1 [expr {[dict get $values c1_units] / 2}]
    set c2 [expr {[dict get $values c2_units] / 2}]
    set total [expr {2 * ($c1 + $c2)}]

    # columns near the width, fewest empty slots
    set ideal [expr {max(1.0, $width / $pitch)}]
    set best {}
    foreach columns [list [expr {int($ideal)}] [expr {int($ideal) + 1}]] {
        if {$columns < 1} continue
        set rows [expr {($total + $columns - 1) / $columns}]
        set empty [expr {$rows * $columns - $total}]
        set score [list $empty [expr {abs($columns - $ideal)}]]
        if {$best eq "" || [lindex $score 0] < [lindex $best 0] ||
            ([lindex $score 0] == [lindex $best 0] && [lindex $score 1] < [lindex $best 1])} {
            set best [list {*}$score $columns $rows]
        }
    }
    lassign $best - - columns rows
    set slots [expr {$rows * $columns}]

    # slot pairs through the centre, nearest first
    set pairs {}
    for {set slot 0} {$slot < $slots / 2} {incr slot} {
        set row [expr {$slot / $columns}]
        set column [expr {$slot % $columns}]
        set distance [expr {hypot($row - ($rows - 1) / 2.0, $column - ($columns - 1) / 2.0)}]
        lappend pairs [list $distance $slot [expr {$slots - 1 - $slot}]]
    }
    set pairs [lsort -real -index 0 $pairs]

    # C2 nearest the centre, then C1 alternating between its halves
    set kinds {}
    foreach {name count} [list c2 $c2 c1 $c1] {
        for {set i 0} {$i < $count / 2} {incr i} {
            lappend kinds [list ${name}a ${name}a] [list ${name}b ${name}b]
        }
        if {$count % 2} {
            lappend kinds [list ${name}a ${name}b]
        }
    }
    set fill [dict create]
    foreach pair $pairs kind $kinds {
        if {$kind eq ""} break
        dict set fill [lindex $pair 1] [lindex $kind 0]
        dict set fill [lindex $pair 2] [lindex $kind 1]
    }
    if {[dict size $fill] != $total} {
        error "husgen: layout: [dict size $fill] MiM slots filled where $total units are needed"
    }

    set plates {c1a {spp spn} c1b {spn spp} c2a {OUTP OUTN} c2b {OUTN OUTP}}
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set units {}
        for {set column 0} {$column < $columns} {incr column} {
            set slot [expr {$row * $columns + $column}]
            if {![dict exists $fill $slot]} continue
            set kind [dict get $fill $slot]
            lassign [dict get $plates $kind] top bottom
            lappend units [dict create x [expr {$column * $pitch - [dict get $mim left]}] \
                nets [dict create TOP $top BOT $bottom] \
                device [string range $kind 0 1] half [string toupper [string index $kind 2]]]
        }
        lappend result [dict create kind mim cell mim_unit units $units]
    }
    return [list $result $columns]
}

# Moves every unit of rows by shift in x.
proc husgen::layout::shift {rows shift} {
    return [lmap row $rows {
        dict set row units [lmap unit [dict get $row units] {
            dict set unit x [expr {[dict get $unit x] + $shift}]
        }]
        set row
    }]
}

# Width of a row of transistor units from the left edge of its first unit.
proc husgen::layout::row_width {row} {
    set units [dict get $row units]
    return [expr {[dict get [lindex $units end] x] - [dict get [lindex $units 0] x]
        + [unit_width [dict get $row cell]]}]
}

# Every row of section values, bottom first: precharge switches, MB strings
# of the bias cell, M2, M1, capacitors. The pfet rows and the capacitor grid
# are centred on the widest row.
proc husgen::layout::rows {values bias} {
    variable pfet
    variable switch
    variable mim
    variable rules
    set pairs {}
    foreach {device halves} {
        m2 {A {m2p OUTP VSS VG OUTP} B {m2n OUTN VSS VG OUTN}}
        m1 {A {m1p spp OUTP INP spp} B {m1n spn OUTN INN spn}}
    } {
        lappend pairs [pair_row $values $device $halves]
    }
    set widest [tcl::mathfunc::max {*}[lmap row $pairs {row_width $row}]]
    set rows [concat [mb_rows $values $bias $widest] $pairs]
    set width [tcl::mathfunc::max {*}[lmap row $rows {row_width $row}]]
    set centred [lmap row $rows {
        lindex [shift [list $row] [expr {($width - [row_width $row]) / 2.0}]] 0
    }]

    # The switches sit at the left edge, next to the buses, because their
    # tracks then stay short. Centred, the OUTP and OUTN tracks added about
    # 7 fF across C2 and lowered f0 by 1.5 %.
    set switches [switch_row]
    set offset [expr {[dict get $pfet left] - [dict get $switch left]}]
    set centred [linsert $centred 0 [lindex [shift [list $switches] $offset] 0]]

    lassign [mim_rows $values $width] grid_rows columns
    set pitch [expr {[dict get $mim right] - [dict get $mim left] + [dict get $rules mim_gap]}]
    set span [expr {$columns * $pitch - [dict get $rules mim_gap]}]
    set centre [expr {[dict get $pfet left] + $width / 2.0}]
    lappend centred {*}[shift $grid_rows [expr {$centre - $span / 2.0}]]
    return $centred
}

# ------------------------------------------------------------------------------
# Pins and channels
# ------------------------------------------------------------------------------

# Pins of one row as {net x y direction layer}, and joins inside the row as
# {x1 x2 y}, a metal2 bar with a via1 at each end. Adjacent units whose drain
# and source share a net of their own are joined, as are adjacent gates of one
# net. Abutting wells of one net share a single pin.
proc husgen::layout::row_pins {row} {
    variable geometry
    variable mim
    set pins {}
    set joins {}
    set units [dict get $row units]
    if {[dict get $row kind] eq "mim"} {
        foreach unit $units {
            set x [dict get $unit x]
            lappend pins [list [dict get $unit nets TOP] [expr {$x + [dict get $mim top_x]}] \
                [dict get $mim top_y] down m4]
            lappend pins [list [dict get $unit nets BOT] [expr {$x + [dict get $mim bottom_x]}] \
                [dict get $mim bottom_y] down m4]
        }
        return [list $pins $joins]
    }
    set shape [dict get $geometry [dict get $row cell]]

    # nets met once more than in a plain series join
    set uses [dict create]
    foreach unit $units {
        foreach port {S D} {
            dict lappend uses [dict get $unit nets $port] $port
        }
    }
    set count [llength $units]
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $units $i]
        set x [dict get $unit x]
        set nets [dict get $unit nets]
        set left [expr {$i > 0 ? [lindex $units [expr {$i - 1}]] : ""}]
        set right [expr {$i < $count - 1 ? [lindex $units [expr {$i + 1}]] : ""}]
        set abut_left [expr {$left ne "" && abs($x - [dict get $left x] - [dict get $shape width]) < 1e-6}]
        set abut_right [expr {$right ne "" && abs([dict get $right x] - $x - [dict get $shape width]) < 1e-6}]

        # drain to the next source inside the row
        set drain [dict get $nets D]
        if {$abut_right && [dict get $right nets S] eq $drain && [llength [dict get $uses $drain]] == 2} {
            lappend joins [list [expr {$x + [dict get $shape drain_x]}] \
                [expr {[dict get $right x] + [dict get $shape source_x]}] [dict get $shape sd_y]]
        } else {
            lappend pins [list $drain [expr {$x + [dict get $shape drain_x]}] [dict get $shape sd_y] down m2]
        }
        set source [dict get $nets S]
        if {!($abut_left && [dict get $left nets D] eq $source && [llength [dict get $uses $source]] == 2)} {
            lappend pins [list $source [expr {$x + [dict get $shape source_x]}] [dict get $shape sd_y] down m2]
        }

        # one pin per run of joined gates or abutting wells and rings
        set bulk [dict get $shape bulk]
        foreach {port key y direction} [list G gate_x gate_y up $bulk tap_x tap_y down] {
            set net [dict get $nets $port]
            if {$abut_left && [dict get $left nets $port] eq $net} {
                if {$port eq "G"} {
                    lappend joins [list [expr {[dict get $left x] + [dict get $shape gate_x]}] \
                        [expr {$x + [dict get $shape gate_x]}] [dict get $shape gate_y]]
                }
                continue
            }
            lappend pins [list $net [expr {$x + [dict get $shape $key]}] [dict get $shape $y] $direction m2]
        }
    }
    return [list $pins $joins]
}

# Stacks the rows over their channels and routes every pin to a metal3 track
# of its net. Channel k lies under row k and holds the pins that row k sends
# down at its top and the pins that row k - 1 sends up at its bottom, so stubs
# from the two sides never meet. Nets that are ports or need more than one
# track get a metal2 bus left of the rows.
proc husgen::layout::plan {values bias} {
    variable pfet
    variable switch
    variable geometry
    variable mim
    variable rules
    variable ports
    set rows [rows $values $bias]
    set count [llength $rows]

    # pins by channel
    set channels [lrepeat [expr {$count + 1}] {}]
    set joins {}
    for {set k 0} {$k < $count} {incr k} {
        lassign [row_pins [lindex $rows $k]] pins row_joins
        foreach pin $pins {
            set channel [expr {[lindex $pin 3] eq "down" ? $k : $k + 1}]
            lset channels $channel [linsert [lindex $channels $channel] end [linsert $pin end $k]]
        }
        lappend joins [list $k $row_joins]
    }

    # tracks, lower group first
    set tracks {}
    set track_count [dict create]
    for {set k 0} {$k <= $count} {incr k} {
        set keys {}
        foreach group {up down} {
            set nets [lsort -unique [lmap pin [lindex $channels $k] {
                expr {[lindex $pin 3] eq $group ? [lindex $pin 0] : [continue]}
            }]]
            foreach net $nets {
                lappend keys [list $group $net]
                dict incr track_count $net
            }
        }
        lappend tracks $keys
    }
    set bused [lsort -unique [concat $ports [lmap {net number} $track_count {
        expr {$number > 1 ? $net : [continue]}
    }]]]
    set bused [concat $ports [lmap net $bused {expr {$net in $ports ? [continue] : $net}}]]

    # heights
    set extents [dict create \
        pfet [list [dict get $pfet low] [dict get $pfet high] [dict get $rules margin_pfet]] \
        nfet [list [dict get $switch low] [dict get $switch high] [dict get $rules margin_nfet]] \
        mim  [list [dict get $mim low] [dict get $mim high] [dict get $rules margin_mim]]]
    # Capacitor rows get one pitch, so slots that mirror through the centre
    # of the grid also mirror in place.
    set mim_tracks 0
    for {set k 0} {$k < $count} {incr k} {
        if {[dict get [lindex $rows $k] kind] eq "mim"} {
            set mim_tracks [expr {max($mim_tracks, [llength [lindex $tracks $k]])}]
        }
    }

    set cursor 0.0
    set placed {}
    set track_y {}
    for {set k 0} {$k <= $count} {incr k} {
        set keys [lindex $tracks $k]
        set slots [llength $keys]
        if {$k < $count && [dict get [lindex $rows $k] kind] eq "mim"} {
            set slots $mim_tracks
        }
        set below [expr {$k == 0 ? [dict get $rules margin_pfet] :
            [lindex [dict get $extents [dict get [lindex $rows [expr {$k - 1}]] kind]] 2]}]
        set above [expr {$k == $count ? [dict get $rules margin_pfet] :
            [lindex [dict get $extents [dict get [lindex $rows $k] kind]] 2]}]
        set ys {}
        foreach key $keys {
            lappend ys [grid [expr {$cursor + $below + [dict get $rules track_pitch] * ([llength $ys] + 0.5)}]]
        }
        lappend track_y $ys
        if {$k == $count} break
        set height [expr {max([dict get $rules channel_min],
            $below + $above + $slots * [dict get $rules track_pitch])}]
        set kind [dict get [lindex $rows $k] kind]
        lassign [dict get $extents $kind] low high
        set y [grid [expr {$cursor + $height - $low}]]
        set row [lindex $rows $k]
        dict set row y $y
        lappend placed $row
        set cursor [expr {$y + $high}]
    }

    # buses
    set left 0.0
    foreach row $placed {
        set first [lindex [dict get $row units] 0]
        set edge [expr {[dict get $row kind] eq "mim" ? 0.0 :
            [dict get $geometry [dict get $row cell] left]}]
        set left [expr {min($left, [dict get $first x] + $edge)}]
    }
    set bus_x [dict create]
    set i 0
    foreach net $bused {
        dict set bus_x $net [grid [expr {$left - [dict get $rules bus_clearance] - $i * [dict get $rules bus_pitch]}]]
        incr i
    }

    # absolute pins with their track, and track extents
    set routed {}
    set spans [dict create]
    for {set k 0} {$k <= $count} {incr k} {
        foreach pin [lindex $channels $k] {
            lassign $pin net x y direction layer row_index
            set index [lsearch -exact [lindex $tracks $k] [list $direction $net]]
            set ty [lindex $track_y $k $index]
            set py [expr {[dict get [lindex $placed $row_index] y] + $y}]
            lappend routed [list $net [grid $x] [grid $py] $layer $ty]
            dict lappend spans [list $k $index] $x
        }
    }
    set track_list {}
    for {set k 0} {$k <= $count} {incr k} {
        foreach key [lindex $tracks $k] ty [lindex $track_y $k] index [iota [llength [lindex $tracks $k]]] {
            set net [lindex $key 1]
            set xs [dict get $spans [list $k $index]]
            if {[dict exists $bus_x $net]} {
                lappend xs [dict get $bus_x $net]
            }
            lappend track_list [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty]
        }
    }

    set absolute_joins {}
    foreach entry $joins {
        lassign $entry k row_joins
        set y0 [dict get [lindex $placed $k] y]
        foreach join $row_joins {
            lassign $join x1 x2 y
            lappend absolute_joins [list [grid $x1] [grid $x2] [grid [expr {$y0 + $y}]]]
        }
    }
    return [dict create rows $placed pins $routed tracks $track_list buses $bus_x \
        joins $absolute_joins]
}

proc husgen::layout::iota {count} {
    set list {}
    for {set i 0} {$i < $count} {incr i} {
        lappend list $i
    }
    return $list
}

# ------------------------------------------------------------------------------
# Magic script
# ------------------------------------------------------------------------------

proc husgen::layout::rect {layer x1 y1 x2 y2} {
    return "box [um $x1] [um $y1] [um $x2] [um $y2]\npaint $layer"
}

proc husgen::layout::via {kind x y} {
    variable rules
    set half [expr {[dict get $rules $kind] / 2.0}]
    return "box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]\nsky130::${kind}_draw"
}

# The Magic Tcl that draws section index into cell name, saves it and writes
# its GDS.
proc husgen::layout::script {sizes index cells} {
    variable rules
    variable ports
    set values [husgen::sizes::section $sizes $index]
    if {[catch {plan $values [dict get $sizes bias_unit]} plan]} {
        regsub {^husgen: layout: } $plan {} plan
        error "husgen: [dict get $sizes file]: section$index: $plan"
    }
    set name section$index
    set lines [list "# $name.tcl    Magic tiling of biquad section $index" \
        "# Written by husgen layout from [file tail [dict get $sizes file]], do not edit by hand." \
        "" "addpath [file normalize $cells]" "load $name -silent" "select top cell" "erase *" ""]

    lappend lines "# units"
    foreach row [dict get $plan rows] {
        set cell [dict get $row cell]
        foreach unit [dict get $row units] {
            lappend lines "getcell $cell child 0 0 parent [um [dict get $unit x]] [um [dict get $row y]]"
        }
    }

    lappend lines "" "# joins inside rows"
    set half_via [expr {[dict get $rules via1] / 2.0}]
    foreach join [dict get $plan joins] {
        lassign $join x1 x2 y
        lappend lines [via via1 $x1 $y] [via via1 $x2 $y]
        lappend lines [rect metal2 [expr {$x1 - $half_via}] [expr {$y - $half_via - 0.05}] \
            [expr {$x2 + $half_via}] [expr {$y + $half_via + 0.05}]]
    }

    lappend lines "" "# stubs to the channel tracks"
    foreach pin [dict get $plan pins] {
        lassign $pin net x y layer ty
        if {$layer eq "m2"} {
            set half [expr {[dict get $rules stub_m2] / 2.0}]
            lappend lines [via via1 $x $y]
            lappend lines [rect metal2 [expr {$x - $half}] [expr {min($y, $ty)}] \
                [expr {$x + $half}] [expr {max($y, $ty)}]]
            lappend lines [via via2 $x $ty]
        } else {
            set half [expr {[dict get $rules stub_m4] / 2.0}]
            lappend lines [rect metal4 [expr {$x - $half}] [expr {$ty - [dict get $rules via3] / 2.0}] \
                [expr {$x + $half}] [expr {$y + 0.2}]]
            lappend lines [via via3 $x $ty]
        }
    }

    lappend lines "" "# channel tracks"
    set half [expr {[dict get $rules track] / 2.0}]
    set end [dict get $rules track_end]
    foreach track [dict get $plan tracks] {
        lassign $track net x1 x2 y
        lappend lines [rect metal3 [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]]
    }

    lappend lines "" "# side buses"
    set half [expr {[dict get $rules bus] / 2.0}]
    set tops [dict create]
    dict for {net x} [dict get $plan buses] {
        set ys [lmap track [dict get $plan tracks] {
            expr {[lindex $track 0] eq $net ? [lindex $track 3] : [continue]}
        }]
        if {[llength $ys]} {
            set low [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        } else {
            # A port that no unit uses still gets a labelled piece of its bus,
            # so the layout keeps every port of the netlist.
            set low 0.0
            set high 0.8
        }
        lappend lines [rect metal2 [expr {$x - $half}] $low [expr {$x + $half}] $high]
        foreach y $ys {
            lappend lines [via via2 $x $y]
        }
        dict set tops $net [list $x $high]
    }

    lappend lines "" "# ports"
    set number 1
    foreach port $ports {
        lassign [dict get $tops $port] x high
        lappend lines "box [um [expr {$x - $half}]] [um [expr {$high - 0.8}]] [um [expr {$x + $half}]] [um $high]"
        lappend lines "label $port center metal2" "port make $number" "port $port class inout"
        incr number
    }

    lappend lines "" "# check and save" \
        "select top cell" \
        "property GENERATOR \"lib/husgen/layout.tcl from [file tail [dict get $sizes file]], do not edit by hand\"" \
        "drc check" "drc catchup" \
        "set errors \[drc listall count total\]" \
        "if {\$errors != 0} {" \
        "    foreach {why boxes} \[drc listall why\] {puts stderr \"layout: $name: \$why\"}" \
        "    puts stderr \"layout: $name has \$errors Magic DRC errors\"" \
        "    exit 1" \
        "}" \
        "save $name" \
        "gds write $name.gds" \
        "quit -noprompt"
    return [join $lines \n]\n
}

# Writes folder/sectionN.tcl, runs it in Magic, and returns the paths written.
proc husgen::layout::write {sizes index folder} {
    set name section$index
    set text [script $sizes $index [file join $husgen::root cells]]
    set path [husgen::write_text [file join $folder $name.tcl] $text]
    foreach old [list $name.mag $name.gds] {
        file delete [file join $folder $old]
    }
    husgen::magic $folder $path
    set written [list $path]
    foreach made [list $name.mag $name.gds] {
        set file [file join $folder $made]
        if {![file exists $file]} {
            error "husgen: Magic wrote no $file"
        }
        lappend written $file
    }
    return $written
}

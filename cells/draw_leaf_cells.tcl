# ==============================================================================
# draw_leaf_cells.tcl    Magic script that draws the husgen leaf cells
# ==============================================================================
#
# Run in the folder that is to receive pfet_unit.mag, mirror_unit.mag,
# mim_unit.mag, nfet_unit.mag and precharge_switch.mag:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#       PATH/draw_leaf_cells.tcl

# ------------------------------------------------------------------------------
# Transistor dimensions (um)
# ------------------------------------------------------------------------------

set unit_w          1.00    ;# channel width
set switch_w        0.42    ;# precharge switch, nfet_01v8 minimum
set unit_l          1.00    ;# channel length, dummies too
set mirror_l        8.00    ;# channel length of the mirror unit
set contact_region  0.29    ;# diffusion between gates, licon 0.17 plus 0.06 each side
set licon           0.17
set licon_margin    0.06
set li_end          0.08    ;# li past a licon on one side
set gate_contact_y  0.24    ;# poly licon to diffusion, 0.235 minimum
set poly_surround   0.08
set ring_clearance  0.30    ;# poly, li and diffusion to the tap ring
set ring_width      0.17
set ring_inset      0.31    ;# first tap licon from the ring's inner corner
set well_surround   0.18
set mcon_m1_side    0.03
set mcon_m1_end     0.06

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc finish {cell} {
    select top cell
    property GENERATOR "cells/draw_leaf_cells.tcl, do not edit by hand"
    drc check
    drc catchup
    set errors [drc listall count total]
    if {$errors != 0} {
        puts stderr "draw_leaf_cells: $cell has $errors Magic DRC errors"
        exit 1
    }
    save $cell
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name center $layer
    port make $index
    port $name class inout
}

# ------------------------------------------------------------------------------
# Layers of each device kind
# ------------------------------------------------------------------------------

# The pfet sits in its own n-well inside an n-tap ring, the nfet in the
# substrate inside a p-tap ring.
set kinds {
    p {diff pdiff contact pdiffc gate pmoslvt tap nsubdiff tapcont nsubdiffcont well nwell  bulk W}
    n {diff ndiff contact ndiffc gate nmos    tap psubdiff tapcont psubdiffcont well {}     bulk B}
}

# ------------------------------------------------------------------------------
# One transistor with an optional dummy finger each side, in a tap ring
# ------------------------------------------------------------------------------

# A dummy length of 0 draws the bare device, with its source and drain
# contacts at the diffusion ends.
proc draw_fet {cell kind w gate_l dummy_l} {
    global kinds contact_region licon licon_margin li_end gate_contact_y \
        poly_surround ring_clearance ring_width ring_inset well_surround \
        mcon_m1_side mcon_m1_end
    set layers [dict get $kinds $kind]
    foreach key {diff contact gate tap tapcont well bulk} {
        set $key [dict get $layers $key]
    }

    load $cell
    select top cell
    erase *

    set l   $gate_l
    set c   $contact_region
    set lic $licon
    set m   $licon_margin
    set dummies [expr {$dummy_l > 0}]

    # diffusion: outer contact, dummy, source, gate, drain, dummy, outer contact
    if {$dummies} {
        set x_dummy_left  $c
        set x_source      [expr {$x_dummy_left + $dummy_l}]
    } else {
        set x_source      0
    }
    set x_gate        [expr {$x_source + $c}]
    set x_drain       [expr {$x_gate + $l}]
    set x_dummy_right [expr {$x_drain + $c}]
    if {$dummies} {
        set x_outer_right [expr {$x_dummy_right + $dummy_l}]
        set x_end         [expr {$x_outer_right + $c}]
        set contacts      [list 0 $x_source $x_drain $x_outer_right]
    } else {
        set x_end         $x_dummy_right
        set contacts      [list $x_source $x_drain]
    }

    rect $diff 0 0 $x_end $w
    foreach x $contacts {
        rect $contact [expr {$x + $m}] $m [expr {$x + $m + $lic}] [expr {$w - $m}]
        rect li [expr {$x + $m}] [expr {$w - $m}] [expr {$x + $m + $lic}] [expr {$w - $m + $li_end}]
    }

    # gates
    set y_pad_low  [expr {-$gate_contact_y - $lic}]
    set y_pad_high [expr {$w + $gate_contact_y + $lic}]
    set y_poly_high [expr {$y_pad_high + $poly_surround}]
    set endcap 0.13
    set y_poly_low [expr {$dummies ? $y_pad_low - $poly_surround : -$endcap}]

    if {$dummies} {
        foreach x [list $x_dummy_left $x_dummy_right] {
            rect poly $x $y_poly_low [expr {$x + $dummy_l}] [expr {$w + $endcap}]
            rect $gate $x 0 [expr {$x + $dummy_l}] $w
            rect polycont [expr {$x + $poly_surround}] $y_pad_low \
                [expr {$x + $dummy_l - $poly_surround}] [expr {-$gate_contact_y}]
        }
    }
    rect poly $x_gate -$endcap [expr {$x_gate + $l}] $y_poly_high
    rect $gate $x_gate 0 [expr {$x_gate + $l}] $w
    rect polycont [expr {$x_gate + $poly_surround}] [expr {$w + $gate_contact_y}] \
        [expr {$x_gate + $l - $poly_surround}] $y_pad_high
    rect li $x_gate [expr {$w + $gate_contact_y}] [expr {$x_gate + $l}] $y_pad_high

    # dummies tied to their neighbour, so each is shorted
    if {$dummies} {
        foreach {x_outer x_inner} [list 0 $x_source $x_outer_right $x_drain] {
            set a [expr {min($x_outer, $x_inner)}]
            set b [expr {max($x_outer, $x_inner)}]
            rect li [expr {$a + $m}] $y_pad_low [expr {$a + $m + $lic}] $m
            rect li [expr {$b + $m}] $y_pad_low [expr {$b + $m + $lic}] $m
            rect li [expr {$a + $m}] $y_pad_low [expr {$b + $m + $lic}] [expr {-$gate_contact_y}]
        }
    } else {
        # Without the dummy ties below them the contacts need li past their
        # lower ends too (li.5).
        foreach x $contacts {
            rect li [expr {$x + $m}] [expr {$m - $li_end}] [expr {$x + $m + $lic}] $m
        }
    }

    # source, drain and gate on metal1
    foreach {name x} [list S $x_source D $x_drain] {
        set x1 [expr {$x + $m}]
        set x2 [expr {$x1 + $lic}]
        rect viali $x1 $m $x2 [expr {$w - $m}]
        rect m1 [expr {$x1 - $mcon_m1_side}] [expr {$m - $mcon_m1_end}] \
            [expr {$x2 + $mcon_m1_side}] [expr {$w - $m + $mcon_m1_end}]
    }
    set gx1 [expr {$x_gate + $poly_surround}]
    set gx2 [expr {$x_gate + $l - $poly_surround}]
    set gy1 [expr {$w + $gate_contact_y}]
    rect viali $gx1 $gy1 $gx2 $y_pad_high
    rect m1 [expr {$gx1 - $mcon_m1_end}] [expr {$gy1 - $mcon_m1_side}] \
        [expr {$gx2 + $mcon_m1_end}] [expr {$y_pad_high + $mcon_m1_side}]

    # tap ring, contacts on every side
    set rx1 [expr {-$ring_clearance}]
    set rx2 [expr {$x_end + $ring_clearance}]
    set ry1 [expr {$y_poly_low - $ring_clearance}]
    set ry2 [expr {$y_poly_high + $ring_clearance}]
    set t   $ring_width
    set i   $ring_inset

    foreach {x1 y1 x2 y2} [list \
            [expr {$rx1 - $t}] [expr {$ry1 - $t}] [expr {$rx2 + $t}] $ry1 \
            [expr {$rx1 - $t}] $ry2 [expr {$rx2 + $t}] [expr {$ry2 + $t}] \
            [expr {$rx1 - $t}] $ry1 $rx1 $ry2 \
            $rx2 $ry1 [expr {$rx2 + $t}] $ry2] {
        rect $tap $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
    }
    rect $tapcont [expr {$rx1 + $i}] [expr {$ry1 - $t}] [expr {$rx2 - $i}] $ry1
    rect $tapcont [expr {$rx1 + $i}] $ry2 [expr {$rx2 - $i}] [expr {$ry2 + $t}]
    rect $tapcont [expr {$rx1 - $t}] [expr {$ry1 + $i}] $rx1 [expr {$ry2 - $i}]
    rect $tapcont $rx2 [expr {$ry1 + $i}] [expr {$rx2 + $t}] [expr {$ry2 - $i}]

    # bulk port on the left side of the ring
    rect viali [expr {$rx1 - $t}] [expr {$ry1 + $i}] $rx1 [expr {$ry2 - $i}]
    rect m1 [expr {$rx1 - $t - $mcon_m1_side}] [expr {$ry1 + $i - $mcon_m1_end}] \
        [expr {$rx1 + $mcon_m1_side}] [expr {$ry2 - $i + $mcon_m1_end}]

    if {$well ne ""} {
        set s $well_surround
        rect $well [expr {$rx1 - $t - $s}] [expr {$ry1 - $t - $s}] \
            [expr {$rx2 + $t + $s}] [expr {$ry2 + $t + $s}]
    }

    # ports
    set sx [expr {$x_source + $m}]
    set dx [expr {$x_drain + $m}]
    port_label D metal1 $dx $m [expr {$dx + $lic}] [expr {$w - $m}] 1
    port_label G metal1 $gx1 $gy1 $gx2 $y_pad_high 2
    port_label S metal1 $sx $m [expr {$sx + $lic}] [expr {$w - $m}] 3
    port_label $bulk metal1 [expr {$rx1 - $t}] [expr {$ry1 + $i}] $rx1 [expr {$ry2 - $i}] 4

    finish $cell
}

# ------------------------------------------------------------------------------
# Unit pfet, W/L = 1/1, and mirror unit, W/L = 1/8
# ------------------------------------------------------------------------------

# The mirror unit keeps dummies of the unit's length. They give the gate the
# same poly neighbours at the same spacing as in the unit, which is what sets
# its edges, and an 8 um dummy would add 14 um to every unit for no gain.
draw_fet pfet_unit   p $unit_w $unit_l   $unit_l
draw_fet mirror_unit p $unit_w $mirror_l $unit_l

# ------------------------------------------------------------------------------
# Unit nfet, W/L = 1/1, and precharge switch, W/L = 0.42/1
# ------------------------------------------------------------------------------

# The switch is matched to nothing, so it goes without dummies. Dummies tied
# to its drain and source would only add capacitance to the plates it shorts.
draw_fet nfet_unit        n $unit_w   $unit_l $unit_l
draw_fet precharge_switch n $switch_w $unit_l 0

# ------------------------------------------------------------------------------
# Unit cap_mim_m3_1, 10 x 10 um
# ------------------------------------------------------------------------------

load mim_unit
select top cell
erase *
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 10
dict set p l 10
box 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw $p

# top plate on metal4 over the capacitor, bottom plate on the metal4 strip
# that the generator ties to metal3 through via3
port_label TOP metal4 -1.00 -1.00 1.00 1.00 1
port_label BOT metal4 5.46 -1.00 5.88 1.00 2

finish mim_unit

quit -noprompt

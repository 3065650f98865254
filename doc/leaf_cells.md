# Leaf cells

The shaper is tiled from two hand-placed leaf cells, a unit pfet_01v8_lvt and a
unit cap_mim_m3_1. Both are drawn by the Magic script cells/draw_leaf_cells.tcl
and committed as .mag sources, each with its SPICE schematic written apart from
the layout (cells/pfet_unit.spice, cells/mim_unit.spice). Every .mag carries
the property GENERATOR naming the script, and the test suite redraws both cells
and holds them equal to the committed files.

## 1 Unit pfet

The unit is one pfet_01v8_lvt of W/L = 1/1 um in a single diffusion strip, with
a dummy finger of the same length on each side and an n-tap ring that ties its
own n-well. The dummy on the source side has its gate and outer diffusion tied
to the source, and the dummy on the drain side to the drain, so each is shorted
and LVS drops it. The gate contact is placed above the channel and the dummy
gate contacts below it. The ring carries tap licons on all four sides, and no
point of its inner edge is farther than 0.425 um from one.

The layout is shown below (doc/pfet_unit.png, written by `make png`).

![unit pfet](pfet_unit.png)

The ports are labelled on metal1 and are listed in the following table.

| port | net | note |
|---|---|---|
| D | drain | metal1 strip over the drain contact |
| G | gate | metal1 pad above the channel |
| S | source | metal1 strip over the source contact |
| W | n-well | metal1 over the left side of the ring |

The well is a port of its own because M1 and M2 tie their bulk to their own
source and MB ties it to VDD. The cell measures 5.46 x 3.28 um including the
well, and signoff reports a layout area of 17.909 um2 (run of 2026-12-22,
`signoff run signoff/shaper.toml`).

### 1.1 Sizes built from the unit

Every size named for the shaper is a whole number of units, with units in
series for length and strings in parallel for width. Each unit's well is tied
to the source of its string (M1, M2) or to VDD (MB). The following table gives
the sizes named so far.

| device | W/L (um) | units in series | strings in parallel | units |
|---|---|---|---|---|
| M1, M2 | 1/2 | 2 | 1 | 2 |
| M1, M2 | 5/1 | 1 | 5 | 5 |
| MB (study) | 2/4 | 4 | 2 | 8 |
| MB | 2/16 | 16 | 2 | 32 |
| mirror reference for MB at 2/16 | 1/32 | 32 | 1 | 32 |

The kit's pfet_01v8_lvt has no model bin past L = 20 um, so the 1/32
reference can only be built as a string. A unit of 1/2 would need fewer
instances for M1 and M2 at 1/2 but could not build 5/1, which the window
study of the architecture uses.

### 1.2 Strings are not single devices

In the kit's models a string of units is not the device of the same W/L drawn
as one. A 1/1 unit behaves as a lower threshold device than a long or wide
one, so every string of units needs less V_SG at the same current. The cause
within the model was not traced. The following table gives V_SG of diode-connected
devices at 1 nA, tt, 27 C (`tclsh doc/studies/unit_strings.tcl`, run of
2026-12-22).

| device | V_SG (V) |
|---|---|
| 1/2 as one device | 0.2339 |
| 1/2 as 2 units in series | 0.2097 |
| 2/16 as one device | 0.3308 |
| 2/16 as 2 strings of 16 units | 0.2807 |
| 1/32 as 32 units in series | 0.3551 |
| 5/1 as one device | 0.1636 |
| 5/1 as 5 units in parallel | 0.1119 |

The V_SG of the single 1/2 device agrees with the window table of the
architecture (0.234 V at tt, 27 C). The strings sit 24 to 52 mV lower, which is
a large part of the 0.14 V operating window, so the device model step must
sweep strings of the unit as they are built and not single devices. Ratios
between strings of the same unit hold: a 2/16 of two 16-unit strings held at
V_SD = 0.2 V mirrors a 1/32 reference of 32 units at 0.25 nA with a ratio of
4.000.

## 2 Unit MiM capacitor

The unit is one cap_mim_m3_1 of 10 x 10 um drawn by the kit's Magic generator,
with the top plate on metal4 and the bottom plate on metal3, tied by via3 to a
metal4 strip beside the capacitor. Both plates are ports on metal4. The
layout is shown below (doc/mim_unit.png, written by `make png`).

![unit MiM](mim_unit.png)

| port | plate |
|---|---|
| TOP | top plate (metal4), first terminal of the device |
| BOT | bottom plate (metal3), through the metal4 strip |

The unit is 0.206 pF in ngspice at tt (`.ac` of one
sky130_fd_pr__cap_mim_m3_1 with w=10 l=10 at 1 kHz, run of 2026-12-22). The
generator's figures of 2.00 fF/um2 and 0.19 fF/um give 0.208 pF by hand, within
1 % of the simulation. Each floating capacitor is split into two halves with
swapped plates, so a capacitor takes an even number of units. C2 of about
0.3 to 0.7 pF is two units (0.41 pF, one per half), and C1 near ten times that
is twenty units. signoff reports a layout area of 123.34 um2 for the unit.

## 3 Guard-ring check

`make check-guard` writes the GDS of every cell that holds unit pfets and runs
tools/guard_ring.py in KLayout on it. The check fails unless every pfet
diffusion with a gate lies inside a closed ring of n-tap in its own n-well,
and every point of the inner edge of the nearest such ring lies within 0.45 um
of a tap licon. The
limit is set by the corners of the kit generator's own ring, which sit
0.425 um from the nearest licon. A missing, unreadable or empty layout, or one
with no pfet, also fails. The check does not look at what the ring is wired
to. The test cases are in tests/cases/guard_ring.

# Leaf cells

The shaper is tiled from five hand-placed leaf cells, a unit pfet_01v8_lvt, a
long mirror unit of the same device, a unit cap_mim_m3_1, a unit nfet_01v8
and the nfet_01v8 precharge switch. All five are drawn by the Magic script
cells/draw_leaf_cells.tcl and committed as .mag sources, each with its SPICE
schematic written apart from the layout (cells/pfet_unit.spice,
cells/mirror_unit.spice, cells/mim_unit.spice, cells/nfet_unit.spice,
cells/precharge_switch.spice). Every .mag carries the property GENERATOR
naming the script, and the test suite redraws the cells and holds them equal
to the committed files. Both transistor kinds are drawn by one procedure, so
the nfet cells share the layout of the pfet cells except for their layers.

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

The MB and reference rows are those of the plain sizes
(specs/section_plain.tcl). The chosen sizes build MB and the reference from
the mirror unit (Section 2). The kit's pfet_01v8_lvt has no model bin past
L = 20 um, so a 32 um reference can only be built as a string. A unit of 1/2
would need fewer instances for M1 and M2 at 1/2 but could not build 5/1,
which the window study of the architecture uses.

### 1.2 Strings are not single devices

In the kit's models a string of units is not the device of the same W/L drawn
as one. A 1/1 unit behaves as a lower threshold device than a long or wide
one, so every string of units needs less V_SG at the same current. The cause
within the model was not traced. The following table gives V_SG of diode-connected
devices at 1 nA, tt, 27 C (`tclsh doc/studies/unit_strings.tcl`, run of
2026-12-22, with the rows of the mirror unit added by the run of 2026-12-23).

| device | V_SG (V) |
|---|---|
| 1/2 as one device | 0.2339 |
| 1/2 as 2 units in series | 0.2097 |
| 2/16 as one device | 0.3308 |
| 2/16 as 2 strings of 16 units | 0.2807 |
| 1/32 as 32 units in series | 0.3551 |
| 1/16 as one device | 0.3517 |
| 1/16 as 2 mirror units in series | 0.3452 |
| 1/16 as 16 units in series | 0.3163 |
| 2/16 as 2 strings of 2 mirror units | 0.3095 |
| 1/32 as 4 mirror units in series | 0.3790 |
| 5/1 as one device | 0.1636 |
| 5/1 as 5 units in parallel | 0.1119 |

The rows of 2/16 and 1/32 from mirror units are MB and the reference of the
mirror sizes of that run, which the table keeps as run. The design now builds
MB as 4/16 (4 strings of 2 mirror units) and the reference as 2/32 (2
strings of 4 mirror units), which were not run here. The V_SG of the single
1/2 device agrees with the window table of the architecture (0.234 V at tt,
27 C). The strings sit 24 to 52 mV lower, which is a large part of the
0.14 V operating window, so the device model step must sweep strings of the
unit as they are built and not single devices. Ratios between strings of the
same unit hold: a 2/16 of two 16-unit strings held at V_SD = 0.2 V mirrors a
1/32 reference of 32 units at 0.25 nA with a ratio of 4.000.

## 2 Mirror unit

The mirror unit is one pfet_01v8_lvt of W/L = 1/8 um, drawn by the same
procedure as the unit pfet with an 8 um gate. MB, the mirror reference and the
diodes of the level ladder are strung from it, so the bias takes far fewer
devices than strings of the 1/1 unit. The ports, the dummies and the ring are
those of the unit pfet (Section 1), and the cell measures 12.46 x 3.28 um
including the well. signoff reports a layout area of 40.869 um2 (run of
2026-12-23, `signoff run signoff/shaper.toml`). The layout is shown below
(doc/mirror_unit.png, written by `make png`).

![mirror unit](mirror_unit.png)

The length of 8 um was chosen for the following reasons.

- Every bias length of the design is a multiple of 8 um. MB of 4/16 is four
  strings of 2 units, the 2/32 reference is two strings of 4 units, and a
  ladder diode of 1/8 to 1/48 is 1 to 6 units, so the diode density can be
  set in steps of one unit.
- The 16 and 32 um strings stay within the kit's pfet_01v8_lvt bins, which
  end at L = 20 um for a single device, because each unit is a device of its
  own.
- A string of mirror units comes close to the single long device of the
  same W/L. At 1 nA a 1/16 of two mirror units needs 6.5 mV less V_SG than
  the single device, where 16 units of 1/1 need 35 mV less (Section 1.2). MB
  and the reference are built from the same unit, so their ratio holds.

The dummies keep the 1 um length of the unit pfet. They give the gate the same
poly neighbours at the same spacing as in the unit, which is what sets the
gate's edges, and dummies of 8 um would add 14 um to every unit for no gain
in matching. The following table gives the sizes built from the mirror unit
in the chosen sizes of the shaper (build/size/shaper.tcl). The ladder study's
sizes (specs/section_ladder.tcl) keep MB of 2/16 and a 1/32 reference of one
string.

| device | W/L (um) | mirror units in series | strings in parallel | units |
|---|---|---|---|---|
| MB | 4/16 | 2 | 4 | 8 per half |
| mirror reference, ladder sink feed | 2/32 | 4 | 2 | 8 each |
| ladder diode | 1/16 | 2 | 1 | 2 per diode, 6 diodes |

## 3 Unit MiM capacitor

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
0.3 to 0.7 pF is two units (0.41 pF, one per half), and C1 near eleven times
that is 22 units (4.53 pF) in the chosen sizes. signoff reports a layout
area of 123.34 um2 for the unit.

## 4 Unit nfet

The unit is one nfet_01v8 of W/L = 1/1 um, drawn by the procedure of the unit
pfet with n diffusion and a p-tap ring. It has a dummy finger of 1 um on each
side, the one on the source side tied to the source and the one on the drain
side to the drain, so each is shorted and LVS drops it. The ring is
psubdiff with tap licons on all four sides under li, and no point of its inner
edge is farther than 0.425 um from a licon. The cell has no n-well. Its body
is the substrate, which the ring ties to port B. The cell measures
5.10 x 2.92 um to the outer edge of the ring. The sink reference and the
sinks of the level ladder are strings of four units (1/4). The layout is shown
below (doc/nfet_unit.png, written by `make png`).

![unit nfet](nfet_unit.png)

The ports are labelled on metal1 and are listed in the following table.

| port | net | note |
|---|---|---|
| D | drain | metal1 strip over the drain contact |
| G | gate | metal1 pad above the channel |
| S | source | metal1 strip over the source contact |
| B | substrate | metal1 over the left side of the p-tap ring |

The unit passed signoff's drc, lvs (1 device and 4 ports match) and pex
(1.702 fF of wiring), and signoff reports a layout area of 16.959 um2 (run of
2026-12-23, `signoff run signoff/shaper.toml --only drc,lvs,pex`).

## 5 Precharge switch

The precharge switch is one nfet_01v8 of W/L = 0.42/1 um, the kit's minimum
width, with its gate contact above the channel and the p-tap ring of the unit
nfet. Each section holds two of them, one across C1 and one across C2, with
the gate on PRE and B on VSS. The cell measures 2.52 x 1.98 um to the outer
edge of the ring. The layout is shown below (doc/precharge_switch.png, written
by `make png`).

![precharge switch](precharge_switch.png)

The ports are those of the unit nfet and are listed in the following table.

| port | net in the section | note |
|---|---|---|
| D | spp (across C1) or OUTP (across C2) | metal1 strip over the drain contact |
| G | PRE | metal1 pad above the channel |
| S | spn (across C1) or OUTN (across C2) | metal1 strip over the source contact |
| B | VSS | metal1 over the left side of the p-tap ring |

The switch has no dummy fingers. It is matched to no other device, since only
its resistance while PRE is high and its leakage while PRE is low matter, and
neither depends on the gate edges that dummies set. Dummies tied to the drain
and the source would add their gate and diffusion capacitance to the plates
that the switch shorts, and would widen the cell from 2.52 to 5.10 um.
Without the dummy ties below them, the source and drain contacts carry li past
both ends (li.5).

The switch passed signoff's drc, lvs (1 device and 4 ports match) and pex
(0.744 fF of wiring), and signoff reports a layout area of 6.177 um2 (run of
2026-12-23, `signoff run signoff/shaper.toml --only drc,lvs,pex`).

## 6 Guard-ring check

`make check-guard` writes the GDS of every leaf cell that holds transistors
(pfet_unit, mirror_unit, nfet_unit and precharge_switch) and runs
tools/guard_ring.py in KLayout on each, and on the GDS of every section. The
check fails unless every pfet diffusion with a gate lies inside a closed ring
of n-tap in its own n-well, and every nfet diffusion with a gate (n diffusion
outside every n-well) inside a closed ring of p-tap outside the n-well. Every
point of the inner edge of the nearest such ring must lie within 0.45 um of a
tap licon. The limit is set by the corners of the kit generator's own ring,
which sit 0.425 um from the nearest licon. A missing, unreadable or empty
layout, or one with no pfet and no nfet, also fails. The check does not look
at what the ring is wired to. The test cases are in tests/cases/guard_ring.

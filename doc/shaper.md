# Shaper

The shaper is the fourth-order band-pass filter of the wake-up channel. Two
identical single-branch biquad sections (doc/section.md) are cascaded with no
buffer, since the gate of M1 is a high-impedance input. A bias mirror sets
the gate VB of every MB from the reference current IREF, a level ladder makes
the input common mode VCM and the M2 gate levels VG1 and VG2, and a start
pull-down brings VB to its operating point at enable. While PRE is high a
switch across each C1 and each C2 shorts its plates, so the floating
capacitors start from the charge of the symmetric operating point. The cell is written
whole by `husgen netlist` from the sizing file build/size/shaper.tcl into
build/netlist/shaper.spice. It has no layout yet, so sign-off judges its rows
on this schematic.

## 1 Ports

The ports of the cell shaper are listed below in the order of the netlist.

| port | direction | function |
|---|---|---|
| INP, INN | input | differential input of section 1, common mode at VCM |
| OUTP, OUTN | output | differential output of section 2, to the comparator |
| VCM | output | input common-mode level from the ladder, at most 1 pF of load |
| IREF | input | PTAT reference current drawn out of the pin, I_B/4 (0.2003 nA at 27 C) |
| PRE | input | 1.8 V logic, active high, rising at enable and falling 0.06 to 0.5 ms after it |
| VDD | supply | 0.6 V |
| VSS | ground | 0 V |

Enable is the start of the VDD ramp, and IREF comes up with VDD. PRE drives
the precharge switches of both sections and the start pull-down. Its rising
edge starts the kick, so PRE must rise with enable, and the kick needs no
START port (Section 5). PRE may fall no earlier than 0.06 ms after enable,
0.05 ms after VDD is up, when the common mode has settled, and no later than
0.5 ms after enable, because a pair offset builds its charge on C1 only
after the release (Section 7). A power-down may leave charge on the floating
capacitors. The start-up figures of Section 7 hold after an off time of
0.1 ms with the input railed at VCM plus and minus 0.3 V before it.

## 2 Sizes

The sizing step chooses every size from specs/shaper_1khz.tcl (doc/sizing.md).
The two sections are the same, and I_B is 0.801 nA at 27 C, following
absolute temperature. The parts are built from the leaf cells as follows.

| part | W/L (um) or capacitance | built as |
|---|---|---|
| M1, each half of each section | 4/2 | 4 strings of 2 unit pfets |
| M2, each half of each section | 3/2 | 3 strings of 2 unit pfets |
| MB, each half of each section | 2/16 | 2 strings of 2 mirror units, wells on VDD |
| C1, each section | 4.12 pF | 20 MiM units in two halves with swapped plates |
| C2, each section | 0.41 pF | 2 MiM units in two halves with swapped plates |
| mirror reference | 1/32 | 4 mirror units in series, a diode from VDD to IREF |
| ladder sink feed | 1/32 | 4 mirror units in series, gate on IREF |
| ladder sink reference and sinks | 1/4 | 4 nfet units in series |
| ladder diode | 1/16 | 2 mirror units in series, well on its own source |
| precharge switch, across C1 and across C2 of each section | nfet_01v8 0.42/1 | one precharge_switch cell each, gate on PRE, bulk on VSS |

The start pull-down is built from kit devices, one unit pfet and one mirror
unit.

| device | kind | size (um) | nodes |
|---|---|---|---|
| Xcouple | cap_mim_m3_1 | 4 x 4 | PRE to edge |
| Xpass | 1 unit pfet | W/L 1/1 | edge to the kick node, gate on VSS, well on PRE |
| Xhold | cap_mim_m3_1 | 2 x 2 | kick node to VSS |
| Xpull | nfet_01v8 | W/L 0.42/1 | drain on VB, gate on the kick node |
| Xsense | 1 mirror unit | W/L 1/8 | gate on VB, from VDD |
| Xenable | nfet_01v8 | W/L 0.42/1 | gate on PRE, in series with the sense |
| Xdiode, Xclear | nfet_01v8 | W/L 0.42/4 | mirror of the sense current, Xclear's drain on the kick node |
| Xclamp | pfet_01v8_lvt | W/L 4/0.35 | gate and drain on edge, source on VSS, well on PRE |

## 3 Bias and ladder

The reference is a diode string at IREF, and its gate and drain are the IREF
pin, so VB is the pin's voltage. Each MB leg of 2/16 mirrors four times IREF
by W/L. The leg currents run 6 to 12 % under I_B at the five corners, and the
sizing's model includes this error, because it takes each MB string's
current at the diode's V_SG and MB's own V_SD. About 8 points of the error at
tt come from the 4-unit stack of the reference against the 2-unit strings of
MB, and 1.3 to 1.6 points from the V_SD of the diode against that of MB. A
string of more units carries more than its W/L gives against a shorter one,
so 2 units carry 1.83 times what 4 carry at the same V_SG and V_SD of 0.13 V
at tt, not twice (`ngspice -b doc/studies/string_stack.sp`, run of
2026-12-23).

A reference held at the V_SD of section 1's MB, by a replica of M1 from VCM
at the reference's share of the leg current, was compared with the diode
(`tclsh doc/studies/mirror_reference.tcl`, run of 2026-12-23, operating
points on the schematic). The following table gives the error of the leg
current against I_B over both sections and the worst supply current. The
held reference runs out of V_SD at ff_hot, where its replica keeps 11.7 mV,
and with ff_hot the diode spreads the leg current less and draws less, so
the diode is kept.

| reference | corners | leg error (%) | spread (points) | worst supply (nA) |
|---|---|---|---|---|
| held | five corners | -10.52 to -5.08 | 5.43 | 4.834 |
| diode | five corners | -11.96 to -6.28 | 5.68 | 4.776 |
| held | five corners and ff_hot | -10.52 to +0.64 | 11.16 | 5.128 |
| diode | five corners and ff_hot | -11.96 to -1.69 | 10.27 | 5.015 |

The ladder makes VCM one diode under VDD, VG1 two and VG2 three. Every
branch is pulled down by a sink that mirrors the ladder's own copy of the
reference, so each diode carries I_B/4. Cold or slow the ladder runs out of
room and the sinks pull VG1 and VG2 to VSS, which is the diode tie of the
single-branch paper. The levels at the operating point are given in
Section 6.

## 4 Branch currents

The following table gives the current of each branch at the operating point
with PRE low (`tclsh doc/studies/shaper_branches.tcl`, run of 2026-12-23,
the size-check deck's operating point on the schematic). The pull-down's
leakage leaves VB and is carried by the reference, so it is given but not
added.

| branch (nA) | tt | ss | ff | tt_cold | tt_hot | ff_hot |
|---|---|---|---|---|---|---|
| section 1, half p | 0.7251 | 0.7215 | 0.7290 | 0.6009 | 0.8846 | 0.9292 |
| section 1, half n | 0.7251 | 0.7215 | 0.7290 | 0.6009 | 0.8846 | 0.9292 |
| section 2, half p | 0.7340 | 0.7191 | 0.7376 | 0.5947 | 0.8955 | 0.9393 |
| section 2, half n | 0.7340 | 0.7191 | 0.7376 | 0.5947 | 0.8955 | 0.9393 |
| mirror reference (IREF) | 0.2002 | 0.2000 | 0.2005 | 0.1686 | 0.2412 | 0.2424 |
| ladder sink reference | 0.2000 | 0.1993 | 0.2009 | 0.1676 | 0.2424 | 0.2544 |
| ladder VCM | 0.1997 | 0.1969 | 0.2025 | 0.1648 | 0.2457 | 0.2598 |
| ladder VG1 | 0.1846 | 0.0509 | 0.1994 | 0.0305 | 0.2431 | 0.2586 |
| ladder VG2 | 0.0421 | 0.0045 | 0.1876 | 0.0017 | 0.2387 | 0.2575 |
| start sense string | 0.0006 | 0.0006 | 0.0007 | 0.0006 | 0.0018 | 0.0023 |
| start pull-down on VB (in the reference) | 0.0001 | 0.0000 | 0.0001 | 0.0000 | 0.0018 | 0.0029 |
| sum of the branches | 3.7454 | 3.5334 | 3.9248 | 2.9250 | 4.7732 | 5.0121 |
| idd_na of the deck | 3.7491 | 3.5368 | 3.9284 | 2.9283 | 4.7760 | 5.0154 |

The branches add up to about 3 pA less than the supply current at every
corner, which flows through devices that are not listed. At ss and tt_cold
the ladder runs out of room, and the VG1 and VG2 branches carry only what
their diodes pass across the level at VSS.

## 5 Start pull-down

At enable the VDD ramp lifts VB near VDD, and IREF alone would take about a
millisecond to pull the gates of every MB, the reference and the feed back
down. PRE's rising edge is coupled by Xcouple onto edge and passed by Xpass
onto the gate of Xpull (the kick node), which holds VB at VSS. While PRE is
high Xsense, enabled by Xenable, senses VB, and its mirror Xdiode and Xclear
clears the kick node once VDD has risen well above the held VB, so the kick
ends on VB itself and VB settles from below. When PRE falls, edge is pushed
below VSS and Xpass turns off, so the kick node stays near VSS. Xclamp brings
edge back, and Xhold divides down what PRE still couples onto the kick node.
The wells of Xpass and Xclamp are on PRE, so no junction on edge is forward
biased.

The settling was run outside CI from a VDD ramp of 10 us that starts at
0 V, with IREF ramped with VDD, 1 pF on VCM, the inputs on VCM, and PRE of
1.8 V rising at enable for 0.1 ms or 1 ms, on the schematic with the
precharge switches at the five corners and both crossings
(`tclsh doc/studies/start_pulldown.tcl`, run of 2026-12-23, Start pull-down
study). Each time below is the last time step from enable at which the node
is outside its band, 1 mV for VB, VG1 and VG2 and 5 mV for VCM, against its
operating point with PRE low, as the startup bench's settle lines measure
it. The bias time is the latest of the four. The table is for the 0.1 ms
PRE.

| corner | VB (ms) | VG1 (ms) | VG2 (ms) | VCM (ms) | bias (ms) | bias without the kick (ms) |
|---|---|---|---|---|---|---|
| tt | 0.415 | 0.479 | 0.264 | 0.668 | 0.668 | 1.267 |
| ss | 0.409 | 0.278 | 0.114 | 0.665 | 0.665 | 1.556 |
| ff | 0.420 | 0.504 | 0.519 | 0.668 | 0.668 | 0.932 |
| tt_cold | 0.429 | 0.244 | 0.116 | 0.712 | 0.712 | 1.806 |
| tt_hot | 0.412 | 0.492 | 0.524 | 0.640 | 0.640 | 0.760 |
| ss_cold | 0.418 | 0.119 | 0.234 | 0.693 | 0.693 | 2.126 |
| ff_hot | 0.354 | 0.414 | 0.446 | 0.528 | 0.528 | 0.539 |

The on-chip pulse holds at every corner, so the shaper has no START port.
VCM sets the bias time everywhere, because its 1 pF load charges from an
I_B/4 branch, which the kick can't shorten. At ss, tt_cold and ss_cold VG1
and VG2 sit within 9 mV of VSS, so their times are short. With the 1 ms PRE
VB and VCM settle at the same times, but the fall of PRE moves VG1 and VG2
by 0.17 to 0.28 V through the precharge switches, and they are back in
their bands 33 to 84 us after it (bias times of 1.033 to 1.084 ms). With a
16.3 mV input offset, three sigma of the M1 pair of section 1, and the 1 ms
PRE, the differential output settles within 1 mV in 3.02 ms at ss, 2.92 ms
at tt_cold and 3.58 ms at ss_cold, against 3.03, 2.98 and 3.92 ms without
the kick, because the offset builds on C1 and C2 only after PRE falls.

The kick and its cost are given below for the 1 ms PRE. The supply peaks at
0.92 to 1.08 uA on PRE's edges with or without the kick, because the edges
move the section nodes through the precharge switches, so the peak at least
1 us clear of either edge is given. The charge is drawn from VDD over the
first 3 ms.

| corner | kick end (us) | kick node highest (V) | peak clear of PRE's edges (uA) | charge (pC) | charge without the kick (pC) | kick node after PRE falls (V) |
|---|---|---|---|---|---|---|
| tt | 10.1 | 1.290 | 0.200 | 15.39 | 9.27 | -0.064 |
| ss | 11.8 | 1.310 | 0.081 | 13.22 | 7.96 | -0.055 |
| ff | 8.9 | 1.262 | 0.360 | 16.94 | 10.57 | -0.074 |
| tt_cold | 11.8 | 1.302 | 0.079 | 11.07 | 6.15 | -0.060 |
| tt_hot | 8.8 | 1.272 | 0.341 | 19.75 | 13.23 | -0.068 |
| ss_cold | 17.8 | 1.320 | 0.047 | 6.75 | 3.44 | -0.051 |
| ff_hot | 5.9 | 1.213 | 0.061 | 17.39 | 14.70 | -0.080 |

While PRE is high the sense branch draws 0.53 to 0.84 nA, 3.1 to 3.5 times
IREF. When PRE falls VB moves by at most 0.92 mV (ss_cold), inside its band.
A sense string of two mirror units, the first size tried, moved VG2 by
1.42 mV at tt_hot before the precharge switches were built and was cut to
one unit.

When PRE falls the kick node stays at -0.051 to -0.082 V for both PRE
widths, never under -0.3 V, so the n+ drain of Xclear is never forward
biased. Edge takes the swing instead (-0.39 to -0.67 V) and holds only the
MiM plate and the p+ diffusion of Xpass and Xclamp, whose wells are on PRE.
The former pull-down, with Xcouple and Xclamp on the kick node itself, took
that node to -0.39 to -0.70 V for up to 90.6 ns. A smaller Xcouple and a
wider clamp were tried and left the node under -0.3 V (Start pull-down
study, Section 7). The layout of the pull-down must keep every n+ diffusion
off edge, the wells of Xpass and Xclamp apart from the wells on VDD, and the
kick node's wiring clear of PRE, edge and sense (Start pull-down study,
Section 6). At the operating point the subcircuit leaks 0.12 to 3.66 pA out
of VB, 1.0 % of IREF at tt_hot and 1.5 % at ff_hot, which raises every
mirrored current by that fraction.

## 6 ac figures

The ac bench (build/benches/ac.sp, written by `husgen benches`) runs .op and
then .ac of the differential output from 10 Hz to 100 kHz, with the inputs
driven around the cell's own VCM, IREF drawn as {ptat} times I_B/4 with no
default, and PRE low. It prints the supply current, the levels, the least
V_SD margin over every MB, M1 and M2 string of both sections, the peak gain
K, the geometric mean fc of the -3 dB edges, each section's own centre
frequency from its own transfer function, and f0_ratio, section 2's over
section 1's. The figures below are signoff's on the schematic at the five
corners (`make check` of 2026-12-23).

The following table gives the figures of the rows.

| corner | idd_na (nA) | fc_hz (Hz) | k_db (dB) | f0_ratio | vsd_margin_mv (mV) |
|---|---|---|---|---|---|
| tt | 3.749 | 1106.1 | -2.24 | 1.0263 | 25.5 |
| ss | 3.539 | 973.1 | -2.08 | 1.0077 | 13.2 |
| ff | 3.931 | 1264.2 | -2.45 | 1.0305 | 30.9 |
| tt_cold | 2.928 | 1020.3 | -1.96 | 1.0051 | 8.9 |
| tt_hot | 4.776 | 1180.9 | -2.83 | 1.0216 | 15.8 |

The levels and each section's centre frequency of the same runs are given
below.

| corner | VCM (V) | VG1 (V) | VG2 (V) | 4 U_T (mV) | f0 of section 1 (Hz) | f0 of section 2 (Hz) |
|---|---|---|---|---|---|---|
| tt | 0.335 | 0.076 | 0.007 | 103.5 | 1092.0 | 1120.8 |
| ss | 0.247 | 0.009 | 0.001 | 103.5 | 969.4 | 976.8 |
| ff | 0.422 | 0.246 | 0.078 | 103.5 | 1245.6 | 1283.6 |
| tt_cold | 0.236 | 0.005 | 0.000 | 87.3 | 1017.6 | 1022.8 |
| tt_hot | 0.451 | 0.302 | 0.156 | 123.5 | 1168.5 | 1193.8 |

supply_current, midband_gain, section_match and operating_point are met on
the schematic at the five corners. The least V_SD margin is that of MB of
section 2 at tt_cold (8.9 mV). Section 2 runs 0.5 to 3.0 % above section 1,
because section 1's outputs carry the gates of section 2's M1 and, at most
corners, section 2's MB sits at a higher V_SD and carries more current. The mismatch
rows of the ac bench run at 30 samples at tt on the schematic, and every
sample meets them (supply 3.482 to 4.045 nA, fc 1031.1 to 1194.5 Hz, K
-2.295 to -2.193 dB). The precharge switches and the new devices of
the start pull-down draw mismatch of their own, which changes every sample,
so these ranges differ from those of the shaper without them.

The centre frequency misses its 1250 Hz limit on the schematic at ff. The
schematic carries no wiring capacitance, and the sizing centres fc after
extraction, where it predicts 886 to 1128 Hz at the five corners. The row is
listed in signoff/pending until the shaper is laid out and judged after
extraction.

## 7 Precharge and start-up

The precharge switch is an nfet_01v8 of W/L 0.42/1, the smallest width of
the kit. With PRE at 1.8 V it equalizes C1 of 4.12 pF in well under a
microsecond, and at PRE low its leakage and junctions load the nodes far
less than the devices already on them. Its channel charge at PRE's fall
splits between two nodes at the same potential, so it kicks the common mode
and not the differential.

The startup bench (build/benches/startup.sp, written by `husgen benches`)
runs the shaper from a VDD ramp of 10 us with IREF ramped with it, 1 pF on
VCM and PRE of 1.8 V rising at enable. Every case takes its final values
from an operating point with PRE low and runs 8 ms after enable with a
largest step of 2 us. The settling time is the last time after enable at
which the differential output is more than 1 mV from its final value or
its common mode more than 5 mV from its own, and a run whose differential
output still moves by more than 0.1 mV over its last millisecond fails.
The cases are listed in the following table. t_settle_ms is the latest of
them.

| case | start | PRE falls after enable | input |
|---|---|---|---|
| discharged_early | every node at 0 V | 0.06 ms | at VCM |
| discharged_late | every node at 0 V | 0.5 ms | at VCM |
| cycle_early | operating point, VDD down in 10 us, 0.1 ms off | 0.06 ms | railed at VCM plus and minus 0.3 V until enable, then at VCM |
| cycle_late | the same | 0.5 ms | the same |
| offset_late | every node at 0 V | 0.5 ms | 16.3 mV on INP, three sigma of the M1 pair of section 1 from the kit's threshold mismatch |

precharge_residual_mv is the largest differential across any C1 or C2 at
PRE's fall in the two power-cycle cases, and the project's own binding row
precharge_residual holds it at 1 mV or less. Under mismatch, which the kit
signals with its MC_MM_SWITCH parameter, the bench runs discharged_late
alone.

The latest release was found with the bench on the schematic
(`tclsh doc/studies/pre_release.tcl 0.3 0.5 0.7 1.0`, run of 2026-12-23).
The offset case sets the start-up time at every corner, and it grows with
the release one for one, because the offset charges C1 only once the plates
are free. The slowest corner is ss.

| PRE falls after enable (ms) | tt | ss | ff | tt_cold | tt_hot |
|---|---|---|---|---|---|
| 0.3 | 2.071 | 2.303 | 1.837 | 2.202 | 1.941 |
| 0.5 | 2.279 | 2.509 | 2.044 | 2.410 | 2.146 |
| 0.7 | 2.479 | 2.711 | 2.246 | 2.612 | 2.346 |
| 1.0 | 2.781 | 3.013 | 2.546 | 2.912 | 2.646 |

The release of 0.5 ms leaves 0.49 ms at ss on the schematic. Extraction
lowers fc by about 11 % on the signed-off section, which stretches the
2.01 ms from the release at ss to about 2.23 ms, 2.73 ms in all.

The figures of the bench on the schematic are given below for the five
corners (`signoff sim signoff/shaper.toml startup --schematic`, run of
2026-12-23), in ms after enable.

| corner | discharged_early | discharged_late | cycle_early | cycle_late | offset_late | t_settle_ms | precharge_residual_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.221 | 0.519 | 0.221 | 0.519 | 2.279 | 2.279 | 1.3e-5 |
| ss | 0.233 | 0.519 | 0.233 | 0.519 | 2.507 | 2.507 | 1.5e-5 |
| ff | 0.311 | 0.526 | 0.311 | 0.526 | 2.050 | 2.050 | 3.3e-5 |
| tt_cold | 0.236 | 0.522 | 0.236 | 0.522 | 2.410 | 2.410 | 1.0e-5 |
| tt_hot | 0.347 | 0.523 | 0.344 | 0.522 | 2.147 | 2.147 | 4.2e-5 |

With working switches the power cycle settles as the discharged start does,
about 20 us after PRE falls, where the channel charge of the switches has
kicked the common mode. Note that this kick takes the output common mode
to -0.07 V at tt_cold, -0.09 V at ss, -0.20 V at tt, -0.22 V at tt_hot and
-0.24 V at ff for a few microseconds (discharged_late, same runs), so the
n+ junctions of the switches and the wells of M2 on the outputs are
forward biased by less than 0.3 V for that time. The early release at tt_hot and ff ends before VCM
has settled, which sets those two times. Over 30 mismatch samples at tt the
discharged start with the latest release settles in 0.639 to 2.449 ms
(sigma 0.432 ms), and the differential operating point spreads from -10.4
to +14.7 mV, which is why each case is judged against its own operating
point.

With every switch gate tied to VSS, the planted fault precharge_gates_off,
C1 of section 1 keeps 52 to 213 mV at the early release after the power
cycle, and the bench
gives the figures below (the same command in a copy of the project with
the fault's patch applied, run of 2026-12-23). precharge_residual fails at
every corner, and start_up at tt, ss and tt_cold.

| corner | t_settle_ms | precharge_residual_mv |
|---|---|---|
| tt | 3.313 | 150.9 |
| ss | 4.211 | 212.9 |
| ff | 2.291 | 60.5 |
| tt_cold | 4.002 | 202.7 |
| tt_hot | 2.733 | 98.6 |

## 8 Comparisons

Each kind of figure of the ac bench is compared once at tt 27 C with a hand
calculation or a second simulation in tests/benches.test, on the ladder
sizes of specs/section_ladder.tcl (run of 2026-12-23).

| figure | ac bench | compared with | difference | tolerance |
|---|---|---|---|---|
| fc | 1050.5 Hz | 1066.6 Hz, Eq. 11 with the strings' gds from the device model at tt | 1.5 % | 5 % |
| K | -2.022 dB | -2.056 dB, the same prediction | 0.03 dB | 0.5 dB |
| f0_ratio | 1.0278 | 1.0178, the two section benches run apart (1044.9 and 1063.5 Hz) | 1.0 % | 3 % |
| idd_na | 4.1983 nA | 4.1945 nA, the sum of 14 branch currents of the same operating point | 0.09 % | 1 % |

The startup bench is compared at tt 27 C on the chosen sizes of
build/size/shaper.tcl in tests/remeasure.test (run of 2026-12-23). The
settling times and the residual are measured again by tools/remeasure.py
from the vectors that each case writes, once as built and once with every
switch gate tied to VSS, where C1 and C2 keep charge. The offset case is
compared with a hand estimate. The 16.34 mV offset appears at the output as
a = 16.63 mV while PRE is high, and after the release it decays through the
two cascaded high-pass poles of the C1 nodes as a (1 - x) exp(-x), with
x = t / tau and tau = 2 C1 / gm = 2 (4.121 pF) / (17.93 nS) = 0.460 ms. It
leaves the 1 mV band for the last time at x = 3.863.

| figure | startup bench | compared with | difference | tolerance |
|---|---|---|---|---|
| every case's settling time and t_settle_ms, switches working | 0.221 to 2.279 ms | remeasure.py | under 1e-5 | 1 % |
| the same, switch gates on VSS | 0.221 to 3.313 ms | remeasure.py | under 1e-5 | 1 % |
| precharge_residual_mv, switch gates on VSS | 150.901 mV | 150.902 mV, remeasure.py | under 1e-5 | 1 % |
| settle_offset_late_ms | 2.279 ms | 2.276 ms, 0.5 ms plus 3.863 tau | 0.1 % | 0.7 to 1.4 times |

## 9 Crossings

The shaper was run once outside CI at the crossings of the specification's
ranges (`tclsh doc/studies/shaper_crossings.tcl`, the size-check deck, whose
lines are the ac bench's with the noise added, run of 2026-12-23).

| crossing | supply (nA) | least V_SD margin (mV) | K (dB) | fc (Hz) | f0_ratio |
|---|---|---|---|---|---|
| ss_cold (ss, -20 C, MiM high) | 1.775 | -85.5 | none | none | none |
| ff_hot (ff, 85 C, MiM low) | 5.015 | -101.4 | -12.99 | 1751 | 1.456 |

At ss_cold section 2 sits on the output level of section 1, which leaves
its MB 1.7 mV of V_SD, so section 2 stops and the deck finds no band. At
ff_hot VG2 rises to 0.398 V and leaves M1 of section 2 with 22.0 mV of V_SD.
Both stay listed in signoff/pending.

The startup bench was run once at the same crossings on the schematic (the
deck of husgen::benches::startup_check, run of 2026-12-23).

| crossing | offset_late (ms) | other cases (ms) | t_settle_ms | precharge_residual_mv |
|---|---|---|---|---|
| ss_cold | 3.063 | 0.238 to 0.569 | 3.063 | 4.1e-5 |
| ff_hot | 0.774 | 0.290 to 0.522 | 0.774 | 1.2e-4 |

At ss_cold the offset case misses the 3 ms of start_up, since section 2 has
stopped there, and the miss is listed in signoff/pending.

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
| IREF | input | PTAT reference current drawn out of the pin, I_B/4 (0.2083 nA at 27 C) |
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
The two sections are the same, and I_B is 0.8333 nA at 27 C, following
absolute temperature. MB and the mirror reference each have 64 um2 of gate,
which the sizing takes from mismatch (Sizing of the shaper, Section 2). The
parts are built from the leaf cells as follows.

| part | W/L (um) or capacitance | built as |
|---|---|---|
| M1, each half of each section | 4/2 | 4 strings of 2 unit pfets |
| M2, each half of each section | 6/3 | 6 strings of 3 unit pfets |
| MB, each half of each section | 4/16 | 4 strings of 2 mirror units, wells on VDD |
| C1, each section | 4.53 pF | 22 MiM units in two halves with swapped plates |
| C2, each section | 0.41 pF | 2 MiM units in two halves with swapped plates |
| mirror reference | 2/32 | 2 strings of 4 mirror units, a diode from VDD to IREF |
| ladder sink feed | 2/32 | 2 strings of 4 mirror units, gate on IREF |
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

The reference is two diode strings at IREF, and their gates and drains are
the IREF pin, so VB is the pin's voltage. Each MB leg of 4/16 mirrors four
times IREF by W/L. The leg currents run 5.6 to 11.0 % under I_B at the five
corners, and the sizing's model includes this error, because it takes each
MB string's current at the diode's V_SG and MB's own V_SD. At tt the leg
error of section 1 is -8.9 % with the diode and -7.7 % with the held
reference of the next paragraph, which removes the V_SD part. About
1.2 points therefore come from the V_SD of the diode against that of MB,
and the rest mostly from the 4-unit stack of the reference strings against
the 2-unit strings of MB. A string of more units carries more than its W/L
gives against a shorter one, so 2 units carry 1.83 times what 4 carry at
the same V_SG and V_SD of 0.13 V at tt, not twice (`ngspice -b
doc/studies/string_stack.sp`, run of 2026-12-23, not repeated for the
present sizes, whose strings have the same unit counts).

A reference held at the V_SD of section 1's MB, by a replica of M1 from VCM
at the reference's share of the leg current, was compared with the diode
(`tclsh doc/studies/mirror_reference.tcl`, run of 2026-12-23, operating
points on the schematic). The following table gives the error of the leg
current against I_B over both sections and the worst supply current. The
held reference runs out of V_SD at ff_hot, where its replica keeps 6.4 mV,
and with ff_hot the diode spreads the leg current less and draws less, so
the diode is kept.

| reference | corners | leg error (%) | spread (points) | worst supply (nA) |
|---|---|---|---|---|
| held | five corners | -9.51 to -4.28 | 5.23 | 5.065 |
| diode | five corners | -10.96 to -5.64 | 5.32 | 4.996 |
| held | five corners and ff_hot | -9.51 to +11.43 | 20.94 | 5.875 |
| diode | five corners and ff_hot | -10.96 to +8.13 | 19.09 | 5.708 |

At ff_hot the diode's own V_SD falls to 64 mV, under 4 U_T, and the legs run
6.9 to 8.1 % over I_B, of which the start pull-down's leakage out of VB
gives about 1.2 points (Section 5).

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
| section 1, half p | 0.7582 | 0.7544 | 0.7630 | 0.6298 | 0.9260 | 1.0628 |
| section 1, half n | 0.7582 | 0.7544 | 0.7630 | 0.6298 | 0.9260 | 1.0628 |
| section 2, half p | 0.7675 | 0.7536 | 0.7721 | 0.6252 | 0.9372 | 1.0742 |
| section 2, half n | 0.7675 | 0.7536 | 0.7721 | 0.6252 | 0.9372 | 1.0742 |
| mirror reference (IREF) | 0.2079 | 0.2076 | 0.2082 | 0.1749 | 0.2506 | 0.2520 |
| ladder sink reference | 0.2077 | 0.2069 | 0.2090 | 0.1740 | 0.2530 | 0.2903 |
| ladder VCM | 0.2078 | 0.2048 | 0.2110 | 0.1713 | 0.2567 | 0.2965 |
| ladder VG1 | 0.1906 | 0.0511 | 0.2078 | 0.0305 | 0.2539 | 0.2952 |
| ladder VG2 | 0.0422 | 0.0045 | 0.1937 | 0.0017 | 0.2490 | 0.2939 |
| start sense string | 0.0006 | 0.0006 | 0.0007 | 0.0006 | 0.0019 | 0.0024 |
| start pull-down on VB (in the reference) | 0.0001 | 0.0000 | 0.0001 | 0.0000 | 0.0018 | 0.0029 |
| sum of the branches | 3.9084 | 3.6916 | 4.1006 | 3.0631 | 4.9915 | 5.7043 |
| idd_na of the deck | 3.9149 | 3.6973 | 4.1071 | 3.0685 | 4.9960 | 5.7084 |

The branches add up to 4 to 7 pA less than the supply current at every
corner, which flows through devices that are not listed. At ss and tt_cold
the ladder runs out of room, and the VG1 and VG2 branches carry only what
their diodes pass across the level at VSS.

## 5 Start pull-down

At enable the VDD ramp lifts VB near VDD, and IREF alone would take 0.6 to
2.7 ms to pull the gates of every MB, the reference and the feed back down.
PRE's rising edge is coupled by Xcouple onto edge and passed by Xpass onto
the gate of Xpull (the kick node), which holds VB at VSS. While PRE is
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
| tt | 0.703 | 0.813 | 0.451 | 0.780 | 0.813 | 1.866 |
| ss | 0.695 | 0.475 | 0.237 | 0.776 | 0.776 | 2.296 |
| ff | 0.709 | 0.858 | 0.877 | 0.780 | 0.877 | 1.435 |
| tt_cold | 0.728 | 0.423 | 0.117 | 0.826 | 0.826 | 2.676 |
| tt_hot | 0.696 | 0.836 | 0.893 | 0.753 | 0.893 | 1.271 |
| ss_cold | 0.715 | 0.206 | 0.489 | 0.811 | 0.811 | 3.189 |
| ff_hot | 0.531 | 0.629 | 0.678 | 0.564 | 0.678 | 0.757 |

The on-chip pulse holds at every corner, so the shaper has no START port.
VB settles 0.53 to 0.73 ms after enable, because its last millivolt settles
through the reference's gm at IREF and VB carries the gates of 32 mirror
units of MB. VCM sets the bias time at ss, tt_cold and ss_cold, where its
1 pF load charges from an I_B/4 branch, which the kick can't shorten. At
the other corners an M2 gate level sets it (VG1 at tt, VG2 at ff, tt_hot
and ff_hot), because each level carries the gates of the 36 M2 units of its
section and charges from an I_B/4 ladder branch. At ss, tt_cold and ss_cold
VG1 and VG2 sit within 9 mV of VSS, so their times are short. With the 1 ms
PRE VB settles at the same time. The fall of PRE moves VG1 and VG2 by 0.17
to 0.27 V through the precharge switches, and they are back in their bands
34 to 120 us after it (bias times of 1.034 to 1.120 ms). It also moves VCM
by 3.6 to 5.4 mV, just past its 5 mV band at ff, tt_cold and ss_cold for
under 0.2 us. With a 16.3 mV input offset, three sigma of the M1 pair of
section 1, and the 1 ms PRE, the differential output settles within 1 mV in
3.11 ms at ss, 2.99 ms at tt_cold and 3.56 ms at ss_cold, against 3.60,
3.78 and 4.93 ms without the kick. The offset builds on C1 and C2 only
after PRE falls, and without the kick the bias is still settling then
(2.29 to 3.19 ms at these corners).

The kick and its cost are given below for the 1 ms PRE. The supply peaks at
1.01 to 1.18 uA on PRE's edges with or without the kick, because the edges
move the section nodes through the precharge switches, so the peak at least
1 us clear of either edge is given. The charge is drawn from VDD over the
first 3 ms.

| corner | kick end (us) | kick node highest (V) | peak clear of PRE's edges (uA) | charge (pC) | charge without the kick (pC) | kick node after PRE falls (V) |
|---|---|---|---|---|---|---|
| tt | 10.1 | 1.290 | 0.308 | 18.15 | 8.14 | -0.060 |
| ss | 11.7 | 1.310 | 0.129 | 15.01 | 6.17 | -0.052 |
| ff | 9.1 | 1.262 | 0.493 | 20.32 | 10.09 | -0.070 |
| tt_cold | 11.7 | 1.302 | 0.127 | 12.67 | 4.23 | -0.057 |
| tt_hot | 8.8 | 1.272 | 0.498 | 23.49 | 13.12 | -0.065 |
| ss_cold | 17.8 | 1.320 | 0.075 | 7.63 | 1.99 | -0.049 |
| ff_hot | 6.5 | 1.213 | 0.067 | 19.85 | 16.64 | -0.076 |

While PRE is high the sense branch draws 0.30 to 0.48 nA, 1.7 to 1.9 times
IREF. Each string of the reference carries IREF/2, so the one-unit sense
device sees a smaller V_SG than with a single reference string. When PRE
falls VB moves by at most 0.85 mV (ss_cold), inside its band. A sense
string of two mirror units, the first size tried, moved VG2 by 1.42 mV at
tt_hot before the precharge switches were built and was cut to one unit.

When PRE falls the kick node stays at -0.049 to -0.080 V for both PRE
widths, never under -0.3 V, so the n+ drain of Xclear is never forward
biased. Edge takes the swing instead (-0.39 to -0.67 V) and holds only the
MiM plate and the p+ diffusion of Xpass and Xclamp, whose wells are on PRE.
The former pull-down, with Xcouple and Xclamp on the kick node itself, took
that node to -0.39 to -0.70 V for up to 101.5 ns. A smaller Xcouple and a
wider clamp were tried and left the node under -0.3 V (Start pull-down
study, Section 7). The layout of the pull-down must keep every n+ diffusion
off edge, the wells of Xpass and Xclamp apart from the wells on VDD, and the
kick node's wiring clear of PRE, edge and sense (Start pull-down study,
Section 6). At the operating point the subcircuit leaks 0.15 to 3.71 pA out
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
corners (`signoff run signoff/shaper.toml --out build/signoff_new -j 4`, run
of 2026-12-23).

The following table gives the figures of the rows.

| corner | idd_na (nA) | fc_hz (Hz) | k_db (dB) | f0_ratio | vsd_margin_mv (mV) |
|---|---|---|---|---|---|
| tt | 3.915 | 1091.7 | -2.31 | 1.0272 | 25.7 |
| ss | 3.699 | 961.6 | -2.14 | 1.0084 | 18.4 |
| ff | 4.110 | 1247.2 | -2.54 | 1.0349 | 19.9 |
| tt_cold | 3.068 | 1011.4 | -2.11 | 1.0058 | 13.0 |
| tt_hot | 4.996 | 1162.3 | -2.77 | 1.0267 | 17.7 |

The levels and each section's centre frequency of the same runs are given
below.

| corner | VCM (V) | VG1 (V) | VG2 (V) | 4 U_T (mV) | f0 of section 1 (Hz) | f0 of section 2 (Hz) |
|---|---|---|---|---|---|---|
| tt | 0.333 | 0.073 | 0.007 | 103.5 | 1077.4 | 1106.8 |
| ss | 0.245 | 0.009 | 0.001 | 103.5 | 957.6 | 965.6 |
| ff | 0.420 | 0.242 | 0.074 | 103.5 | 1226.3 | 1269.1 |
| tt_cold | 0.235 | 0.005 | 0.000 | 87.3 | 1008.5 | 1014.4 |
| tt_hot | 0.448 | 0.298 | 0.150 | 123.5 | 1147.3 | 1177.9 |

supply_current, centre_frequency, midband_gain, section_match and
operating_point are met on the schematic at the five corners. The least
V_SD margin is that of MB of section 2 at tt_cold (13.0 mV). Section 2 runs
0.6 to 3.5 % above section 1, because section 1's outputs carry the gates
of section 2's M1 and, at most corners, section 2's MB sits at a higher
V_SD and carries more current (Section 4). The mismatch rows of the ac
bench run at 30 samples at tt on the schematic, and every sample meets them
(supply 3.709 to 4.210 nA, fc 1016.2 to 1181.6 Hz, K -2.372 to -2.269 dB,
f0_ratio 0.984 to 1.091 with a sigma of 0.026). The greatest f0_ratio
leaves 0.009 to the 1.1 of section_match_mc, and at 300 samples three go
past it (Section 12).

The centre frequency meets its 1250 Hz limit on the schematic at ff by
2.8 Hz. The size-check deck of the sizing gives 1252.8 Hz there (Sizing of
the shaper, Section 5). The two decks agree at tt, tt_cold and tt_hot and
differ by about 5 Hz at ss and ff, which was not traced. The schematic
carries no wiring capacitance, and the sizing centres fc after extraction,
where it predicts 884 to 1131 Hz at the five corners. That prediction takes
its wiring from the extracted
section of the former sizes, and the extracted section of the present sizes
runs 12.7 to 15.4 % under the sizing's f0 of section 1 (Biquad section,
Section 5). The rows are judged after extraction once the shaper is laid
out.

## 7 Precharge and start-up

The precharge switch is an nfet_01v8 of W/L 0.42/1, the smallest width of
the kit. With PRE at 1.8 V it equalizes C1 of 4.53 pF in well under a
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
the release about one for one, because the offset charges C1 only once the
plates are free. The slowest corner is ss.

| PRE falls after enable (ms) | tt | ss | ff | tt_cold | tt_hot |
|---|---|---|---|---|---|
| 0.3 | 2.105 | 2.355 | 1.857 | 2.230 | 1.983 |
| 0.5 | 2.337 | 2.587 | 2.090 | 2.466 | 2.211 |
| 0.7 | 2.547 | 2.797 | 2.298 | 2.676 | 2.418 |
| 1.0 | 2.851 | 3.099 | 2.602 | 2.982 | 2.720 |

The release of 0.5 ms leaves 0.41 ms at ss on the schematic. Extraction
lowers f0 of the signed-off section by 18.6 to 22.0 % (785.3 Hz against
964.3 Hz at ss, Biquad section, Section 5), because the layout of the
present sizes carries 1207.2 fF of wiring. If the cascade's fc falls alike,
the 2.09 ms from the release at ss stretch to about 2.56 ms, 3.06 ms in
all, over the 3 ms of start_up. A release of 0.3 ms would give about
2.82 ms. This is an estimate from the section alone, and the row is judged
after extraction only once the shaper is laid out.

The figures of the bench on the schematic are given below for the five
corners (`signoff sim signoff/shaper.toml startup --schematic --out
build/helper_refresh/startup -j 2`, run of 2026-12-23), in ms after enable.

| corner | discharged_early | discharged_late | cycle_early | cycle_late | offset_late | t_settle_ms | precharge_residual_mv |
|---|---|---|---|---|---|---|---|
| tt | 0.369 | 0.523 | 0.369 | 0.523 | 2.337 | 2.337 | 4.9e-5 |
| ss | 0.391 | 0.523 | 0.391 | 0.523 | 2.583 | 2.583 | 2.7e-6 |
| ff | 0.505 | 0.524 | 0.505 | 0.524 | 2.096 | 2.096 | 9.3e-5 |
| tt_cold | 0.396 | 0.530 | 0.398 | 0.530 | 2.466 | 2.466 | 1.2e-5 |
| tt_hot | 0.579 | 0.573 | 0.579 | 0.573 | 2.211 | 2.211 | 7.5e-5 |

With working switches the power cycle settles as the discharged start does.
The differential output stays inside its 1 mV band in every case but the
offset case, and the output common mode sets every other time. With the
latest release it settles 23 to 30 us after PRE falls, where the channel
charge of the switches has kicked it, except at tt_hot, where it is still
settling with the bias at 0.573 ms. Note that this kick takes the output
common mode to -0.10 V at tt, -0.13 V at tt_hot and -0.15 V at ff for under
a microsecond (discharged_late, same runs), so the n+ junctions of the
switches and the wells of M2 on the outputs are forward biased by less than
0.3 V for that time. At ss and tt_cold it stays above VSS. The early
release ends at every corner before the bias has settled, which sets those
times (0.369 to 0.579 ms). Over 30 mismatch samples at tt the discharged
start with the latest release settles in 0.525 to 2.245 ms (sigma
0.446 ms), and the differential operating point spreads from -5.8 to
+6.7 mV, which is why each case is judged against its own operating point.

With every switch gate tied to VSS, the planted fault precharge_gates_off,
C1 of section 1 keeps 12 to 151 mV at the early release after the power
cycle, and the bench gives the figures below (the same command in a copy of
the project under build/helper_refresh/copy with the fault's patch applied,
run of 2026-12-23). precharge_residual fails at every corner, and start_up
at ss and tt_cold.

| corner | t_settle_ms | precharge_residual_mv |
|---|---|---|
| tt | 2.533 | 56.2 |
| ss | 3.787 | 151.2 |
| ff | 1.518 | 26.2 |
| tt_cold | 3.492 | 139.3 |
| tt_hot | 2.305 | 47.0 |

## 8 Noise

The noise bench (build/benches/noise.sp) runs the lines of the ac bench and
then .noise of the differential output with Vip as the reference source, on
a linear sweep between the -3 dB edges of the cascade from the same deck's
.ac. vin_uvrms is the output noise density squared, integrated over that
band by trapezoids, its square root divided by the peak gain. The figures
below are signoff's on the schematic (`signoff run signoff/shaper.toml` of
2026-12-23 on the sizes of Section 2).

| corner | vin_uvrms (uVrms) | -3 dB band (Hz) |
|---|---|---|
| tt | 80.66 | 407.3 to 2926.4 |
| ss | 75.85 | 359.8 to 2569.9 |
| ff | 86.81 | 464.4 to 3349.6 |
| tt_cold | 70.55 | 379.7 to 2694.1 |
| tt_hot | 94.66 | 429.6 to 3144.7 |

input_noise (at most 150 uVrms) is met at the five corners. The noise
grows with temperature and with the lower midband gain of the hot corner,
so tt_hot is the worst corner, with 55 uVrms of margin. At tt the sizing's nodal
prediction on the schematic gives 77.89 uVrms against the bench's 80.66
(tests/noise.test), and tools/remeasure.py integrates the written density
again to 80.6609 against 80.6610 uVrms.

## 9 Linearity and dynamic range

The thd bench (build/benches/thd.sp) runs the lines of the ac bench and of
the noise bench and then three transients of a differential sine at the
deck's own fc, half the amplitude on each input in opposite phase. Each
run starts from the operating point, settles for 8 periods and is analysed
over the next 4 whole periods with a largest step of 1/256 of a period.
ngspice's fourier takes fc/4 as its fundamental, so harmonics 2 to 9 of the
sine are its bins 8 to 36 in steps of 4. The first run is at 30 mV peak,
the second at the amplitude that the square law of HD3 gives for 1 % THD,
and the third at the amplitude of the line through both in log THD against
log amplitude. vin_1pct_mv is the third amplitude, and a THD outside 0.9 to
1.1 % in that run voids the bench with an "Error: thd:" line. dr_db is the
rms input at 1 % THD, vin_1pct_mv over root two, over vin_uvrms, as a power
ratio. The figures below are from `signoff sim signoff/shaper.toml thd
--schematic -j 2` of 2026-12-23.

| corner | vin_1pct_mv (mV) | THD of the third run (%) | dr_db (dB) | THD at 30 mV (%) |
|---|---|---|---|---|
| tt | 30.15 | 1.0000 | 48.44 | 0.990 |
| ss | 29.93 | 1.0000 | 48.91 | 1.005 |
| ff | 30.61 | 1.0000 | 47.94 | 0.961 |
| tt_cold | 27.10 | 1.0000 | 48.68 | 1.221 |
| tt_hot | 36.14 | 1.0000 | 48.63 | 0.693 |

linear_input (at least 15 mV) and the stretch row dynamic_range (at least
45 dB) are met at the five corners. The THD is odd order, because the
schematic is symmetric (HD3 1.0 % and HD2 1e-5 % of the fundamental at tt). Over the 30 mismatch samples at tt of
the same run the amplitude at 1 % THD is 25.82 to 30.32 mV, so mismatch
lowers it by up to 14 % through even order, and linear_input_mc is met.
At the worst of the 300 samples of `make mc` (sample 114, 25.20 mV) HD2 is
0.72 % and HD3 0.70 % of the fundamental, where at tt without mismatch HD2
is under 1e-5 %.

The method was checked on stand-in decks that run exactly the bench's lines
(tests/thd.test, run of 2026-12-23). A linear RC bandpass gives 2.5e-12 %.
A cubic B-source y = x + a x^3, written with explicit products, gives
0.87591 % at 30 mV against 0.87634 % by hand, and the amplitude search on
it finds 32.116 mV against 32.108 mV. tools/remeasure.py computes the THD
again from the written vectors of the third run over the same 4 periods
and gives 1.0001 % against the deck's 1.0000 % at tt. A longer run outside
CI, 16 periods settled and 8 analysed at 1/512 of a period, gave 30.160 mV
and 48.445 dB against 30.149 mV and 48.442 dB.

## 10 Figure of merit

The thd bench also prints fom_j, Eq. 1 of the single-branch paper, P / (N
fc DR) with P the supply power VDD times the supply current, N = 4 and DR
as a power ratio. The paper gives 9.98e-18 J at 47 dB for its own filter.
The figures below come from the run of Section 9.

| corner | power (nW) | fc (Hz) | dr_db (dB) | fom_j (J) |
|---|---|---|---|---|
| tt | 2.349 | 1091.7 | 48.44 | 7.70e-18 |
| ss | 2.219 | 961.6 | 48.91 | 7.41e-18 |
| ff | 2.466 | 1247.2 | 47.94 | 7.95e-18 |
| tt_cold | 1.841 | 1011.4 | 48.68 | 6.17e-18 |
| tt_hot | 2.998 | 1162.3 | 48.63 | 8.85e-18 |

The shaper is under the paper's figure at every corner on the schematic.
tests/thd.test computes Eq. 1 by hand from the printed supply current,
sine frequency and dr_db at tt and holds fom_j within 0.1 % of it.

## 11 Tuning

The tune bench (build/benches/tune.sp) scales IREF by a parameter and runs
.op and .ac of the differential output from 1 Hz to 1 MHz at 25 points per
decade at each trial. A trial works when every MB, M1 and M2 string keeps
4 U_T of V_SD, as the ac bench's vsd_margin_mv of 0 or more, and both -3 dB
edges of the cascade lie inside the sweep. From nominal IREF the search
steps out by half an octave on each side, up to 5 octaves, and stops at the
first trial that fails. It then bisects 4 times between that trial and the
last that worked, so each extreme is found to 1/32 of an octave. A bound
that still works is taken as the extreme. fc_min_hz and fc_max_hz are fc
at the two extremes, and k_spread_db is the largest minus the least peak
gain of every working trial. The figures below are from `signoff sim
signoff/shaper.toml tune --schematic -j 1` of 2026-12-23.

| corner | fc_min_hz (Hz) | IREF at fc_min, of nominal | fc_max_hz (Hz) | IREF at fc_max, of nominal | k_spread_db (dB) |
|---|---|---|---|---|---|
| tt | 38.4 | 1/32, the bound | 10505 | 11.3 | 0.66 |
| ss | 32.2 | 1/32, the bound | 1229 | 1.30 | 0.15 |
| ff | 313.4 | 0.229 | 31859 | 32, the bound | 0.51 |
| tt_cold | 34.5 | 1/32, the bound | 1211 | 1.22 | 0.32 |
| tt_hot | 827.7 | 0.692 | 1792 | 1.58 | 0.24 |

tuning_gain_spread (at most 3 dB) is met at the five corners. The stretch
rows tuning_low (at most 125 Hz) and tuning_high (at least 16 kHz) are
missed, tuning_low at ff and tt_hot and tuning_high at every corner but ff.
The window has 13.0 to 25.7 mV of V_SD margin at nominal IREF (Section 6),
so little room is left to tune. Above nominal the V_SG of M1 and M2 grows, and MB of
section 2 runs out of V_SD, at ss and tt_cold near 1.2 to 1.3 times IREF
(98.4 mV against 103.5 mV at 1.4 times at ss). Below
nominal at ff and tt_hot the ladder's levels rise faster than the sections'
own nodes, and M1 of section 2 falls under 4 U_T (at 0.67 times IREF at
tt_hot, ptat of 0.8, it keeps 122.2 mV against 123.5 mV). These currents were run with
the ac bench on the schematic, as `signoff sim signoff/shaper.toml ac
--schematic --corner ss --at ptat=1.4` of 2026-12-23. Note that the margin is not monotonic in IREF. At tt_hot it is under zero
from about 1.6 to 5 times IREF and above zero again at 7.6 times, so the
search steps out from nominal and does not bisect from the bounds.

At 4 times IREF at tt, the trial gives fc of 3993.9 Hz, where Eq. 11 with
gm from Eq. 12 and the strings' gds from the device model gives 4007.5 Hz
(tests/tune.test, run of 2026-12-23).

## 12 Mismatch

MB and the mirror reference take their gate area from mismatch (Section 2
and the sizing report, Section 2). signoff judges every sampled row at 30
fixed-seed samples at tt in CI. `make mc` runs the ac, noise, thd and
startup benches at 300 samples at tt on the schematic, and
tools/mismatch_report.tcl writes the yield, mean, sigma and worst sample of
every row into doc/mismatch.md. The run of 2026-12-23 on the sizes of
Section 2 gave the figures below.

| row | limit | yield of 300 | mean | sigma | worst |
|---|---|---|---|---|---|
| supply_current_mc | at most 8 nA | 100 % | 3.932 nA | 0.112 nA | 4.241 nA |
| centre_frequency_mc | 750 to 1250 Hz | 100 % | 1096.5 Hz | 32.2 Hz | 1185.2 Hz |
| midband_gain_mc | at least -4 dB | 100 % | -2.320 dB | 0.024 dB | -2.377 dB |
| linear_input_mc | at least 15 mV | 100 % | 29.64 mV | 0.80 mV | 25.20 mV |
| start_up_mc | at most 3 ms | 100 % | 1.329 ms | 0.452 ms | 2.367 ms |
| section_match_mc | 0.9 to 1.1 | 99.0 % | 1.0289 | 0.0275 | 1.1139 |

Every row of the specification holds at every one of the 300 samples. The
input noise stays at 80.45 to 81.67 uVrms and the dynamic range at 46.85
to 48.45 dB. The project's own row section_match_mc misses at 3 of the 300
samples (1.1009, 1.1139 and 1.1064 at samples 64, 252 and 254), where
section 2 runs 10 to 11 % above section 1 while the cascade's fc stays at
1103 to 1185 Hz. The 30 samples of CI give 0.984 to 1.091 and meet it.
The sizing's rule takes 2.5 hand sigmas of f0_ratio about 1, but the
ratio sits at 1.027 without mismatch and at 1.029 on average, because
section 1's outputs carry the gates of section 2's M1 and section 2's MB
runs at 245 mV of V_SD against 129 mV (Section 6). Counted with an offset
of 0.027, the rule would take eight MB strings (128 um2) instead of four.
The miss is listed in signoff/pending.

## 13 Comparisons

Each kind of figure of the ac bench is compared once at tt 27 C with a hand
calculation or a second simulation in tests/benches.test, on the ladder
sizes of specs/section_ladder.tcl (run of 2026-12-23).

| figure | ac bench | compared with | difference | tolerance |
|---|---|---|---|---|
| fc | 1050.5 Hz | 1066.6 Hz, Eq. 11 with the strings' gds from the device model at tt | 1.5 % | 5 % |
| K | -2.022 dB | -2.056 dB, the same prediction | 0.03 dB | 0.5 dB |
| f0_ratio | 1.0278 | 1.0178, the two section benches run apart (1044.9 and 1063.5 Hz) | 1.0 % | 3 % |
| idd_na | 4.1983 nA | 4.1945 nA, the sum of 14 branch currents of the same operating point | 0.09 % | 1 % |

The other benches are compared at tt 27 C on the chosen sizes of
build/size/shaper.tcl in tests/noise.test, tests/thd.test, tests/tune.test
and tests/remeasure.test (runs of 2026-12-23). tools/remeasure.py measures
fc and K again from the gain that the ac bench writes, the band noise from
the density that the noise bench writes, the THD from the vectors of the
thd bench's third run, and the settling times and residual from the
vectors that each startup case writes.

| figure | bench | compared with | difference | tolerance |
|---|---|---|---|---|
| fc_hz of the ac bench | 1091.72 Hz | 1091.69 Hz, remeasure.py | under 0.01 % | 1 % |
| k_db of the ac bench | -2.3104 dB | the same, remeasure.py | under 0.001 dB | 0.1 dB |
| vin_uvrms of the noise bench | 80.661 uVrms | 80.661 uVrms, remeasure.py | under 0.01 % | 1 % |
| vin_uvrms of the noise bench | 80.66 uVrms | 77.89 uVrms, the sizing's nodal prediction on the schematic | 3.5 % | 10 % |
| thd_pct of the thd bench | 1.0000 % | 1.0001 %, remeasure.py over the same 4 periods | 0.01 % | 1 % |
| fom_j of the thd bench | 7.70e-18 J | Eq. 1 by hand from the printed idd_na, sine_hz and dr_db | under 0.1 % | 0.1 % |
| fc of the tune bench at 4 times IREF | 3993.9 Hz | 4007.5 Hz, Eq. 11 with gm from Eq. 12 and the strings' gds | 0.34 % | 5 % |
| every startup case's settling time and t_settle_ms, switches working | 0.369 to 2.337 ms | remeasure.py | under 1e-5 | 1 % |
| the same, switch gates on VSS | 0.368 to 2.533 ms | remeasure.py | under 1e-5 | 1 % |
| precharge_residual_mv, switch gates on VSS | 56.216 mV | 56.216 mV, remeasure.py | under 1e-5 | 1 % |
| settle_offset_late_ms | 2.337 ms | 2.357 ms, 0.5 ms plus 3.846 tau | 0.8 % | 0.7 to 1.4 times |

The offset case is compared with a hand estimate. The 16.34 mV offset
appears at the output as a = 16.45 mV while PRE is high, and after the
release it decays through the two cascaded high-pass poles of the C1 nodes
as a (1 - x) exp(-x), with x = t / tau and tau = 2 C1 / gm = 2 (4.533 pF) /
(18.78 nS) = 0.483 ms. It leaves the 1 mV band for the last time at
x = 3.846.

## 14 Crossings

The shaper was run once outside CI at the crossings of the specification's
ranges (`tclsh doc/studies/shaper_crossings.tcl`, the size-check deck, whose
lines are the ac bench's with the noise added, run of 2026-12-23).

| crossing | supply (nA) | least V_SD margin (mV) | K (dB) | fc (Hz) | f0_ratio |
|---|---|---|---|---|---|
| ss_cold (ss, -20 C, MiM high) | 1.867 | -85.4 | none | none | none |
| ff_hot (ff, 85 C, MiM low) | 5.708 | -96.3 | -10.91 | 1795 | 1.389 |

At ss_cold section 2 sits on the output level of section 1, which leaves
its MB 1.9 mV of V_SD, so section 2 stops and the deck finds no band. At
ff_hot VG2 rises to 0.381 V and leaves M1 of section 2 with 27.1 mV of V_SD.
Both stay listed in signoff/pending.

The startup bench was run once at the same crossings on the schematic (the
deck of husgen::benches::startup_check, run of 2026-12-23 in
build/helper_refresh/startup_crossings).

| crossing | offset_late (ms) | other cases (ms) | t_settle_ms | precharge_residual_mv |
|---|---|---|---|---|
| ss_cold | 3.033 | 0.414 to 0.599 | 3.033 | 2.0e-5 |
| ff_hot | 0.784 | 0.434 to 0.524 | 0.784 | 5.0e-5 |

At ss_cold the offset case misses the 3 ms of start_up, since section 2 has
stopped there, and the miss is listed in signoff/pending.

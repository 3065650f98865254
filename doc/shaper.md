# Shaper

The shaper is the fourth-order band-pass filter of the wake-up channel. Two
identical single-branch biquad sections (doc/section.md) are cascaded with no
buffer, since the gate of M1 is a high-impedance input. A bias mirror sets
the gate VB of every MB from the reference current IREF, a level ladder makes
the input common mode VCM and the M2 gate levels VG1 and VG2, and a start
pull-down brings VB to its operating point at enable. The cell is written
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
| PRE | input | 1.8 V logic, active high, rising at enable |
| VDD | supply | 0.6 V |
| VSS | ground | 0 V |

PRE drives only the start pull-down until the precharge switches are built.
Its rising edge starts the kick, so PRE must rise with enable, and the kick
needs no START port (Section 5). The latest release of PRE comes with the
precharge switches and the startup bench.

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

The start pull-down is built from kit devices and one mirror unit.

| device | kind | size (um) | nodes |
|---|---|---|---|
| Xcouple | cap_mim_m3_1 | 4 x 4 | PRE to the kick node |
| Xpull | nfet_01v8 | W/L 0.42/1 | drain on VB, gate on the kick node |
| Xsense | 1 mirror unit | W/L 1/8 | gate on VB, from VDD |
| Xenable | nfet_01v8 | W/L 0.42/1 | gate on PRE, in series with the sense |
| Xdiode, Xclear | nfet_01v8 | W/L 0.42/4 | mirror of the sense current, Xclear's drain on the kick node |
| Xclamp | pfet_01v8_lvt | W/L 4/0.35 | gate and drain on the kick node, source on VSS, well on PRE |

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
down. PRE's rising edge is coupled by Xcouple onto the gate of Xpull, which
holds VB at VSS. While PRE is high Xsense, enabled by Xenable, senses VB, and
its mirror Xdiode and Xclear clears the kick node once VDD has risen well
above the held VB, so the kick ends on VB itself and VB settles from below.
When PRE falls Xclamp holds the kick node, and its well on PRE keeps its own
junctions off.

The settling was run outside CI from a VDD ramp of 10 us that starts at
0 V, with IREF ramped with VDD, 1 pF on VCM, the inputs on VCM, and PRE of
1.8 V rising at enable for 0.1 ms or 1 ms, on the schematic at the five
corners and both crossings (`tclsh doc/studies/start_pulldown.tcl`, run of
2026-12-23, doc/studies/start_pulldown.md). Each time below is the last time
from enable at which the node is outside its band, 1 mV for VB, VG1 and VG2
and 5 mV for VCM, against its operating point with PRE low. The bias time is
the latest of the four, and it is the same within 1 us for both PRE widths.

| corner | VB (ms) | VG1 (ms) | VG2 (ms) | VCM (ms) | bias (ms) | bias without the kick (ms) |
|---|---|---|---|---|---|---|
| tt | 0.415 | 0.479 | 0.264 | 0.668 | 0.668 | 1.264 |
| ss | 0.409 | 0.279 | 0.106 | 0.665 | 0.665 | 1.555 |
| ff | 0.419 | 0.503 | 0.518 | 0.668 | 0.668 | 0.929 |
| tt_cold | 0.429 | 0.245 | 0.027 | 0.712 | 0.712 | 1.805 |
| tt_hot | 0.411 | 0.491 | 0.523 | 0.639 | 0.639 | 0.756 |
| ss_cold | 0.420 | 0.087 | 0.216 | 0.695 | 0.695 | 2.127 |
| ff_hot | 0.315 | 0.376 | 0.410 | 0.511 | 0.511 | 0.539 |

The on-chip pulse holds at every corner, so the shaper has no START port.
VCM sets the bias time everywhere, because its 1 pF load charges from an
I_B/4 branch, which the kick can't shorten. At ss, tt_cold and ss_cold VG1
and VG2 sit within 9 mV of VSS, so their times are short. With a 16.3 mV
input offset, three sigma of the M1 pair of section 1, the differential
output settles within 1 mV in 1.53 ms at ss, 1.41 ms at tt_cold and
2.35 ms at ss_cold, against 2.90, 2.98 and 3.91 ms without the kick.

The kick and its cost are given below for the 1 ms PRE. The supply peaks on
PRE's 10 ns edge, which draws a displacement current from VDD, so the peak
from 1 us on is given as well. The charge is drawn from VDD over the first
3 ms.

| corner | kick end (us) | supply peak (uA) | peak from 1 us (uA) | charge (pC) | charge without the kick (pC) | kick node after PRE falls (V) |
|---|---|---|---|---|---|---|
| tt | 10.3 | 0.335 | 0.196 | 15.35 | 9.27 | -0.564 |
| ss | 12.2 | 0.287 | 0.080 | 13.26 | 7.97 | -0.645 |
| ff | 8.9 | 0.399 | 0.316 | 16.57 | 10.57 | -0.468 |
| tt_cold | 12.2 | 0.325 | 0.078 | 11.12 | 6.15 | -0.615 |
| tt_hot | 8.8 | 0.354 | 0.291 | 19.32 | 13.24 | -0.494 |
| ss_cold | 19.8 | 0.286 | 0.048 | 6.78 | 3.43 | -0.695 |
| ff_hot | 6.1 | 0.423 | 0.053 | 16.87 | 14.70 | -0.387 |

While PRE is high the sense branch draws 0.53 to 0.84 nA, 3.1 to 3.5 times
IREF. When PRE falls VB moves by at most 0.33 mV and VG2 by at most 0.71 mV,
inside their bands. A sense string of two mirror units, the first size
tried, moved VG2 by 1.42 mV at tt_hot and was cut to one unit.

Note that the kick node goes to -0.39 to -0.70 V when PRE falls and stays
under -0.3 V for 6.8 to 90.6 ns, which forward biases the n+ drain of Xclear
for that time. This risk is open and listed in signoff/pending. At the
operating point the subcircuit leaks 0.12 to 3.66 pA out of VB, 1.0 % of
IREF at tt_hot and 1.5 % at ff_hot, which raises every mirrored current by
that fraction.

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
| tt | 3.749 | 1107.0 | -2.24 | 1.0262 | 25.5 |
| ss | 3.539 | 973.9 | -2.09 | 1.0077 | 13.1 |
| ff | 3.931 | 1265.2 | -2.45 | 1.0303 | 30.9 |
| tt_cold | 2.928 | 1021.3 | -1.97 | 1.0051 | 8.8 |
| tt_hot | 4.776 | 1181.7 | -2.83 | 1.0214 | 15.8 |

The levels and each section's centre frequency of the same runs are given
below.

| corner | VCM (V) | VG1 (V) | VG2 (V) | 4 U_T (mV) | f0 of section 1 (Hz) | f0 of section 2 (Hz) |
|---|---|---|---|---|---|---|
| tt | 0.335 | 0.076 | 0.007 | 103.5 | 1092.9 | 1121.5 |
| ss | 0.247 | 0.009 | 0.001 | 103.5 | 970.2 | 977.6 |
| ff | 0.422 | 0.246 | 0.078 | 103.5 | 1246.7 | 1284.4 |
| tt_cold | 0.236 | 0.005 | 0.000 | 87.3 | 1018.6 | 1023.8 |
| tt_hot | 0.451 | 0.302 | 0.156 | 123.5 | 1169.4 | 1194.4 |

supply_current, midband_gain, section_match and operating_point are met on
the schematic at the five corners. The least V_SD margin is that of MB of
section 2 at tt_cold (8.8 mV). Section 2 runs 0.5 to 3.0 % above section 1,
because section 1's outputs carry the gates of section 2's M1 and, at most
corners, section 2's MB sits at a higher V_SD and carries more current. The mismatch
rows of the ac bench run at 30 samples at tt on the schematic, and every
sample meets them (supply 3.531 to 4.123 nA, fc 1042.1 to 1207.3 Hz, K
-2.276 to -2.209 dB).

The centre frequency misses its 1250 Hz limit on the schematic at ff. The
schematic carries no wiring capacitance, and the sizing centres fc after
extraction, where it predicts 886 to 1128 Hz at the five corners. The row is
listed in signoff/pending until the shaper is laid out and judged after
extraction.

## 7 Comparisons

Each kind of figure of the ac bench is compared once at tt 27 C with a hand
calculation or a second simulation in tests/benches.test, on the ladder
sizes of specs/section_ladder.tcl (run of 2026-12-23).

| figure | ac bench | compared with | difference | tolerance |
|---|---|---|---|---|
| fc | 1050.5 Hz | 1066.6 Hz, Eq. 11 with the strings' gds from the device model at tt | 1.5 % | 5 % |
| K | -2.022 dB | -2.056 dB, the same prediction | 0.03 dB | 0.5 dB |
| f0_ratio | 1.0278 | 1.0178, the two section benches run apart (1044.9 and 1063.5 Hz) | 1.0 % | 3 % |
| idd_na | 4.1983 nA | 4.1945 nA, the sum of 14 branch currents of the same operating point | 0.09 % | 1 % |

## 8 Crossings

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

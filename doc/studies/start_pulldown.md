# Start pull-down study

The start pull-down of the shaper top holds the mirror gate VB (the IREF node)
at VSS from enable. PRE's rising edge is coupled by a 4 x 4 um MiM onto the
gate (the kick node) of an nfet_01v8 pull-down on VB. While PRE is high a 1/8
sense device of one mirror unit, enabled by PRE through an nfet, senses VB,
and its nfet mirror clears the kick node once VDD has risen well above the
held VB, so the kick ends on VB itself and VB settles from below. A
pfet_01v8_lvt clamp with its well on PRE holds the kick node when PRE falls.
The devices are listed in the following table.

| device | kind | size (um) | nodes |
|---|---|---|---|
| Xcouple | cap_mim_m3_1 | 4 x 4 | PRE, kick |
| Xpull | nfet_01v8 | W/L 0.42/1 | drain VB, gate kick |
| Xsense | one mirror unit | W/L 1/8 | gate VB, VDD to sense_top |
| Xenable | nfet_01v8 | W/L 0.42/1 | gate PRE, sense_top to sense |
| Xdiode, Xclear | nfet_01v8 | W/L 0.42/4 | mirror from sense, Xclear drain on kick |
| Xclamp | pfet_01v8_lvt | W/L 4/0.35 | source VSS, gate and drain kick, well PRE |

With the pull-down as written, VB is within 1 mV of its operating point
0.31 to 0.43 ms after enable, VG1 and VG2 within 0.53 ms, and VCM within
5 mV in 0.51 to 0.71 ms, at the five corners and both crossings. Without the
pull-down the same bias takes 0.54 to 2.13 ms. The on-chip pulse therefore
holds at every corner and no START port is needed. VCM, with its 1 pF load
on an I_B/4 branch, sets the last of this time at every corner and for both
PRE widths. The falling edge of PRE moves VB by at most 0.33 mV, and VG1 and
VG2 stay within their 1 mV band (VG2 by at most 0.71 mV, at tt_hot). The
former sense string of two mirror units stepped VB about twice as far and
took VG2 out of its band again at tt_hot and ff_hot, which is why the string
was cut to one unit (Section 8).

## 1 Set-up

The study is run from the project's root as

    tclsh doc/studies/start_pulldown.tcl ?SIZES?

where SIZES defaults to build/size/shaper.tcl. The script copies SIZES to
build/study_start/sizes.tcl and writes its decks, logs and traces under
build/study_start/decks. The run below, of 2026-12-23, used a copy of
build/size/shaper.tcl made before the run (build/study_start/shaper.tcl,
I_B = 0.8013 nA at 27 C, M1 of 2/4, M2 of 2/3 and MB of 2/2 in both sections,
and the reference of 4/1). The shaper text is the netlist writer's at commit
1ee4d58, which has the diode mirror reference (Mirror reference study,
Section 3), with its sense string cut to one mirror unit
(`strings sense 1 1 ...` in husgen::netlist::start). The 41 transients took
about 2 minutes, with one thread per ngspice run and two runs at a time.

Every deck holds the kit models of the corner with its MiM class (high at ss
and ss_cold, low at ff and ff_hot), cells/nfet_unit.spice and the shaper file
of the netlist writer, followed by the bench below.

| item | value |
|---|---|
| device under test | `Xdut inp inn outp outn vcm iref pre vdd 0 shaper` |
| VCM load | 1 pF to VSS |
| VDD | 0 V to 0.6 V in 10 us from enable |
| IREF | ptat times I_B/4 (0.2003 nA at 27 C), drawn out of the pin, ramped with VDD |
| inputs | INP and INN on VCM through 0 V sources |
| PRE | 1.8 V, rising at enable, 10 ns edges, high for 0.1 ms or 1 ms |
| analysis | `.op` with PRE low, then `tran 0.1u 5m 0 0.5u uic`, Gear integration |

The cases are the five corners and the two crossings (ss_cold, ff_hot) with
PRE of 0.1 ms and 1 ms, and the same corners without the pull-down (the
Xstart line taken out of the written text) at 1 ms. Without an offset the
differential output of the symmetric schematic stays under 1 uV, so a second
set holds a 16.3 mV input offset (three sigma of the M1 pair of section 1,
from A_VT = 10.89 mV um and its 8 um2 of gate, husgen architecture, Section
3.3) at ss, tt_cold and ss_cold, with and without the pull-down. A third set
repeats the cases of the first with the pull-down, at both PRE widths, with
the former sense string of two mirror units in series put in place of the
written one (the trial set of the script). In every deck with the pull-down a
0 V source between IREF and the VB port of Xstart meters what the subcircuit
draws from VB.

The final value of every trace is its value at the `.op` of the same deck
with PRE low. A settling time is the last time from enable at which a trace
is outside its band (1 mV for VB, VG1, VG2 and the differential output VD,
5 mV for VCM), interpolated to the band edge. The bias time is the latest of
VB, VG1, VG2 and VCM. Each run ends within 0.06 mV of its `.op`, apart from
VD of the slowest offset case (0.29 mV at 5 ms, ss_cold without the
pull-down). The kick is taken to end at the last time, while PRE is high,
that the pull-down sinks more than IREF. The supply charge is the integral of
the VDD current over the first 3 ms.

Trapezoidal integration makes the capacitor currents ring from step to step,
by about 1 nA in the supply current, so the decks use Gear. The tt_hot deck
with the 1 ms PRE was run again with a step limit of 0.2 us and reltol of
1e-4 (in build/study_start/fine). It gave the bias time within 0.2 us, the
settling times of VB, VG1 and VG2 within 5 us, the supply charge within 0.2 %
and the kick node's lowest value within 3 mV of the run below, and the
largest departure of VG2 after PRE falls as 0.66 mV against 0.71 mV.

## 2 Settling

The written start pull-down gave the following settling times from enable.

| corner | PRE | VB (ms) | VG1 (ms) | VG2 (ms) | VCM (ms) | bias (ms) |
|---|---|---|---|---|---|---|
| tt      | 0.1 ms | 0.415 | 0.479 | 0.264 | 0.668 | 0.668 |
| tt      | 1 ms   | 0.415 | 0.479 | 0.264 | 0.669 | 0.669 |
| ss      | 0.1 ms | 0.409 | 0.279 | 0.106 | 0.665 | 0.665 |
| ss      | 1 ms   | 0.409 | 0.279 | 0.101 | 0.665 | 0.665 |
| ff      | 0.1 ms | 0.419 | 0.503 | 0.518 | 0.668 | 0.668 |
| ff      | 1 ms   | 0.419 | 0.503 | 0.518 | 0.668 | 0.668 |
| tt_cold | 0.1 ms | 0.429 | 0.245 | 0.027 | 0.712 | 0.712 |
| tt_cold | 1 ms   | 0.429 | 0.245 | 0.027 | 0.712 | 0.712 |
| tt_hot  | 0.1 ms | 0.411 | 0.491 | 0.523 | 0.639 | 0.639 |
| tt_hot  | 1 ms   | 0.411 | 0.491 | 0.523 | 0.640 | 0.640 |
| ss_cold | 0.1 ms | 0.420 | 0.087 | 0.216 | 0.695 | 0.695 |
| ss_cold | 1 ms   | 0.420 | 0.087 | 0.216 | 0.695 | 0.695 |
| ff_hot  | 0.1 ms | 0.315 | 0.376 | 0.410 | 0.511 | 0.511 |
| ff_hot  | 1 ms   | 0.317 | 0.377 | 0.412 | 0.511 | 0.511 |

The kick holds VB at VSS (never more than 0.24 mV below it) until it ends
6.1 to 19.8 us after enable, and VB then rises to its operating point from
below. The 0.1 ms PRE falls while VB is still 13 to 36 mV low, which leaves
the bias time unchanged. With the 1 ms PRE the falling edge disturbs a
settled bias by less than its bands (Section 5), and the two PRE widths give
the same bias time within 1 us. At ss, tt_cold and ss_cold, VG1 and VG2 sit
within 9 mV of VSS (the diode tie), so their times are short and depend on
where the trace passes the band edge. VG2 at ss is still 1.0 mV under its
final value near 0.1 ms, and the fall of the 0.1 ms PRE takes it to 1.08 mV,
which gives 0.106 ms against 0.101 ms. The last 5 mV of VCM is the
exponential tail of the 1 pF load on the I_B/4 diode branch, which the
pull-down can't shorten.

## 3 Gain of the kick

The following table compares the written pull-down (PRE of 1 ms for VD, 0.1 ms
otherwise) with the same deck without it.

| corner | VB, kick (ms) | VB, none (ms) | bias, kick (ms) | bias, none (ms) | VD with offset, kick (ms) | VD with offset, none (ms) |
|---|---|---|---|---|---|---|
| tt      | 0.415 | 0.909 | 0.668 | 1.264 | | |
| ss      | 0.409 | 1.080 | 0.665 | 1.555 | 1.532 | 2.902 |
| ff      | 0.419 | 0.741 | 0.668 | 0.929 | | |
| tt_cold | 0.429 | 1.245 | 0.712 | 1.805 | 1.412 | 2.977 |
| tt_hot  | 0.411 | 0.641 | 0.639 | 0.756 | | |
| ss_cold | 0.420 | 1.479 | 0.695 | 2.127 | 2.346 | 3.910 |
| ff_hot  | 0.315 | 0.446 | 0.511 | 0.539 | | |

Without the pull-down VB is first lifted to 593 to 598 mV by the VDD ramp.
The kick gains most where the reference current is least (1.43, 1.09 and
0.89 ms of bias time at ss_cold, tt_cold and ss) and little at ff_hot, where
VCM alone settles faster without the kick (0.336 ms against 0.511 ms)
because the sinks are still off while its diode charges the load. With the
offset the differential output settles 1.37 to 1.56 ms earlier, and at
ss_cold only the kicked start meets 3 ms. Note that section 2 stops at
ss_cold (the listed ss_cold crossing of the shaper), so the ss_cold rows are
on a shaper that does not pass its ac rows.

## 4 Supply

The supply figures of the written pull-down and of the deck without it are
given below. The peak over the whole run falls on PRE's 10 ns edge, which
draws a displacement current from VDD, so the peak from 1 us on is given as
well. The sense branch is the VDD current just before the 1 ms PRE falls
less the current at the operating point.

| corner | IDD peak, kick (uA) | IDD peak from 1 us, kick (uA) | IDD peak from 1 us, none (uA) | charge to 3 ms, kick 0.1 ms (pC) | charge to 3 ms, kick 1 ms (pC) | charge to 3 ms, none (pC) | sense branch (nA) |
|---|---|---|---|---|---|---|---|
| tt      | 0.335 | 0.196 | 0.023 | 14.73 | 15.35 |  9.27 | 0.648 |
| ss      | 0.287 | 0.080 | 0.012 | 12.65 | 13.26 |  7.97 | 0.644 |
| ff      | 0.399 | 0.316 | 0.036 | 15.94 | 16.57 | 10.57 | 0.653 |
| tt_cold | 0.325 | 0.078 | 0.012 | 10.61 | 11.12 |  6.15 | 0.530 |
| tt_hot  | 0.354 | 0.291 | 0.036 | 18.56 | 19.32 | 13.24 | 0.796 |
| ss_cold | 0.286 | 0.048 | 0.005 |  6.28 |  6.78 |  3.43 | 0.526 |
| ff_hot  | 0.423 | 0.053 | 0.046 | 16.11 | 16.87 | 14.70 | 0.835 |

From 1 us on, the kicked start draws most at the end of the VDD ramp and in
the tens of microseconds after it, while VB is far below its operating point
and every MB and ladder branch runs hard. The kick costs 1.4 to 6.1 pC over
the first 3 ms, and the sense branch runs at 3.1 to 3.5 IREF while PRE is
high.

## 5 Falling edge of PRE

When PRE falls, the edge first pulls VB down by 0.15 to 0.23 mV. The sense
device then turns off, and the charge under its gate moves VB up by 0.06 to
0.33 mV within 15 us of the edge. With the sense gate on a fixed source at
VB's operating point (one run at tt_hot with the 1 ms PRE, made on the former
string of two mirror units, outside the script) only the dip of 0.16 mV was
left on VB, and VG2 stayed within 0.06 mV of its operating point. The largest
departure from the operating point after the 1 ms PRE falls is given below.

| corner | VB (mV) | VG1 (mV) | VG2 (mV) |
|---|---|---|---|
| tt      | 0.19 | 0.22 | 0.12 |
| ss      | 0.21 | 0.10 | 0.09 |
| ff      | 0.19 | 0.28 | 0.33 |
| tt_cold | 0.21 | 0.06 | 0.05 |
| tt_hot  | 0.31 | 0.48 | 0.71 |
| ss_cold | 0.23 | 0.03 | 0.01 |
| ff_hot  | 0.33 | 0.41 | 0.62 |

At ff, tt_hot and ff_hot the VB figure is the rise, and the ladder passes it
on to VG1 and VG2 with gain. At the other corners it is the dip at the edge.
Every trace stays within its 1 mV band. Because the step comes with the
release of PRE, it reaches the signal nodes after the precharge switches have
opened.

## 6 Kick node

The kick node gave the following figures for the 1 ms PRE. The 0.1 ms PRE
gives the same highest value and kick end, the lowest value within 3 mV and
the time under -0.3 V within 0.4 ns, apart from 73.3 ns at ss_cold.

| corner | highest (V) | kick end (us) | lowest after PRE falls (V) | under -0.3 V (ns) |
|---|---|---|---|---|
| tt      | 1.672 | 10.3 | -0.564 | 10.7 |
| ss      | 1.689 | 12.2 | -0.645 | 21.9 |
| ff      | 1.645 |  8.9 | -0.468 |  8.4 |
| tt_cold | 1.674 | 12.2 | -0.615 | 18.2 |
| tt_hot  | 1.658 |  8.8 | -0.494 |  8.7 |
| ss_cold | 1.689 | 19.8 | -0.695 | 90.6 |
| ff_hot  | 1.566 |  6.1 | -0.387 |  6.8 |

The negative swing reaches -0.39 to -0.70 V and follows the threshold of the
clamp, deepest at ss_cold and shallowest at ff_hot. It is short, because the
clamp brings the node back over -0.3 V within 7 to 91 ns. Over that time
the n+ drain of Xclear, the only diffusion in the substrate on the kick node,
is forward biased by up to 0.70 V. The remedies of husgen architecture,
Section 1.2 (a p-tap ring around that device, or a smaller coupling MiM)
were not tried. The high level of 1.57 to 1.69 V leaves margin for a smaller
MiM.

## 7 Leakage at the operating point

At the operating point PRE is low and the subcircuit draws current from VB
through the pull-down and its junctions. The following table compares VB at
the operating point with and without Xstart.

| corner | VB, with (mV) | VB, without (mV) | change (mV) | drawn from VB (pA) | pull-down channel (pA) | IDD, with (nA) | IDD, without (nA) |
|---|---|---|---|---|---|---|---|
| tt      | 305.58 | 305.67 | -0.09 | 0.376 | 0.070 | 3.749 | 3.742 |
| ss      | 216.08 | 216.15 | -0.07 | 0.261 | 0.044 | 3.537 | 3.532 |
| ff      | 394.89 | 395.02 | -0.13 | 0.520 | 0.125 | 3.928 | 3.918 |
| tt_cold | 209.04 | 209.10 | -0.06 | 0.211 | 0.002 | 2.928 | 2.924 |
| tt_hot  | 419.15 | 419.72 | -0.57 | 2.494 | 1.790 | 4.776 | 4.725 |
| ss_cold | 119.38 | 119.42 | -0.04 | 0.120 | 0.001 | 1.775 | 1.773 |
| ff_hot  | 505.74 | 506.50 | -0.76 | 3.660 | 2.869 | 5.015 | 4.943 |

The leakage adds to IREF in the reference, so every mirrored current rises
by the same fraction. At tt_hot it is 1.0 % of IREF (0.239 nA) and raises the
supply current by 51 pA, and at ff_hot 1.5 % and 72 pA. At ff it is 0.26 %
of IREF and lowers VB by 0.13 mV. The pull-down's channel carries 0.01 to
0.78 of it, and the rest flows through the junctions on VB. The supply
current row (8 nA) keeps its margin. The centre frequency follows I_B, so it
rises by the same 1.0 to 1.5 % at tt_hot and ff_hot.

## 8 Former sense string of two mirror units

The study was first made with a sense string of two mirror units in series
(W/L 1/16), which the script still runs as its trial set. The string was cut
to one unit because the step of VB at the falling edge of PRE took VG2 out of
its 1 mV band again at tt_hot and ff_hot (1.42 and 1.27 mV), for 85 and 65 us
after the 1 ms PRE fell, so the bias time there was 1.085 and 1.065 ms. The
following table compares the two strings. The VB and VG2 columns are the
largest departure after the 1 ms PRE falls.

| corner | bias, 1 ms, 2 units (ms) | bias, 1 ms, 1 unit (ms) | VB after PRE falls, 2 units (mV) | VB after PRE falls, 1 unit (mV) | VG2 after PRE falls, 2 units (mV) | VG2 after PRE falls, 1 unit (mV) | kick end, 2 units (us) | kick end, 1 unit (us) | sense branch, 2 units (nA) | sense branch, 1 unit (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 0.675 | 0.669 | 0.38 | 0.19 | 0.24 | 0.12 | 10.8 | 10.3 | 0.373 | 0.648 |
| ss      | 0.672 | 0.665 | 0.34 | 0.21 | 0.20 | 0.09 | 14.2 | 12.2 | 0.371 | 0.644 |
| ff      | 0.674 | 0.668 | 0.39 | 0.19 | 0.69 | 0.33 |  8.9 |  8.9 | 0.375 | 0.653 |
| tt_cold | 0.720 | 0.712 | 0.20 | 0.21 | 0.12 | 0.05 | 13.8 | 12.2 | 0.311 | 0.530 |
| tt_hot  | 1.085 | 0.640 | 0.63 | 0.31 | 1.42 | 0.71 |  8.7 |  8.8 | 0.452 | 0.796 |
| ss_cold | 0.707 | 0.695 | 0.22 | 0.23 | 0.03 | 0.01 | 26.8 | 19.8 | 0.309 | 0.526 |
| ff_hot  | 1.065 | 0.511 | 0.63 | 0.33 | 1.27 | 0.62 |  6.4 |  6.1 | 0.471 | 0.835 |

One unit halves the rise of VB after the edge (0.31 against 0.63 mV at
tt_hot) and with it the departure of VG2. At tt, ss and the cold corners the
one-unit VB figure is the dip at the edge, which the two strings share. With
the 0.1 ms PRE the bias time was 0.513 to 0.719 ms with two units, against
0.511 to 0.712 ms with one. The kick ends earlier with one unit at ss,
tt_cold and ss_cold (19.8 us against 26.8 us at ss_cold) and within 0.5 us of
the two-unit figure elsewhere. The one-unit sense branch draws 0.22 to
0.36 nA more while PRE is high, which adds 0.12 to 0.38 pC to the charge of
the first 3 ms with the 1 ms PRE and changes it by -0.16 to +0.05 pC with the
0.1 ms PRE. The supply peak from 1 us on is 0.048 to 0.316 uA with one unit,
against 0.047 to 0.330 uA with two. The negative swing of the kick node is
within 3 mV of the two-unit figure, and the operating point, and with it the
leakage of Section 7, is the same to the digits given. The offset set was run
with one unit only.

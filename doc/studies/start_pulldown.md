# Start pull-down study

The start pull-down of the shaper top holds the mirror gate VB (the IREF node)
at VSS from enable. PRE's rising edge is coupled by a 4 x 4 um MiM onto the
node edge, and a unit pfet with its gate on VSS passes it onto the gate (the
kick node) of an nfet_01v8 pull-down on VB. While PRE is high a 1/8 sense
device of one mirror unit, enabled by PRE through an nfet, senses VB, and its
nfet mirror clears the kick node, and edge with it, once VDD has risen well
above the held VB. The kick therefore ends on VB itself and VB settles from
below. When PRE falls, edge is pushed below VSS and the pass unit turns off,
so the kick node is left near VSS. A pfet_01v8_lvt clamp on edge with its
well on PRE brings edge back, and a 2 x 2 um MiM from the kick node to VSS
divides down what PRE still couples onto the kick node through the pass
unit's well. The devices are listed in the following table.

| device  | kind               | size (um)  | nodes |
|---|---|---|---|
| Xcouple | cap_mim_m3_1       | 4 x 4      | PRE, edge |
| Xpass   | one unit pfet      | W/L 1/1    | edge to kick, gate VSS, well PRE |
| Xhold   | cap_mim_m3_1       | 2 x 2      | kick, VSS |
| Xpull   | nfet_01v8          | W/L 0.42/1 | drain VB, gate kick |
| Xsense  | one mirror unit    | W/L 1/8    | gate VB, VDD to sense_top |
| Xenable | nfet_01v8          | W/L 0.42/1 | gate PRE, sense_top to sense |
| Xdiode, Xclear | nfet_01v8   | W/L 0.42/4 | mirror from sense, Xclear drain on kick |
| Xclamp  | pfet_01v8_lvt      | W/L 4/0.35 | source VSS, gate and drain edge, well PRE |

With the pull-down as written and PRE of 0.1 ms, VB is within 1 mV of its
operating point 0.70 to 0.73 ms after enable, VG1 and VG2 within 0.90 ms,
and VCM within 5 mV in 0.75 to 0.83 ms at the five corners (0.53 to 0.72 ms
and 0.56 to 0.81 ms at the crossings). Without the pull-down the same bias
takes 0.76 to 3.19 ms. The on-chip pulse therefore holds at every corner and
no START port is needed. When PRE falls the kick node goes no lower than
-0.080 V, where the former pull-down, whose MiM drove the kick node itself,
took it to -0.39 to -0.70 V (Section 7). The precharge switches, which PRE
drives as well, move VG1 and VG2 by up to 0.27 V when PRE falls, so with the
1 ms PRE the bias settles 34 to 120 us after PRE's fall (Section 5).

## 1 Set-up

The study is run from the project's root as

    tclsh doc/studies/start_pulldown.tcl ?SIZES?

where SIZES defaults to build/size/shaper.tcl. The script copies SIZES to
build/study_start/sizes.tcl and writes its decks, logs and traces under
build/study_start/decks. The run below, of 2026-12-23, used
build/size/shaper.tcl (I_B = 0.8333 nA at 27 C, and as series/parallel
counts M1 of 2/4, M2 of 3/6 and MB of 2/4 in both sections, the reference
and the feed of 4/2). The sizes are those of the sizing step in the working
tree of that day, on commit c4443b1, which takes the gate area of MB and of
the reference from mismatch and is not committed yet. The shaper text, with
the precharge switches of the sections (Xpre1 across C1 and Xpre2 across
C2, gates on PRE) and the start pull-down above, is the netlist writer's of
that commit. The 111 transients took 18.5 minutes, with one thread per
ngspice run and two runs at a time. The study's run of the same day on the
former sizes (I_B = 0.8013 nA, M2 of 2/3, MB of 2/2 and the reference of
4/1) is replaced by this one.

Every deck holds the kit models of the corner with its MiM class (high at ss
and ss_cold, low at ff and ff_hot), the SPICE of every leaf cell and the
shaper file of the netlist writer, followed by the bench below.

| item | value |
|---|---|
| device under test | `Xdut inp inn outp outn vcm iref pre vdd 0 shaper` |
| VCM load | 1 pF to VSS |
| VDD | 0 V to 0.6 V in 10 us from enable |
| IREF | ptat times I_B/4 (0.2083 nA at 27 C), drawn out of the pin, ramped with VDD |
| inputs | INP and INN on VCM through 0 V sources |
| PRE | 1.8 V, rising at enable, 10 ns edges, high for 0.1 ms or 1 ms, on the start pull-down and every precharge switch |
| analysis | `.op` with PRE low, then `tran 0.1u 5m 0 0.5u uic` (9 ms for the offset cases), Gear integration |

The cases are the five corners and the two crossings (ss_cold, ff_hot) with
PRE of 0.1 ms and 1 ms, with and without the pull-down (the Xstart line taken
out of the written text). Without an offset the differential output of the
symmetric schematic stays under 1 uV, so a second set holds a 16.3 mV input
offset (three sigma of the M1 pair of section 1, from A_VT = 10.89 mV um and
its 8 um2 of gate, husgen architecture, Section 3.3) at ss, tt_cold and
ss_cold, with and without the pull-down, for the 1 ms PRE. A third set
repeats the cases of the first with the pull-down, at both PRE widths, with a
sense string of two mirror units in series in place of the written one
(Section 9). The attempts at the kick node's swing (Section 7) are run with
the 1 ms PRE. In every deck with the pull-down a 0 V source between IREF and
the VB port of Xstart meters what the subcircuit draws from VB.

The settling times are measured in ngspice by the control lines of the
startup bench (husgen::benches::settle_lines), one call for each of VB, VG1,
VG2, VCM and the differential output VD, with its own band: 1 mV for VB, VG1,
VG2 and VD, 5 mV for VCM. The final value of each node is its value at the
`.op` of the same deck with PRE low. A settling time is the last time step
from enable at which the node is outside its band, so it is given to within
the 0.5 us step limit. The bias time is the latest of VB, VG1, VG2 and VCM.
The same lines report a node whose value still moves by more than 0.1 mV
over the last 1 ms of its run, and only VCM did, at ss_cold without the
pull-down, where it is still settling at 5 ms. Each run ends within 0.06 mV
of its `.op` on every settled node. The kick is taken to end at the last
time, while PRE is high, that the pull-down sinks more than IREF. The supply
charge is the integral of the VDD current over the first 3 ms.

Trapezoidal integration makes the capacitor currents ring from step to step,
by about 1 nA in the supply current, so the decks use Gear. The step limit
and Gear were checked against a finer run in the study's run before the
precharge switches (0.2 us step limit and reltol of 1e-4 at tt_hot), which
gave the bias time within 0.2 us and the kick node's lowest value within
3 mV. That check was not repeated in this run.

## 2 Settling

The written start pull-down gave the following settling times from enable.

| corner  | PRE    | VB (ms) | VG1 (ms) | VG2 (ms) | VCM (ms) | bias (ms) |
|---|---|---|---|---|---|---|
| tt      | 0.1 ms | 0.703 | 0.813 | 0.451 | 0.780 | 0.813 |
| tt      | 1 ms   | 0.703 | 1.051 | 1.028 | 0.780 | 1.051 |
| ss      | 0.1 ms | 0.695 | 0.475 | 0.237 | 0.776 | 0.776 |
| ss      | 1 ms   | 0.695 | 1.034 | 1.030 | 0.776 | 1.034 |
| ff      | 0.1 ms | 0.709 | 0.858 | 0.877 | 0.780 | 0.877 |
| ff      | 1 ms   | 0.709 | 1.046 | 1.047 | 1.000 | 1.047 |
| tt_cold | 0.1 ms | 0.728 | 0.423 | 0.117 | 0.826 | 0.826 |
| tt_cold | 1 ms   | 0.728 | 1.035 | 1.035 | 1.000 | 1.035 |
| tt_hot  | 0.1 ms | 0.696 | 0.836 | 0.893 | 0.753 | 0.893 |
| tt_hot  | 1 ms   | 0.696 | 1.042 | 1.045 | 0.753 | 1.045 |
| ss_cold | 0.1 ms | 0.715 | 0.206 | 0.489 | 0.811 | 0.811 |
| ss_cold | 1 ms   | 0.715 | 1.040 | 1.120 | 1.000 | 1.120 |
| ff_hot  | 0.1 ms | 0.531 | 0.629 | 0.678 | 0.564 | 0.678 |
| ff_hot  | 1 ms   | 0.531 | 1.030 | 1.038 | 0.565 | 1.038 |

The kick holds VB at VSS (never more than 0.01 mV below it) until it ends
6.5 to 17.8 us after enable, and VB then rises to its operating point from
below. VB carries the gates of 32 mirror units of MB, 8 of the reference and
8 of the feed, and its last millivolt settles through the reference's gm at
IREF, so it takes 0.53 to 0.73 ms. VB settles at the same time for both PRE
widths, and so does VCM except at ff, tt_cold and ss_cold, where the fall of
the 1 ms PRE takes VCM 5.1 to 5.4 mV from its operating point, just past
its 5 mV band, for under 0.2 us. With the 0.1 ms PRE an M2 gate level sets
the bias time at tt, ff, tt_hot and ff_hot, because VG1 and VG2 each carry
the gates of 36 M2 units of their section and charge from an I_B/4 ladder
branch. The 0.1 ms PRE falls while VG1 and VG2 are still far from their final
values, so its fall is hidden in their times. The 1 ms PRE falls once they
have settled, and the precharge switches take them out of their bands again
(Section 5), so with the 1 ms PRE VG1 or VG2 sets the bias time. At ss,
tt_cold and ss_cold VG1 and VG2 sit within 9 mV of VSS (the diode tie), so
their times with the 0.1 ms PRE are short and depend on where the trace
passes the band edge. The last 5 mV of VCM is the exponential tail of the
1 pF load on the I_B/4 diode branch, which the pull-down can't shorten.

## 3 Gain of the kick

The following table compares the written pull-down with the same deck
without it, for the 0.1 ms PRE, and the differential output VD with the
16.3 mV offset for the 1 ms PRE.

| corner  | VB, kick (ms) | VB, none (ms) | bias, kick (ms) | bias, none (ms) | VD with offset, kick (ms) | VD with offset, none (ms) |
|---|---|---|---|---|---|---|
| tt      | 0.703 | 1.592 | 0.813 | 1.866 |       |       |
| ss      | 0.695 | 1.932 | 0.776 | 2.296 | 3.106 | 3.595 |
| ff      | 0.709 | 1.258 | 0.877 | 1.435 |       |       |
| tt_cold | 0.728 | 2.232 | 0.826 | 2.676 | 2.985 | 3.777 |
| tt_hot  | 0.696 | 1.062 | 0.893 | 1.271 |       |       |
| ss_cold | 0.715 | 2.678 | 0.811 | 3.189 | 3.563 | 4.932 |
| ff_hot  | 0.531 | 0.601 | 0.678 | 0.757 |       |       |

Without the pull-down VB is first lifted to 595 to 599 mV by the VDD ramp.
The kick gains most where the reference current is least (2.38, 1.85 and
1.52 ms of bias time at ss_cold, tt_cold and ss) and little at ff_hot
(0.08 ms), where VCM alone settles faster without the kick (0.277 ms against
0.564 ms) because the sinks are still off while its diode charges the load.
The precharge switches hold C1 and C2 shorted until the 1 ms PRE falls, and
the offset builds on them only after that. VD with the offset then settles
2.0 to 2.6 ms after PRE's fall with the kick and 2.6 to 3.9 ms after it
without the kick, where the bias is still settling when PRE falls (bias
times of 2.29 to 3.19 ms). The kick shortens it by 0.49 to 1.37 ms. Note that section 2
stops at ss_cold (the listed ss_cold crossing of the shaper), so the ss_cold
rows are on a shaper that does not pass its ac rows.

## 4 Supply

The supply figures of the written pull-down and of the deck without it are
given below for the 1 ms PRE. The peak over the whole run falls on an edge of
PRE, which moves the section nodes through the precharge switches and draws a
displacement current from VDD with or without the kick, so the peak at least 1
us clear of either edge is given as well. The sense branch is the VDD current
just before the 1 ms PRE falls less the current at the operating point.

| corner  | IDD peak, kick (uA) | IDD peak, none (uA) | peak clear of PRE's edges, kick (uA) | peak clear of PRE's edges, none (uA) | charge to 3 ms, kick 0.1 ms (pC) | charge to 3 ms, kick 1 ms (pC) | charge to 3 ms, none (pC) | sense branch (nA) |
|---|---|---|---|---|---|---|---|---|
| tt      | 1.011 | 1.113 | 0.308 | 0.023 | 17.78 | 18.15 |  8.14 | 0.362 |
| ss      | 1.019 | 1.179 | 0.129 | 0.011 | 14.64 | 15.01 |  6.17 | 0.359 |
| ff      | 1.032 | 1.028 | 0.493 | 0.036 | 19.95 | 20.32 | 10.09 | 0.366 |
| tt_cold | 1.023 | 1.071 | 0.127 | 0.011 | 12.36 | 12.67 |  4.23 | 0.304 |
| tt_hot  | 1.038 | 1.028 | 0.498 | 0.037 | 23.04 | 23.49 | 13.12 | 0.438 |
| ss_cold | 1.109 | 1.070 | 0.075 | 0.005 |  7.33 |  7.63 |  1.99 | 0.295 |
| ff_hot  | 1.055 | 1.044 | 0.067 | 0.049 | 19.38 | 19.85 | 16.64 | 0.481 |

Clear of PRE's edges, the kicked start draws most at the end of the VDD ramp
and in the tens of microseconds after it, while VB is far below its
operating point and every MB and ladder branch runs hard. The kick costs 2.7
to 9.9 pC over the first 3 ms with the 0.1 ms PRE and 3.2 to 10.4 pC with
the 1 ms PRE, because without it the shaper stays off for longer. The sense
branch runs at 1.7 to 1.9 IREF while PRE is high. Each string of the
reference carries IREF/2, so the one-unit sense device sees a smaller V_SG
than with a single reference string.

## 5 Falling edge of PRE

When PRE falls, the precharge switches inject their channel charge into the
sections, and M2 passes the step onto VG1 and VG2, whose ladder branches
carry only I_B/4. The largest departure from the operating point after the
1 ms PRE falls is given below, with the time after the fall at which VG1 and
VG2 are back in their bands.

| corner  | VB (mV) | VG1 (mV) | VG2 (mV) | VG1 and VG2 back in band (us) |
|---|---|---|---|---|
| tt      | 0.31 | 245.15 | 204.91 | 51 |
| ss      | 0.30 | 202.60 | 190.23 | 34 |
| ff      | 0.33 | 272.57 | 224.38 | 47 |
| tt_cold | 0.35 | 196.04 | 185.89 | 35 |
| tt_hot  | 0.29 | 265.90 | 242.16 | 45 |
| ss_cold | 0.85 | 165.53 | 174.11 | 120 |
| ff_hot  | 0.18 | 266.52 | 263.79 | 38 |

VB stays within its 1 mV band at every corner, with 0.15 mV to spare at
ss_cold. The former pull-down (Section 7) moved VB by 0.22 to 0.89 mV on the
same bench. In the study's run before the precharge switches VB moved by at
most 0.33 mV and VG2 by at most 0.71 mV, so the step of VG1 and VG2 is the
switches' own and not the pull-down's. It is the same, to 0.05 mV, with the
two-unit sense string, and every attempt of Section 7 gives the same VG1 and
VG2 times within 1 us. The signal nodes settle after the switches open in any
case, and the startup bench measures that settling on the output.

## 6 Kick node

The kick node and edge gave the following figures for the 1 ms PRE.

| corner  | kick highest (V) | kick end (us) | pull-down peak (uA) | kick lowest after PRE falls (V) | under -0.3 V (ns) | edge lowest (V) |
|---|---|---|---|---|---|---|
| tt      | 1.290 | 10.1 | 0.330 | -0.060 | 0 | -0.528 |
| ss      | 1.310 | 11.7 | 0.216 | -0.052 | 0 | -0.627 |
| ff      | 1.262 |  9.1 | 0.482 | -0.070 | 0 | -0.468 |
| tt_cold | 1.302 | 11.7 | 0.258 | -0.057 | 0 | -0.592 |
| tt_hot  | 1.272 |  8.8 | 0.405 | -0.065 | 0 | -0.491 |
| ss_cold | 1.320 | 17.8 | 0.174 | -0.049 | 0 | -0.672 |
| ff_hot  | 1.213 |  6.5 | 0.521 | -0.076 | 0 | -0.386 |

The 0.1 ms PRE gives the same highest value, kick end and pull-down peak, the
kick node's lowest value lower by 4 to 6 mV (-0.053 to -0.080 V) and edge's
lowest value within 18 mV. The kick lifts the pull-down's gate to 1.21 to
1.32 V, and the pull-down then sinks 0.17 to 0.52 uA, about a thousand to
two thousand times IREF. When PRE falls the pass unit turns off as soon as
edge drops below the kick node, and the kick node moves only by what PRE
couples onto it, mainly through the pass unit's drain junction in its well
on PRE and through the gate overlap of Xclear from sense, which the gate
overlap of Xenable pulls down with PRE. Xhold divides this to -0.049 to
-0.080 V, so the n+ drain of Xclear stays at least 0.22 V clear of -0.3 V.
Edge goes to -0.39 to -0.67 V, where Xclamp holds it. Edge holds only the
MiM plate of Xcouple and the p+ diffusion of Xpass and Xclamp in their wells
on PRE, which PRE's fall leaves reverse biased, so no junction on edge
conducts. Edge is back within 4.6 mV of VSS
4 ms after PRE's fall at ss_cold, and within 0.05 mV at the other corners, so
the next enable starts from a discharged edge.

One run outside the script on the former sizes, with 1 ns edges of PRE
(high for 0.2 ms, runs to 1.2 ms) at tt, ss_cold and ff_hot, gave the kick
node's lowest value as -0.051 to -0.080 V, where the former pull-down went
to -0.90 V at ss_cold and -0.66 V at ff_hot, so the mend does not depend on
the edge rate. It was not repeated on the present sizes.

The layout of the start pull-down, which comes with the shaper top, must keep
the following.

- Edge holds no n+ diffusion, only the MiM plate of Xcouple and the p+
  diffusion of Xpass and Xclamp.
- Xpass and Xclamp sit in an n-well on PRE that is kept apart from every
  well on VDD.
- The kick node's wiring adds no capacitance to PRE, edge or sense, because
  Xhold is sized for what the schematic couples onto the kick node.
- Xclear, Xdiode, Xenable and Xpull sit in closed p-tap rings as every
  nfet does. A ring around Xclear is no longer needed against the swing,
  since the kick node stays above -0.3 V.

## 7 Kick-swing attempts

The former pull-down coupled PRE through Xcouple straight onto the kick node
and clamped that node with Xclamp. When PRE fell, the kick node went to -0.39
to -0.70 V and stayed under -0.3 V for 6.8 to 101.5 ns, which forward biased
the n+ drain of Xclear. The attempts to mend it were run in the order given
below, each at the five corners and both crossings with the 1 ms PRE, and
each with its own device lines in place of the written ones (the attempts
table of the script). The figures are ranges over the seven corners, and the
lowest value is the kick node's lowest after PRE falls.

| attempt      | change against the former pull-down | kick highest (V) | kick lowest (V) | under -0.3 V (ns) | pull-down peak (uA) | VB (ms) | VCM (ms) |
|---|---|---|---|---|---|---|---|
| former       | none                                              | 1.568 to 1.689 | -0.698 to -0.386 | 6.8 to 101.5 | 0.27 to 0.72 | 0.485 to 0.728 | 0.530 to 1.000 |
| couple_3     | Xcouple of 3 x 3 um                               | 1.474 to 1.633 | -0.662 to -0.341 | 5.0 to 69.9 | 0.26 to 0.67 | 0.273 to 0.728 | 0.457 to 1.000 |
| couple_2     | Xcouple of 2 x 2 um                               | 1.328 to 1.530 | -0.617 to -0.302 | 0.5 to 41.0 | 0.23 to 0.59 | 0.420 to 0.727 | 0.380 to 1.000 |
| clamp_4x     | four clamps of 4/0.35 in parallel                 | 1.482 to 1.711 | -0.651 to -0.320 | 2.6 to 41.7 | 0.28 to 0.69 | 0.461 to 0.729 | 0.361 to 1.000 |
| pass_unit    | Xcouple onto edge, unit pfet from edge to kick, clamp on edge | 1.394 to 1.570 | -0.256 to -0.211 | 0 | 0.24 to 0.64 | 0.507 to 0.728 | 0.546 to 1.000 |
| pass_kit     | as pass_unit with a pfet_01v8 of 0.42/1 as pass   | 1.503 to 1.651 | -0.275 to -0.230 | 0 | 0.27 to 0.70 | 0.569 to 0.727 | 0.599 to 1.000 |
| kit_hold_2   | pass_kit and Xhold of 2 x 2 um                    | 1.280 to 1.376 | -0.085 to -0.056 | 0 | 0.18 to 0.55 | 0.576 to 0.727 | 0.605 to 1.000 |
| kit_hold_3   | pass_kit and Xhold of 3 x 3 um                    | 1.063 to 1.146 | -0.044 to -0.030 | 0 | 0.10 to 0.35 | 0.578 to 0.727 | 0.608 to 1.000 |
| kit_couple_5 | kit_hold_2 with Xcouple of 5 x 5 um               | 1.407 to 1.484 | -0.085 to -0.056 | 0 | 0.22 to 0.63 | 0.576 to 0.728 | 0.605 to 1.000 |
| written      | pass_unit and Xhold of 2 x 2 um                   | 1.213 to 1.320 | -0.076 to -0.049 | 0 | 0.17 to 0.52 | 0.531 to 0.728 | 0.565 to 1.000 |

A smaller Xcouple lowers both edges nearly alike, because the kick node's own
capacitance is small against the MiM, and the clamp, not the divider, sets
the lowest value, which follows the clamp's threshold. With 2 x 2 um the
node still stays under -0.3 V for up to 41.0 ns (ss_cold), and ff_hot just
reaches -0.302 V. To stay above -0.3 V by division alone, PRE's 1.8 V fall
would have to reach the node divided by six, and the rising edge would then
lift the pull-down's gate by no more than 0.3 V, under its threshold. Four
clamps in parallel raised the lowest value by only 47 to 91 mV, because the
clamp must carry the MiM's displacement current during the 10 ns edge and
gains little current per millivolt below its threshold. A p-tap ring around
Xclear, the layout measure named in husgen architecture, Section 1.2, can't
be shown on the schematic and was not needed once the kick node stayed above
-0.3 V.

The pass attempts move the swing off the kick node. Edge takes PRE's fall, and
the pass device turns off once edge is below the kick node. Both keep the kick
node above -0.3 V at every corner, but only by 44 mV (pass_unit) and 25 mV
(pass_kit) at ff_hot, which the layout's wiring could use up. The rest of the
swing is what PRE couples onto the small kick node through the pass device's
well, and Xhold divides it. A 2 x 2 um Xhold brings the lowest value to -0.09
V or above, and 3 x 3 um above -0.05 V, but the larger one takes the kick's
height to 1.06 to 1.15 V and the pull-down's peak to 0.10 uA at ss_cold. A 5 x
5 um Xcouple won back 0.11 to 0.13 V of height with no change to the swing,
for 1.6 times the coupling area.

The written pull-down is pass_unit with a 2 x 2 um Xhold. Its pass device is
the unit pfet, a drawn leaf cell of the shaper, where pass_kit and its
variants need the kit's pfet_01v8, which the shaper uses nowhere else and
which has no leaf cell. It gives the kick 0.05 to 0.09 V less height than
kit_hold_2 for the same swing. VB and VCM settle within 0.05 ms of the former
pull-down at every corner, and VG1 and VG2 are set by PRE's fall in every
attempt (Section 5). VCM reads 1.000 ms at ff, tt_cold and ss_cold in every
attempt, where PRE's fall takes it just past its band (Section 2). No
attempt reported a drifting node. The figures of every attempt at every
corner are given below. VG1 and VG2 are the times after enable with the
1 ms PRE.

| attempt | corner | kick highest (V) | kick lowest (V) | under -0.3 V (ns) | kick end (us) | pull-down peak (uA) | VB (ms) | VG1 (ms) | VG2 (ms) | VCM (ms) |
|---|---|---|---|---|---|---|---|---|---|---|
| former       | tt      | 1.672 | -0.565 | 10.7 | 10.3 | 0.482 | 0.703 | 1.051 | 1.028 | 0.780 |
| former       | ss      | 1.689 | -0.646 | 22.1 | 12.2 | 0.329 | 0.696 | 1.034 | 1.030 | 0.777 |
| former       | ff      | 1.645 | -0.469 |  8.4 |  9.1 | 0.679 | 0.708 | 1.046 | 1.047 | 1.000 |
| former       | tt_cold | 1.674 | -0.617 | 18.3 | 12.2 | 0.384 | 0.728 | 1.035 | 1.036 | 1.000 |
| former       | tt_hot  | 1.658 | -0.494 |  8.7 |  8.4 | 0.580 | 0.694 | 1.042 | 1.045 | 0.751 |
| former       | ss_cold | 1.689 | -0.698 | 101.5 | 19.8 | 0.273 | 0.716 | 1.040 | 1.120 | 1.000 |
| former       | ff_hot  | 1.568 | -0.386 |  6.8 |  6.3 | 0.724 | 0.485 | 1.030 | 1.038 | 0.530 |
| couple_3     | tt      | 1.607 | -0.529 |  9.7 |  9.8 | 0.457 | 0.700 | 1.051 | 1.028 | 0.778 |
| couple_3     | ss      | 1.631 | -0.612 | 17.0 | 11.2 | 0.312 | 0.695 | 1.034 | 1.030 | 0.776 |
| couple_3     | ff      | 1.570 | -0.430 |  7.9 |  8.1 | 0.641 | 0.706 | 1.046 | 1.047 | 1.000 |
| couple_3     | tt_cold | 1.610 | -0.583 | 14.4 | 10.8 | 0.362 | 0.728 | 1.035 | 1.036 | 1.000 |
| couple_3     | tt_hot  | 1.589 | -0.453 |  8.1 |  8.0 | 0.550 | 0.691 | 1.042 | 1.045 | 0.749 |
| couple_3     | ss_cold | 1.633 | -0.662 | 69.9 | 15.8 | 0.257 | 0.713 | 1.040 | 1.121 | 1.000 |
| couple_3     | ff_hot  | 1.474 | -0.341 |  5.0 |  4.4 | 0.674 | 0.273 | 1.030 | 1.038 | 0.457 |
| couple_2     | tt      | 1.492 | -0.484 |  8.7 |  9.3 | 0.410 | 0.698 | 1.051 | 1.028 | 0.776 |
| couple_2     | ss      | 1.528 | -0.568 | 12.9 | 10.3 | 0.280 | 0.694 | 1.034 | 1.030 | 0.775 |
| couple_2     | ff      | 1.441 | -0.386 |  6.6 |  7.8 | 0.574 | 0.704 | 1.047 | 1.047 | 1.000 |
| couple_2     | tt_cold | 1.496 | -0.541 | 12.0 | 10.3 | 0.321 | 0.727 | 1.035 | 1.036 | 1.000 |
| couple_2     | tt_hot  | 1.469 | -0.405 |  7.2 |  7.1 | 0.497 | 0.686 | 1.042 | 1.045 | 0.744 |
| couple_2     | ss_cold | 1.530 | -0.617 | 41.0 | 12.8 | 0.228 | 0.711 | 1.041 | 1.121 | 1.000 |
| couple_2     | ff_hot  | 1.328 | -0.302 |  0.5 |  2.4 | 0.589 | 0.420 | 1.030 | 1.039 | 0.380 |
| clamp_4x     | tt      | 1.697 | -0.496 |  8.8 | 10.3 | 0.491 | 0.703 | 1.051 | 1.028 | 0.780 |
| clamp_4x     | ss      | 1.710 | -0.591 | 12.6 | 13.2 | 0.336 | 0.696 | 1.034 | 1.030 | 0.777 |
| clamp_4x     | ff      | 1.658 | -0.384 |  6.7 |  8.9 | 0.685 | 0.706 | 1.046 | 1.047 | 1.000 |
| clamp_4x     | tt_cold | 1.700 | -0.565 | 11.4 | 13.2 | 0.393 | 0.729 | 1.035 | 1.036 | 1.000 |
| clamp_4x     | tt_hot  | 1.659 | -0.403 |  7.1 |  8.7 | 0.580 | 0.689 | 1.042 | 1.045 | 0.746 |
| clamp_4x     | ss_cold | 1.711 | -0.651 | 41.7 | 22.8 | 0.279 | 0.719 | 1.040 | 1.120 | 1.000 |
| clamp_4x     | ff_hot  | 1.482 | -0.320 |  2.6 |  1.8 | 0.678 | 0.461 | 1.030 | 1.039 | 0.361 |
| pass_unit    | tt      | 1.515 | -0.233 |  0.0 | 10.1 | 0.429 | 0.703 | 1.051 | 1.028 | 0.780 |
| pass_unit    | ss      | 1.558 | -0.226 |  0.0 | 11.7 | 0.295 | 0.696 | 1.034 | 1.030 | 0.776 |
| pass_unit    | ff      | 1.460 | -0.242 |  0.0 |  8.7 | 0.598 | 0.709 | 1.046 | 1.047 | 1.000 |
| pass_unit    | tt_cold | 1.529 | -0.223 |  0.0 | 11.7 | 0.343 | 0.728 | 1.035 | 1.035 | 1.000 |
| pass_unit    | tt_hot  | 1.491 | -0.246 |  0.0 |  8.1 | 0.513 | 0.695 | 1.042 | 1.045 | 0.752 |
| pass_unit    | ss_cold | 1.570 | -0.211 |  0.0 | 18.2 | 0.245 | 0.715 | 1.040 | 1.121 | 1.000 |
| pass_unit    | ff_hot  | 1.394 | -0.256 |  0.0 |  5.5 | 0.636 | 0.507 | 1.030 | 1.038 | 0.546 |
| pass_kit     | tt      | 1.623 | -0.254 |  0.0 |  9.4 | 0.475 | 0.701 | 1.051 | 1.028 | 0.778 |
| pass_kit     | ss      | 1.646 | -0.244 |  0.0 | 10.8 | 0.322 | 0.695 | 1.034 | 1.030 | 0.776 |
| pass_kit     | ff      | 1.588 | -0.263 |  0.0 |  7.5 | 0.674 | 0.704 | 1.046 | 1.047 | 1.000 |
| pass_kit     | tt_cold | 1.629 | -0.238 |  0.0 | 10.8 | 0.383 | 0.727 | 1.035 | 1.035 | 1.000 |
| pass_kit     | tt_hot  | 1.602 | -0.266 |  0.0 |  6.8 | 0.579 | 0.690 | 1.042 | 1.046 | 0.747 |
| pass_kit     | ss_cold | 1.651 | -0.230 |  0.0 | 15.4 | 0.271 | 0.713 | 1.040 | 1.120 | 1.000 |
| pass_kit     | ff_hot  | 1.503 | -0.275 |  0.0 |  5.6 | 0.700 | 0.569 | 1.030 | 1.039 | 0.599 |
| kit_hold_2   | tt      | 1.366 | -0.068 |  0.0 |  9.9 | 0.345 | 0.701 | 1.051 | 1.028 | 0.778 |
| kit_hold_2   | ss      | 1.370 | -0.059 |  0.0 | 10.8 | 0.225 | 0.695 | 1.034 | 1.030 | 0.776 |
| kit_hold_2   | ff      | 1.353 | -0.079 |  0.0 |  8.0 | 0.507 | 0.707 | 1.046 | 1.047 | 1.000 |
| kit_hold_2   | tt_cold | 1.376 | -0.064 |  0.0 | 10.8 | 0.273 | 0.727 | 1.035 | 1.035 | 1.000 |
| kit_hold_2   | tt_hot  | 1.349 | -0.073 |  0.0 |  7.7 | 0.422 | 0.693 | 1.042 | 1.045 | 0.750 |
| kit_hold_2   | ss_cold | 1.374 | -0.056 |  0.0 | 15.2 | 0.183 | 0.713 | 1.040 | 1.120 | 1.000 |
| kit_hold_2   | ff_hot  | 1.280 | -0.085 |  0.0 |  6.5 | 0.545 | 0.576 | 1.030 | 1.038 | 0.605 |
| kit_hold_3   | tt      | 1.144 | -0.036 |  0.0 |  9.5 | 0.205 | 0.701 | 1.051 | 1.028 | 0.778 |
| kit_hold_3   | ss      | 1.142 | -0.031 |  0.0 | 10.8 | 0.131 | 0.695 | 1.034 | 1.030 | 0.776 |
| kit_hold_3   | ff      | 1.137 | -0.041 |  0.0 |  8.7 | 0.313 | 0.708 | 1.046 | 1.047 | 1.000 |
| kit_hold_3   | tt_cold | 1.146 | -0.033 |  0.0 | 10.3 | 0.142 | 0.727 | 1.035 | 1.035 | 1.000 |
| kit_hold_3   | tt_hot  | 1.129 | -0.039 |  0.0 |  8.4 | 0.279 | 0.694 | 1.042 | 1.045 | 0.751 |
| kit_hold_3   | ss_cold | 1.143 | -0.030 |  0.0 | 14.2 | 0.098 | 0.712 | 1.040 | 1.120 | 1.000 |
| kit_hold_3   | ff_hot  | 1.063 | -0.044 |  0.0 |  7.2 | 0.347 | 0.578 | 1.030 | 1.038 | 0.608 |
| kit_couple_5 | tt      | 1.479 | -0.068 |  0.0 | 10.1 | 0.400 | 0.703 | 1.051 | 1.028 | 0.780 |
| kit_couple_5 | ss      | 1.480 | -0.059 |  0.0 | 11.7 | 0.264 | 0.696 | 1.033 | 1.029 | 0.777 |
| kit_couple_5 | ff      | 1.469 | -0.079 |  0.0 |  8.2 | 0.594 | 0.707 | 1.046 | 1.047 | 1.000 |
| kit_couple_5 | tt_cold | 1.484 | -0.064 |  0.0 | 11.7 | 0.319 | 0.728 | 1.035 | 1.036 | 1.000 |
| kit_couple_5 | tt_hot  | 1.464 | -0.073 |  0.0 |  8.2 | 0.482 | 0.694 | 1.042 | 1.045 | 0.751 |
| kit_couple_5 | ss_cold | 1.482 | -0.056 |  0.0 | 17.8 | 0.219 | 0.715 | 1.040 | 1.120 | 1.000 |
| kit_couple_5 | ff_hot  | 1.407 | -0.085 |  0.0 |  6.6 | 0.626 | 0.576 | 1.030 | 1.039 | 0.605 |
| written      | tt      | 1.290 | -0.060 |  0.0 | 10.1 | 0.330 | 0.703 | 1.051 | 1.028 | 0.780 |
| written      | ss      | 1.310 | -0.052 |  0.0 | 11.7 | 0.216 | 0.695 | 1.034 | 1.030 | 0.776 |
| written      | ff      | 1.262 | -0.070 |  0.0 |  9.1 | 0.482 | 0.709 | 1.046 | 1.047 | 1.000 |
| written      | tt_cold | 1.302 | -0.057 |  0.0 | 11.7 | 0.258 | 0.728 | 1.035 | 1.035 | 1.000 |
| written      | tt_hot  | 1.272 | -0.065 |  0.0 |  8.8 | 0.405 | 0.696 | 1.042 | 1.045 | 0.753 |
| written      | ss_cold | 1.320 | -0.049 |  0.0 | 17.8 | 0.174 | 0.715 | 1.040 | 1.120 | 1.000 |
| written      | ff_hot  | 1.213 | -0.076 |  0.0 |  6.5 | 0.521 | 0.531 | 1.030 | 1.038 | 0.565 |

## 8 Leakage at the operating point

At the operating point PRE is low and the subcircuit draws current from VB
through the pull-down and its junctions. The following table compares VB at
the operating point with and without Xstart.

| corner  | VB, with (mV) | VB, without (mV) | change (mV) | drawn from VB (pA) | pull-down channel (pA) | IDD, with (nA) | IDD, without (nA) |
|---|---|---|---|---|---|---|---|
| tt      | 336.33 | 336.42 | -0.09 | 0.408 | 0.071 | 3.915 | 3.907 |
| ss      | 246.62 | 246.68 | -0.06 | 0.292 | 0.044 | 3.697 | 3.692 |
| ff      | 425.84 | 425.95 | -0.11 | 0.552 | 0.126 | 4.107 | 4.096 |
| tt_cold | 237.38 | 237.44 | -0.06 | 0.239 | 0.002 | 3.068 | 3.064 |
| tt_hot  | 453.58 | 454.11 | -0.53 | 2.544 | 1.806 | 4.996 | 4.944 |
| ss_cold | 147.44 | 147.48 | -0.04 | 0.148 | 0.001 | 1.867 | 1.865 |
| ff_hot  | 535.83 | 536.44 | -0.61 | 3.710 | 2.889 | 5.708 | 5.640 |

The leakage adds to IREF in the reference, so every mirrored current rises
by the same fraction. At tt_hot it is 1.0 % of IREF (0.249 nA) and raises the
supply current by 52 pA, and at ff_hot 1.5 % and 68 pA. At ff it is 0.26 %
of IREF and lowers VB by 0.11 mV. The pull-down's channel carries 0.01 to
0.78 of it, and the rest flows through the junctions on VB. The supply
current row (8 nA) keeps its margin. The centre frequency follows I_B, so it
rises by the same 1.0 to 1.5 % at tt_hot and ff_hot.

## 9 Sense string of two mirror units

The sense string was cut from two mirror units in series (W/L 1/16) to one
in the study's run before the precharge switches, because the step of VB at
the fall of the 1 ms PRE took VG2 out of its 1 mV band again at tt_hot and
ff_hot (1.42 and 1.27 mV) with two units. The script still runs the two-unit
string as its trial set, and the following table compares it with the
written one. The VB column is the largest departure after the 1 ms PRE
falls, and the bias times are for the 0.1 ms PRE.

| corner  | bias, 2 units (ms) | bias, 1 unit (ms) | VB after PRE falls, 2 units (mV) | VB after PRE falls, 1 unit (mV) | kick end, 2 units (us) | kick end, 1 unit (us) | sense branch, 2 units (nA) | sense branch, 1 unit (nA) |
|---|---|---|---|---|---|---|---|---|
| tt      | 0.830 | 0.813 | 0.33 | 0.31 | 10.8 | 10.1 | 0.217 | 0.362 |
| ss      | 0.784 | 0.776 | 0.31 | 0.30 | 13.2 | 11.7 | 0.215 | 0.359 |
| ff      | 0.896 | 0.877 | 0.35 | 0.33 |  9.1 |  9.1 | 0.220 | 0.366 |
| tt_cold | 0.834 | 0.826 | 0.37 | 0.35 | 13.2 | 11.7 | 0.188 | 0.304 |
| tt_hot  | 0.912 | 0.893 | 0.31 | 0.29 |  8.8 |  8.8 | 0.259 | 0.438 |
| ss_cold | 0.824 | 0.811 | 0.87 | 0.85 | 23.8 | 17.8 | 0.179 | 0.295 |
| ff_hot  | 0.691 | 0.678 | 0.26 | 0.18 |  7.0 |  6.5 | 0.275 | 0.481 |

In this run the precharge switches move VG1 and VG2 far more than VB does
(Section 5). The two strings move VB within 0.08 mV of each other after the
1 ms PRE falls, and two units delay the return of VG1 and VG2 by at most
3 us (bias times of 1.048 and 1.041 ms against 1.045 and 1.038 ms at
tt_hot and ff_hot). The study's run on the former sizes gave delays of
39 us at tt_hot and 31 us at ff_hot, so the step that led to the cut no
longer shows on the present sizes, where the sense branch draws about half
of what it drew then. The kick still ends earlier with one unit (17.8 us
against 23.8 us at ss_cold), and the one-unit sense branch draws 0.12 to
0.21 nA more while PRE is high.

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
operating point 0.41 to 0.43 ms after enable, VG1 and VG2 within 0.53 ms,
and VCM within 5 mV in 0.64 to 0.71 ms at the five corners (0.35 to 0.42 ms
and 0.53 to 0.69 ms at the crossings). Without the pull-down the same bias
takes 0.54 to 2.13 ms. The on-chip pulse therefore holds at every corner and
no START port is needed. When PRE falls the kick node goes no lower than
-0.082 V, where the former pull-down, whose MiM drove the kick node itself,
took it to -0.39 to -0.70 V (Section 7). The precharge switches, which PRE
drives as well, move VG1 and VG2 by up to 0.28 V when PRE falls, so with the
1 ms PRE the bias settles 33 to 84 us after PRE's fall (Section 5).

## 1 Set-up

The study is run from the project's root as

    tclsh doc/studies/start_pulldown.tcl ?SIZES?

where SIZES defaults to build/size/shaper.tcl. The script copies SIZES to
build/study_start/sizes.tcl and writes its decks, logs and traces under
build/study_start/decks. The run below, of 2026-12-23, used
build/size/shaper.tcl (I_B = 0.8013 nA at 27 C, M1 of 2/4, M2 of 2/3 and MB
of 2/2 in both sections, and the reference of 4/1). The shaper text is the
netlist writer's in the working tree of that day, on commit cb3f0f4 with the
precharge switches of the sections (Xpre1 across C1 and Xpre2 across C2,
gates on PRE) and the start pull-down above, neither of them committed yet.
The 111 transients took 8.7 minutes, with one thread per ngspice run and two
runs at a time.

Every deck holds the kit models of the corner with its MiM class (high at ss
and ss_cold, low at ff and ff_hot), the SPICE of every leaf cell and the
shaper file of the netlist writer, followed by the bench below.

| item | value |
|---|---|
| device under test | `Xdut inp inn outp outn vcm iref pre vdd 0 shaper` |
| VCM load | 1 pF to VSS |
| VDD | 0 V to 0.6 V in 10 us from enable |
| IREF | ptat times I_B/4 (0.2003 nA at 27 C), drawn out of the pin, ramped with VDD |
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
over the last 1 ms of its run, and no node of this run did. Each run ends
within 0.06 mV of its `.op` on every settled node. The kick is taken to end
at the last time, while PRE is high, that the pull-down sinks more than IREF.
The supply charge is the integral of the VDD current over the first 3 ms.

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
| tt      | 0.1 ms | 0.415 | 0.479 | 0.264 | 0.668 | 0.668 |
| tt      | 1 ms   | 0.415 | 1.051 | 1.025 | 0.669 | 1.051 |
| ss      | 0.1 ms | 0.409 | 0.278 | 0.114 | 0.665 | 0.665 |
| ss      | 1 ms   | 0.409 | 1.033 | 1.025 | 0.665 | 1.033 |
| ff      | 0.1 ms | 0.420 | 0.504 | 0.519 | 0.668 | 0.668 |
| ff      | 1 ms   | 0.420 | 1.047 | 1.045 | 0.668 | 1.047 |
| tt_cold | 0.1 ms | 0.429 | 0.244 | 0.116 | 0.712 | 0.712 |
| tt_cold | 1 ms   | 0.428 | 1.036 | 1.029 | 0.712 | 1.036 |
| tt_hot  | 0.1 ms | 0.412 | 0.492 | 0.524 | 0.640 | 0.640 |
| tt_hot  | 1 ms   | 0.413 | 1.044 | 1.049 | 0.641 | 1.049 |
| ss_cold | 0.1 ms | 0.418 | 0.119 | 0.234 | 0.693 | 0.693 |
| ss_cold | 1 ms   | 0.418 | 1.024 | 1.084 | 0.693 | 1.084 |
| ff_hot  | 0.1 ms | 0.354 | 0.414 | 0.446 | 0.528 | 0.528 |
| ff_hot  | 1 ms   | 0.355 | 1.035 | 1.041 | 0.528 | 1.041 |

The kick holds VB at VSS (never more than 0.89 mV below it) until it ends
5.9 to 17.8 us after enable, and VB then rises to its operating point from
below. VB and VCM settle at the same time for both PRE widths, within 1 us.
The 0.1 ms PRE falls while VG1 and VG2 are still far from their final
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
| tt      | 0.415 | 0.908 | 0.668 | 1.267 |       |       |
| ss      | 0.409 | 1.080 | 0.665 | 1.556 | 3.018 | 3.033 |
| ff      | 0.420 | 0.740 | 0.668 | 0.932 |       |       |
| tt_cold | 0.429 | 1.245 | 0.712 | 1.806 | 2.916 | 2.975 |
| tt_hot  | 0.412 | 0.641 | 0.640 | 0.760 |       |       |
| ss_cold | 0.418 | 1.479 | 0.693 | 2.126 | 3.577 | 3.921 |
| ff_hot  | 0.354 | 0.446 | 0.528 | 0.539 |       |       |

Without the pull-down VB is first lifted to 593 to 598 mV by the VDD ramp.
The kick gains most where the reference current is least (1.43, 1.09 and
0.89 ms of bias time at ss_cold, tt_cold and ss) and little at ff_hot, where
VCM alone settles faster without the kick (0.335 ms against 0.528 ms)
because the sinks are still off while its diode charges the load. The
precharge switches hold C1 and C2 shorted until the 1 ms PRE falls, and the
offset builds on them only after that, so VD with the offset settles 1.9 to
2.9 ms after PRE's fall with or without the kick. The kick shortens it by
0.02 to 0.34 ms. Note that section 2 stops at ss_cold (the listed ss_cold
crossing of the shaper), so the ss_cold rows are on a shaper that does not
pass its ac rows.

## 4 Supply

The supply figures of the written pull-down and of the deck without it are
given below for the 1 ms PRE. The peak over the whole run falls on an edge of
PRE, which moves the section nodes through the precharge switches and draws a
displacement current from VDD with or without the kick, so the peak at least 1
us clear of either edge is given as well. The sense branch is the VDD current
just before the 1 ms PRE falls less the current at the operating point.

| corner  | IDD peak, kick (uA) | IDD peak, none (uA) | peak clear of PRE's edges, kick (uA) | peak clear of PRE's edges, none (uA) | charge to 3 ms, kick 0.1 ms (pC) | charge to 3 ms, kick 1 ms (pC) | charge to 3 ms, none (pC) | sense branch (nA) |
|---|---|---|---|---|---|---|---|---|
| tt      | 0.928 | 0.918 | 0.200 | 0.023 | 14.77 | 15.39 |  9.27 | 0.648 |
| ss      | 0.931 | 0.922 | 0.081 | 0.011 | 12.60 | 13.22 |  7.96 | 0.644 |
| ff      | 0.949 | 0.939 | 0.360 | 0.036 | 16.31 | 16.94 | 10.57 | 0.653 |
| tt_cold | 0.933 | 1.079 | 0.079 | 0.011 | 10.56 | 11.07 |  6.15 | 0.530 |
| tt_hot  | 0.956 | 0.944 | 0.341 | 0.037 | 18.99 | 19.75 | 13.23 | 0.796 |
| ss_cold | 1.001 | 1.061 | 0.047 | 0.005 |  6.25 |  6.75 |  3.44 | 0.526 |
| ff_hot  | 0.969 | 0.957 | 0.061 | 0.046 | 16.61 | 17.39 | 14.70 | 0.835 |

Clear of PRE's edges, the kicked start draws most at the end of the VDD ramp
and in the tens of microseconds after it, while VB is far below its
operating point and every MB and ladder branch runs hard. The kick costs 1.9
to 5.8 pC over the first 3 ms with the 0.1 ms PRE and 2.7 to 6.5 pC with the
1 ms PRE, and the sense branch runs at 3.1 to 3.5 IREF while PRE is high.

## 5 Falling edge of PRE

When PRE falls, the precharge switches inject their channel charge into the
sections, and M2 passes the step onto VG1 and VG2, whose ladder branches
carry only I_B/4. The largest departure from the operating point after the
1 ms PRE falls is given below, with the time after the fall at which VG1 and
VG2 are back in their bands.

| corner  | VB (mV) | VG1 (mV) | VG2 (mV) | VG1 and VG2 back in band (us) |
|---|---|---|---|---|
| tt      | 0.20 | 248.37 | 213.57 | 51 |
| ss      | 0.68 | 207.55 | 200.92 | 33 |
| ff      | 0.22 | 275.32 | 237.23 | 47 |
| tt_cold | 0.60 | 201.26 | 194.04 | 36 |
| tt_hot  | 0.34 | 267.34 | 257.53 | 49 |
| ss_cold | 0.92 | 170.18 | 183.27 | 84 |
| ff_hot  | 0.37 | 265.82 | 283.38 | 41 |

VB stays within its 1 mV band at every corner, with 0.08 mV to spare at
ss_cold. The former pull-down (Section 7) moved VB by 0.30 to 0.99 mV on the
same bench. In the study's run before the precharge switches VB moved by at
most 0.33 mV and VG2 by at most 0.71 mV, so the step of VG1 and VG2 is the
switches' own and not the pull-down's. It is the same, to 0.01 mV, with the
two-unit sense string, and every attempt of Section 7 gives the same VG1 and
VG2 times within 7 us. The signal nodes settle
after the switches open in any case, and the startup bench measures that
settling on the output.

## 6 Kick node

The kick node and edge gave the following figures for the 1 ms PRE.

| corner  | kick highest (V) | kick end (us) | pull-down peak (uA) | kick lowest after PRE falls (V) | under -0.3 V (ns) | edge lowest (V) |
|---|---|---|---|---|---|---|
| tt      | 1.290 | 10.1 | 0.526 | -0.064 | 0 | -0.528 |
| ss      | 1.310 | 11.8 | 0.355 | -0.055 | 0 | -0.627 |
| ff      | 1.262 |  8.9 | 0.733 | -0.074 | 0 | -0.468 |
| tt_cold | 1.302 | 11.8 | 0.424 | -0.060 | 0 | -0.592 |
| tt_hot  | 1.272 |  8.8 | 0.636 | -0.068 | 0 | -0.491 |
| ss_cold | 1.320 | 17.8 | 0.281 | -0.051 | 0 | -0.672 |
| ff_hot  | 1.213 |  5.9 | 0.827 | -0.080 | 0 | -0.386 |

The 0.1 ms PRE gives the same highest value, kick end and pull-down peak, the
kick node's lowest value lower by at most 3 mV (-0.054 to -0.082 V) and edge's
lowest value within 18 mV. The kick lifts the pull-down's gate to 1.21 to
1.32 V, and the pull-down then sinks 0.28 to 0.83 uA, over a thousand times
IREF. When PRE falls the pass unit turns off as soon as edge drops below the
kick node, and the kick node moves only by what PRE couples onto it, mainly
through the pass unit's drain junction in its well on PRE and through the gate
overlap of Xclear from sense, which the gate overlap of Xenable pulls down
with PRE. Xhold divides this to -0.051 to -0.082 V, so the n+ drain of Xclear
stays at least 0.22 V clear of -0.3 V. Edge goes to -0.39 to -0.67 V, where
Xclamp holds it. Edge holds only the MiM plate of Xcouple and the p+ diffusion
of Xpass and Xclamp in their wells on PRE, which PRE's fall leaves reverse
biased, so no junction on edge conducts. Edge is back within 4.5 mV of VSS
4 ms after PRE's fall at ss_cold, and within 0.05 mV at the other corners, so
the next enable starts from a discharged edge.

One run outside the script, with 1 ns edges of PRE (high for 0.2 ms, runs to
1.2 ms) at tt, ss_cold and ff_hot, gave the kick node's lowest value as
-0.051 to -0.080 V, where the former pull-down went to -0.90 V at ss_cold
and -0.66 V at ff_hot, so the mend does not depend on the edge rate.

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
to -0.70 V and stayed under -0.3 V for 6.8 to 90.6 ns, which forward biased
the n+ drain of Xclear. The attempts to mend it were run in the order given
below, each at the five corners and both crossings with the 1 ms PRE, and
each with its own device lines in place of the written ones (the attempts
table of the script). The figures are ranges over the seven corners, and the
lowest value is the kick node's lowest after PRE falls.

| attempt      | change against the former pull-down | kick highest (V) | kick lowest (V) | under -0.3 V (ns) | pull-down peak (uA) | VB (ms) | VCM (ms) |
|---|---|---|---|---|---|---|---|
| former       | none                                              | 1.568 to 1.689 | -0.695 to -0.387 | 6.8 to 90.6 | 0.41 to 1.07 | 0.317 to 0.429 | 0.511 to 0.712 |
| couple_3     | Xcouple of 3 x 3 um                               | 1.474 to 1.633 | -0.659 to -0.341 | 5.0 to 62.0 | 0.39 to 1.00 | 0.180 to 0.428 | 0.473 to 0.711 |
| couple_2     | Xcouple of 2 x 2 um                               | 1.328 to 1.531 | -0.613 to -0.301 | 0.3 to 37.4 | 0.35 to 0.90 | 0.357 to 0.427 | 0.427 to 0.711 |
| clamp_4x     | four clamps of 4/0.35 in parallel                 | 1.482 to 1.711 | -0.650 to -0.319 | 2.6 to 40.3 | 0.42 to 1.01 | 0.377 to 0.430 | 0.414 to 0.713 |
| pass_unit    | Xcouple onto edge, unit pfet from edge to kick, clamp on edge | 1.394 to 1.570 | -0.253 to -0.207 | 0 | 0.38 to 0.97 | 0.334 to 0.429 | 0.518 to 0.712 |
| pass_kit     | as pass_unit with a pfet_01v8 of 0.42/1 as pass   | 1.503 to 1.651 | -0.271 to -0.227 | 0 | 0.42 to 1.08 | 0.381 to 0.428 | 0.546 to 0.711 |
| kit_hold_2   | pass_kit and Xhold of 2 x 2 um                    | 1.280 to 1.376 | -0.088 to -0.058 | 0 | 0.26 to 0.84 | 0.387 to 0.428 | 0.550 to 0.711 |
| kit_hold_3   | pass_kit and Xhold of 3 x 3 um                    | 1.063 to 1.146 | -0.047 to -0.031 | 0 | 0.11 to 0.53 | 0.389 to 0.427 | 0.553 to 0.711 |
| kit_couple_5 | kit_hold_2 with Xcouple of 5 x 5 um               | 1.408 to 1.484 | -0.088 to -0.058 | 0 | 0.33 to 0.97 | 0.387 to 0.428 | 0.551 to 0.712 |
| written      | pass_unit and Xhold of 2 x 2 um                   | 1.213 to 1.320 | -0.080 to -0.051 | 0 | 0.28 to 0.83 | 0.355 to 0.428 | 0.528 to 0.712 |

A smaller Xcouple lowers both edges nearly alike, because the kick node's own
capacitance is small against the MiM, and the clamp, not the divider, sets
the lowest value, which follows the clamp's threshold. With 2 x 2 um the
node still stays under -0.3 V for up to 37.4 ns (ss_cold), and ff_hot just
reaches -0.301 V. To stay above -0.3 V by division alone, PRE's 1.8 V fall
would have to reach the node divided by six, and the rising edge would then
lift the pull-down's gate by no more than 0.3 V, under its threshold. Four
clamps in parallel raised the lowest value by only 45 to 90 mV, because the
clamp must carry the MiM's displacement current during the 10 ns edge and
gains little current per millivolt below its threshold. A p-tap ring around
Xclear, the layout measure named in husgen architecture, Section 1.2, can't
be shown on the schematic and was not needed once the kick node stayed above
-0.3 V.

The pass attempts move the swing off the kick node. Edge takes PRE's fall, and
the pass device turns off once edge is below the kick node. Both keep the kick
node above -0.3 V at every corner, but only by 47 mV (pass_unit) and 29 mV
(pass_kit) at ff_hot, which the layout's wiring could use up. The rest of the
swing is what PRE couples onto the small kick node through the pass device's
well, and Xhold divides it. A 2 x 2 um Xhold brings the lowest value to -0.09
V or above, and 3 x 3 um above -0.05 V, but the larger one takes the kick's
height to 1.06 to 1.15 V and the pull-down's peak to 0.11 uA at ss_cold. A 5 x
5 um Xcouple won back 0.11 to 0.13 V of height with no change to the swing,
for 1.6 times the coupling area.

The written pull-down is pass_unit with a 2 x 2 um Xhold. Its pass device is
the unit pfet, a drawn leaf cell of the shaper, where pass_kit and its
variants need the kit's pfet_01v8, which the shaper uses nowhere else and
which has no leaf cell. It gives the kick 0.05 to 0.09 V less height than
kit_hold_2 for the same swing. VB and VCM settle within 0.04 ms of the former
pull-down at every corner, and VG1 and VG2 are set by PRE's fall in every
attempt (Section 5). No attempt reported a drifting node. The figures of
every attempt at every corner are given below. VG1 and VG2 are the times
after enable with the 1 ms PRE.

| attempt | corner | kick highest (V) | kick lowest (V) | under -0.3 V (ns) | kick end (us) | pull-down peak (uA) | VB (ms) | VG1 (ms) | VG2 (ms) | VCM (ms) |
|---|---|---|---|---|---|---|---|---|---|---|
| former       | tt      | 1.673 | -0.564 | 10.7 | 10.3 | 0.705 | 0.415 | 1.051 | 1.025 | 0.668 |
| former       | ss      | 1.689 | -0.645 | 21.9 | 12.2 | 0.506 | 0.409 | 1.034 | 1.025 | 0.665 |
| former       | ff      | 1.645 | -0.468 |  8.4 |  9.1 | 0.946 | 0.419 | 1.047 | 1.045 | 0.667 |
| former       | tt_cold | 1.674 | -0.615 | 18.2 | 12.2 | 0.567 | 0.429 | 1.036 | 1.029 | 0.712 |
| former       | tt_hot  | 1.659 | -0.494 |  8.7 |  8.4 | 0.853 | 0.411 | 1.044 | 1.048 | 0.639 |
| former       | ss_cold | 1.689 | -0.695 | 90.6 | 19.8 | 0.407 | 0.420 | 1.024 | 1.084 | 0.695 |
| former       | ff_hot  | 1.568 | -0.387 |  6.8 |  6.3 | 1.067 | 0.317 | 1.035 | 1.040 | 0.511 |
| couple_3     | tt      | 1.608 | -0.527 |  9.7 |  9.8 | 0.673 | 0.412 | 1.051 | 1.025 | 0.666 |
| couple_3     | ss      | 1.631 | -0.610 | 17.0 | 10.8 | 0.482 | 0.408 | 1.034 | 1.025 | 0.664 |
| couple_3     | ff      | 1.570 | -0.430 |  7.9 |  8.2 | 0.902 | 0.417 | 1.047 | 1.045 | 0.666 |
| couple_3     | tt_cold | 1.610 | -0.581 | 14.2 | 10.8 | 0.538 | 0.428 | 1.036 | 1.029 | 0.711 |
| couple_3     | tt_hot  | 1.589 | -0.452 |  8.1 |  8.0 | 0.815 | 0.409 | 1.044 | 1.048 | 0.637 |
| couple_3     | ss_cold | 1.633 | -0.659 | 62.0 | 15.8 | 0.385 | 0.416 | 1.024 | 1.084 | 0.692 |
| couple_3     | ff_hot  | 1.474 | -0.341 |  5.0 |  4.3 | 1.003 | 0.180 | 1.035 | 1.040 | 0.473 |
| couple_2     | tt      | 1.493 | -0.482 |  8.7 |  9.3 | 0.613 | 0.411 | 1.051 | 1.026 | 0.665 |
| couple_2     | ss      | 1.528 | -0.565 | 12.8 | 10.1 | 0.438 | 0.407 | 1.034 | 1.025 | 0.663 |
| couple_2     | ff      | 1.441 | -0.386 |  6.6 |  7.8 | 0.822 | 0.415 | 1.047 | 1.045 | 0.664 |
| couple_2     | tt_cold | 1.497 | -0.538 | 11.9 | 10.1 | 0.486 | 0.427 | 1.037 | 1.030 | 0.711 |
| couple_2     | tt_hot  | 1.470 | -0.405 |  7.2 |  7.1 | 0.746 | 0.404 | 1.044 | 1.048 | 0.633 |
| couple_2     | ss_cold | 1.531 | -0.613 | 37.4 | 12.8 | 0.346 | 0.414 | 1.025 | 1.085 | 0.689 |
| couple_2     | ff_hot  | 1.328 | -0.301 |  0.3 |  2.3 | 0.895 | 0.357 | 1.035 | 1.040 | 0.427 |
| clamp_4x     | tt      | 1.697 | -0.495 |  8.8 | 10.3 | 0.717 | 0.415 | 1.051 | 1.025 | 0.668 |
| clamp_4x     | ss      | 1.710 | -0.590 | 12.6 | 13.2 | 0.515 | 0.410 | 1.033 | 1.025 | 0.666 |
| clamp_4x     | ff      | 1.659 | -0.385 |  6.7 |  8.8 | 0.953 | 0.417 | 1.047 | 1.045 | 0.666 |
| clamp_4x     | tt_cold | 1.700 | -0.564 | 11.4 | 13.2 | 0.578 | 0.430 | 1.036 | 1.029 | 0.713 |
| clamp_4x     | tt_hot  | 1.659 | -0.404 |  7.1 |  8.2 | 0.853 | 0.407 | 1.044 | 1.048 | 0.635 |
| clamp_4x     | ss_cold | 1.711 | -0.650 | 40.3 | 22.8 | 0.415 | 0.422 | 1.024 | 1.084 | 0.698 |
| clamp_4x     | ff_hot  | 1.482 | -0.319 |  2.6 |  1.8 | 1.009 | 0.377 | 1.036 | 1.041 | 0.414 |
| pass_unit    | tt      | 1.515 | -0.231 |  0.0 | 10.1 | 0.654 | 0.415 | 1.051 | 1.025 | 0.669 |
| pass_unit    | ss      | 1.558 | -0.223 |  0.0 | 11.8 | 0.471 | 0.409 | 1.033 | 1.025 | 0.665 |
| pass_unit    | ff      | 1.460 | -0.240 |  0.0 |  8.6 | 0.867 | 0.419 | 1.047 | 1.045 | 0.668 |
| pass_unit    | tt_cold | 1.529 | -0.221 |  0.0 | 11.8 | 0.533 | 0.429 | 1.036 | 1.029 | 0.712 |
| pass_unit    | tt_hot  | 1.491 | -0.242 |  0.0 |  8.5 | 0.778 | 0.411 | 1.044 | 1.049 | 0.639 |
| pass_unit    | ss_cold | 1.570 | -0.207 |  0.0 | 18.2 | 0.382 | 0.419 | 1.024 | 1.084 | 0.694 |
| pass_unit    | ff_hot  | 1.394 | -0.253 |  0.0 |  5.3 | 0.969 | 0.334 | 1.035 | 1.041 | 0.518 |
| pass_kit     | tt      | 1.623 | -0.251 |  0.0 |  9.5 | 0.729 | 0.413 | 1.051 | 1.026 | 0.667 |
| pass_kit     | ss      | 1.646 | -0.239 |  0.0 | 10.8 | 0.515 | 0.408 | 1.033 | 1.025 | 0.664 |
| pass_kit     | ff      | 1.588 | -0.260 |  0.0 |  7.3 | 0.987 | 0.415 | 1.046 | 1.044 | 0.664 |
| pass_kit     | tt_cold | 1.629 | -0.235 |  0.0 | 10.8 | 0.601 | 0.428 | 1.036 | 1.029 | 0.711 |
| pass_kit     | tt_hot  | 1.603 | -0.262 |  0.0 |  6.9 | 0.861 | 0.407 | 1.046 | 1.056 | 0.635 |
| pass_kit     | ss_cold | 1.651 | -0.227 |  0.0 | 15.3 | 0.424 | 0.416 | 1.024 | 1.084 | 0.692 |
| pass_kit     | ff_hot  | 1.503 | -0.271 |  0.0 |  5.7 | 1.078 | 0.381 | 1.037 | 1.050 | 0.546 |
| kit_hold_2   | tt      | 1.366 | -0.072 |  0.0 |  9.8 | 0.497 | 0.413 | 1.051 | 1.026 | 0.667 |
| kit_hold_2   | ss      | 1.370 | -0.062 |  0.0 | 10.8 | 0.325 | 0.408 | 1.033 | 1.025 | 0.664 |
| kit_hold_2   | ff      | 1.353 | -0.083 |  0.0 |  7.9 | 0.748 | 0.417 | 1.046 | 1.044 | 0.666 |
| kit_hold_2   | tt_cold | 1.376 | -0.067 |  0.0 | 10.8 | 0.388 | 0.428 | 1.036 | 1.029 | 0.711 |
| kit_hold_2   | tt_hot  | 1.349 | -0.076 |  0.0 |  7.8 | 0.640 | 0.409 | 1.045 | 1.055 | 0.638 |
| kit_hold_2   | ss_cold | 1.374 | -0.058 |  0.0 | 14.8 | 0.264 | 0.416 | 1.024 | 1.084 | 0.691 |
| kit_hold_2   | ff_hot  | 1.280 | -0.088 |  0.0 |  6.4 | 0.843 | 0.387 | 1.037 | 1.049 | 0.550 |
| kit_hold_3   | tt      | 1.144 | -0.038 |  0.0 |  9.6 | 0.275 | 0.413 | 1.051 | 1.026 | 0.667 |
| kit_hold_3   | ss      | 1.142 | -0.033 |  0.0 | 10.8 | 0.170 | 0.408 | 1.034 | 1.025 | 0.664 |
| kit_hold_3   | ff      | 1.137 | -0.043 |  0.0 |  8.7 | 0.444 | 0.418 | 1.047 | 1.045 | 0.667 |
| kit_hold_3   | tt_cold | 1.146 | -0.035 |  0.0 | 10.3 | 0.183 | 0.427 | 1.036 | 1.029 | 0.711 |
| kit_hold_3   | tt_hot  | 1.130 | -0.041 |  0.0 |  8.2 | 0.407 | 0.411 | 1.045 | 1.053 | 0.639 |
| kit_hold_3   | ss_cold | 1.143 | -0.031 |  0.0 | 14.2 | 0.111 | 0.415 | 1.024 | 1.084 | 0.690 |
| kit_hold_3   | ff_hot  | 1.063 | -0.047 |  0.0 |  7.0 | 0.525 | 0.389 | 1.036 | 1.046 | 0.553 |
| kit_couple_5 | tt      | 1.479 | -0.071 |  0.0 | 10.1 | 0.607 | 0.415 | 1.051 | 1.026 | 0.668 |
| kit_couple_5 | ss      | 1.480 | -0.062 |  0.0 | 11.8 | 0.405 | 0.409 | 1.033 | 1.025 | 0.665 |
| kit_couple_5 | ff      | 1.469 | -0.083 |  0.0 |  8.2 | 0.871 | 0.418 | 1.047 | 1.045 | 0.667 |
| kit_couple_5 | tt_cold | 1.484 | -0.067 |  0.0 | 11.8 | 0.482 | 0.428 | 1.036 | 1.029 | 0.712 |
| kit_couple_5 | tt_hot  | 1.464 | -0.076 |  0.0 |  8.2 | 0.737 | 0.411 | 1.045 | 1.055 | 0.639 |
| kit_couple_5 | ss_cold | 1.482 | -0.058 |  0.0 | 17.8 | 0.325 | 0.418 | 1.024 | 1.084 | 0.694 |
| kit_couple_5 | ff_hot  | 1.408 | -0.088 |  0.0 |  6.8 | 0.968 | 0.387 | 1.037 | 1.049 | 0.551 |
| written      | tt      | 1.290 | -0.064 |  0.0 | 10.1 | 0.526 | 0.415 | 1.051 | 1.025 | 0.669 |
| written      | ss      | 1.310 | -0.055 |  0.0 | 11.8 | 0.355 | 0.409 | 1.033 | 1.025 | 0.665 |
| written      | ff      | 1.262 | -0.074 |  0.0 |  8.9 | 0.733 | 0.420 | 1.047 | 1.045 | 0.668 |
| written      | tt_cold | 1.302 | -0.060 |  0.0 | 11.8 | 0.424 | 0.428 | 1.036 | 1.029 | 0.712 |
| written      | tt_hot  | 1.272 | -0.068 |  0.0 |  8.8 | 0.636 | 0.413 | 1.044 | 1.049 | 0.641 |
| written      | ss_cold | 1.320 | -0.051 |  0.0 | 17.8 | 0.281 | 0.418 | 1.024 | 1.084 | 0.693 |
| written      | ff_hot  | 1.213 | -0.080 |  0.0 |  5.9 | 0.827 | 0.355 | 1.035 | 1.041 | 0.528 |

## 8 Leakage at the operating point

At the operating point PRE is low and the subcircuit draws current from VB
through the pull-down and its junctions. The following table compares VB at
the operating point with and without Xstart.

| corner  | VB, with (mV) | VB, without (mV) | change (mV) | drawn from VB (pA) | pull-down channel (pA) | IDD, with (nA) | IDD, without (nA) |
|---|---|---|---|---|---|---|---|
| tt      | 305.58 | 305.67 | -0.09 | 0.376 | 0.070 | 3.749 | 3.742 |
| ss      | 216.08 | 216.15 | -0.07 | 0.261 | 0.044 | 3.537 | 3.532 |
| ff      | 394.89 | 395.02 | -0.13 | 0.520 | 0.125 | 3.928 | 3.918 |
| tt_cold | 209.04 | 209.10 | -0.06 | 0.211 | 0.002 | 2.928 | 2.924 |
| tt_hot  | 419.15 | 419.72 | -0.57 | 2.494 | 1.790 | 4.776 | 4.725 |
| ss_cold | 119.38 | 119.42 | -0.04 | 0.120 | 0.001 | 1.776 | 1.775 |
| ff_hot  | 505.73 | 506.50 | -0.77 | 3.660 | 2.869 | 5.015 | 4.944 |

The leakage adds to IREF in the reference, so every mirrored current rises
by the same fraction. At tt_hot it is 1.0 % of IREF (0.239 nA) and raises the
supply current by 51 pA, and at ff_hot 1.5 % and 71 pA. At ff it is 0.26 %
of IREF and lowers VB by 0.13 mV. The pull-down's channel carries 0.01 to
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
| tt      | 0.675 | 0.668 | 0.39 | 0.20 | 10.6 | 10.1 | 0.373 | 0.648 |
| ss      | 0.672 | 0.665 | 0.84 | 0.68 | 13.2 | 11.8 | 0.371 | 0.644 |
| ff      | 0.675 | 0.668 | 0.40 | 0.22 |  9.4 |  8.9 | 0.375 | 0.653 |
| tt_cold | 0.719 | 0.712 | 0.69 | 0.60 | 13.2 | 11.8 | 0.311 | 0.530 |
| tt_hot  | 0.647 | 0.640 | 0.66 | 0.34 |  8.8 |  8.8 | 0.452 | 0.796 |
| ss_cold | 0.704 | 0.693 | 0.89 | 0.92 | 23.2 | 17.8 | 0.309 | 0.526 |
| ff_hot  | 0.532 | 0.528 | 0.69 | 0.37 |  6.4 |  5.9 | 0.472 | 0.835 |

In this run the precharge switches move VG1 and VG2 far more than VB does
(Section 5), and the larger step of VB with two units still delays their
return after the 1 ms PRE by 39 us at tt_hot and 31 us at ff_hot (bias times
of 1.088 and 1.072 ms against 1.049 and 1.041 ms). One unit halves the rise
of VB after the edge at tt, ff, tt_hot and ff_hot, and the kick ends
earlier with one unit (17.8 us against 23.2 us at ss_cold). The one-unit
sense branch draws 0.22 to 0.36 nA more while PRE is high. At ss and the
cold corners the two strings move VB within 0.16 mV of each other.

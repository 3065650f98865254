# Start-up cases

## 1 Circuit and method

The studies use two plain sections in cascade. M1 and M2 are pfet_01v8_lvt
devices of 1/2 with the bulk at their own source, and MB is 2/16, mirrored from
a diode-connected 2/16 reference at IREF of 0.6 nA. C1 is a floating
cap_mim_m3_1 of 38 x 38 um and C2 one of 12 x 12 um (area ratio 10.0). The
inputs sit at a common mode of 0.15 V. Every run is at tt 27 C unless a table
says otherwise, with the combined sky130A models, ngspice 45 and one thread.

At enable (t = 0) VDD, IREF and the input common mode rise from zero in 10 us,
and the transient starts with every node at 0 V (`uic`) apart from the charges
given for each case. The settling time is the last time that the differential
output is outside 1 mV of its final value or the output common mode is outside
5 mV of its final value, measured from enable over 8 ms. The final value is the
operating point of the same deck, and a run that does not end within 0.1 mV
(differential) and 0.5 mV (common mode) of it stops the script with an error.

Each script is run from doc/studies and writes its decks, logs and vectors to
its own run folder. The run names in the tables are the deck names in that
folder. One run (tight_r15mv) repeats the slowest 15 mV start at reltol 1e-4,
abstol 1e-15 and vntol 1e-7 and gives the same 1.989 ms as the default
tolerances.

| script | command | run folder |
|---|---|---|
| residual_charge.tcl | `cd doc/studies && tclsh residual_charge.tcl` | residual_charge.run |
| pre_width.tcl | `cd doc/studies && tclsh pre_width.tcl` | pre_width.run |
| vcm_load.tcl | `cd doc/studies && tclsh vcm_load.tcl` | vcm_load.run |

The three scripts share startup_common.tcl.

## 2 Residual charge without precharge

The case to check is whether charge left on the floating capacitors by an
earlier power-down still settles within 3 ms when no precharge is placed, so
that the fault with the precharge gates tied off would pass the startup bench.

Each floating capacitor starts with its residual on one
plate and 0 V on the other. The sign pattern lists C1 and C2 of section 1, then
C1 and C2 of section 2, and + means that the charge is on the plate of the P
side (nodes s1p, m1p, s2p and outp). All 16 patterns were run for every
residual, and the table gives the slowest and the fastest. A run name ends in
its pattern, with p for + and m for -.

The overload residual was found by driving the inputs from the operating point
with a differential sine around the common mode and taking the peak
differential voltage of each capacitor over the run. The following table gives
the peaks. The 300 mV peak swing takes each input from 0 V to 0.3 V.

| run | input | periods | C1 section 1 (mV) | C2 section 1 (mV) | C1 section 2 (mV) | C2 section 2 (mV) |
|---|---|---|---|---|---|---|
| overload_50mv | 50 mV peak, 1 kHz | 5 | 22.1 | 45.9 | 16.5 | 38.0 |
| overload_150mv | 150 mV peak, 1 kHz | 5 | 56.6 | 118.2 | 39.1 | 95.0 |
| overload_300mv | 300 mV peak, 1 kHz | 5 | 78.8 | 143.7 | 58.1 | 116.9 |
| slow_300mv | 300 mV peak, 100 Hz | 3 | 259.9 | 90.5 | 83.9 | 26.9 |

At 1 kHz the largest residual sits on C2 of section 1. At 100 Hz, C1 of
section 1 holds most of the input difference. The overload starts below use
these peaks on every capacitor at once, which is more than a power-down at
any single instant can leave. Leakage during the off time was not modelled.

The settling times from enable are given below.

| start | residuals (mV) | slowest pattern | settle (ms) | run | fastest pattern (ms) |
|---|---|---|---|---|---|
| discharged | 0 | | 0.220 | discharged | |
| 15 mV | 15 on each | ++++ | 1.989 | r15mv_pppp | 0.921 |
| 150 mV | 150 on each | ++++ | 3.400 | r150mv_pppp | 3.088 |
| 1 kHz overload | 78.8, 143.7, 58.1, 116.9 | ++++ | 2.927 | overload_pppp | 2.681 |
| 100 Hz overload | 259.9, 90.5, 83.9, 26.9 | ++++ | 3.922 | slow_pppp | 3.860 |

Every settling time with a residual is set by the differential output. The
common mode settles within 1.7 ms in every run, and within 0.22 ms from
discharged nodes.

**Result.** The case holds at tt 27 C. With the precharge gates tied off, the
15 mV start settles in 1.99 ms and the 1 kHz overload start in 2.93 ms, so both
pass 3 ms and the planted fault would be missed. The residual start of the
startup bench must therefore use the slow overload residual (259.9, 90.5, 83.9
and 26.9 mV in pattern ++++, 3.92 ms) or at least 150 mV on every capacitor
(3.40 ms). The other corners were not run.

## 3 Precharge width

The case to check is that a 1 ms PRE pushes the settling past 3 ms for C1/C2
near 10 to 14, because the pair offsets only start to decay at release.

The precharge was modelled by ideal switches (`sw`, 1 kOhm on, 1e15 Ohm off)
that tie each of the eight signal nodes to its own voltage from an
offset-free operating point, with PRE high from enable to its release. A DC
source in series with the gate of X1p of each section sets the pair offset,
which no replica can know. Offsets of 9 mV and 18 mV per section were run,
with equal signs in both sections (++) and opposite signs (+-). A second C1 of
45 x 45 um (area ratio 14.1) was run beside the 38 x 38 um one at the same
I_B. The centre frequency of the cascade is 1186 Hz with C1 of 38 um
(target_c38) and 1002 Hz with 45 um (target_c45).

The table gives the settling time from enable for a release at 0.1 ms and at
1 ms, and the time from release to settling. The run names follow the pattern
c38_os9_pp_pre0.1.

| C1 (um) | offset per section (mV) | signs | settle, PRE 0.1 ms (ms) | settle, PRE 1 ms (ms) | after release, PRE 0.1 ms (ms) | after release, PRE 1 ms (ms) |
|---|---|---|---|---|---|---|
| 38 | 0 | | 0.220 | below 0.01 | 0.120 | 0 |
| 38 | 9 | ++ | 1.644 | 2.476 | 1.544 | 1.476 |
| 38 | 9 | +- | 0.882 | 1.714 | 0.782 | 0.714 |
| 38 | 18 | ++ | 2.054 | 2.886 | 1.954 | 1.886 |
| 38 | 18 | +- | 0.976 | 1.808 | 0.876 | 0.808 |
| 45 | 0 | | 0.220 | below 0.01 | 0.120 | 0 |
| 45 | 9 | ++ | 2.208 | 3.040 | 2.108 | 2.040 |
| 45 | 9 | +- | 1.140 | 1.972 | 1.040 | 0.972 |
| 45 | 18 | ++ | 2.779 | 3.611 | 2.679 | 2.611 |
| 45 | 18 | +- | 1.273 | 2.105 | 1.173 | 1.105 |

With an offset, the time after release changes by less than 0.07 ms between
the two widths, so a longer PRE adds its own length to the settling time. With
a release at 0.1 ms the common mode settles at 0.22 ms, the same as from
discharged nodes, because the bias mirror is still starting. The targets are present from
enable, so the start of a real precharge replica is not part of these figures.

**Result.** The case holds partly. A 1 ms PRE gives 3.04 ms (9 mV) and
3.61 ms (18 mV) with C1/C2 near 14, but 2.48 ms and 2.89 ms with C1/C2 near
10. PRE must be released no later than 3 ms less the settling time after
release at the largest offset that the bench covers. That is about 1.0 ms for
C1/C2 near 10 and about 0.3 ms for C1/C2 near 14, both with 18 mV per section
of equal sign.

## 4 VCM load

The case to check is whether the VCM replica at I_B/4 charges its load in time
for a 3 ms start.
The VCM source is a quarter-width MB (0.5/16) on a diode-connected M1-size
device (1/2) on a diode-connected M2-size device (1/2), with VCM at the M1 gate
and drain. This source is listed as mirror. Its MB hangs on the 2/16 reference
at IREF (0.6 nA times 1.193237 at 85 C), which also carries four section MB
gates (2/16, drains at VSS), so VCM waits for the mirror to start. The same
stack fed by an ideal I_B/4 (0.150 nA at 27 C, 0.179 nA at 85 C) that rises
with VDD is listed as ideal. The load capacitance is from VCM to VSS, and every
node starts at 0 V. The time is the last time VCM is outside 5 mV of its
operating point, over 20 ms.

The table gives the replica current, the final VCM and the time to settle.

| run | corner | source | replica current (nA) | VCM (V) | 0 pF (ms) | 1 pF (ms) | 3 pF (ms) |
|---|---|---|---|---|---|---|---|
| tt27_mirror_*pf | tt 27 C | mirror | 0.222 | 0.1702 | 0.229 | 1.295 | 3.525 |
| tt27_ideal_*pf | tt 27 C | ideal | 0.150 | 0.1547 | 0.012 | 1.541 | 4.601 |
| tt85_mirror_*pf | tt 85 C | mirror | 0.298 | 0.0601 | 0.143 | 0.481 | 1.241 |
| tt85_ideal_*pf | tt 85 C | ideal | 0.179 | 0.0424 | 0.009 | 0.430 | 1.277 |

The quarter-width MB draws 0.222 nA where 0.150 nA was intended at 27 C, and
0.298 nA against 0.179 nA at 85 C, so a quarter width does not give a quarter
of the current. With the ideal quarter current the time grows by about 1.5 ms
per pF at tt 27 C.

**Result.** The case holds at tt 27 C for 3 pF, where VCM needs 3.5 ms
(mirror) to 4.6 ms (ideal), and not for 1 pF or at tt 85 C. The block
description must limit the VCM load to 1 pF and give the VCM settling time at
that load, 1.3 ms with the mirror-fed replica and 1.6 ms with an exact quarter
current at tt 27 C. The joint settling of VCM and the sections was not run.

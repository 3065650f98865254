# Mirror reference study

The bias mirror sets the gate VB of every MB from the reference current IREF,
which is PTAT and a quarter of I_B. MB is 2 strings of 2 mirror units per
half (W/L = 2/16) with its wells on VDD, and the reference is 1 string of 4
mirror units (1/32), so each leg carries 4 IREF. Two references were
compared on the shaper's schematic.

| variant | reference | V_SD of the reference |
|---|---|---|
| held | gate on IREF, drain on `hold`, over a replica of M1 at the reference's share of the leg current (1 string of 2 unit pfets, gate on VCM, drain on IREF, well on `hold`) | VDD - VCM - V_SG of M1, as for MB of section 1 |
| diode | gate and drain on IREF, no replica | its own V_SG |

The netlist writer places the diode in the shaper, and the study puts the
writer's held variant (husgen::netlist::reference with variant held) in its
place for the held runs. The design review of the shaper plan (L4) and Section 3.1 of the
architecture expected the V_SD of the diode to set the mirror error.

## 1 Set-up

The study writes the size-check deck of the shaper at VDD = 0.6 V for each
variant and corner, ends it after the operating-point print, and puts a 0 V
source at the drain end of every MB string. It was run from the project's
root with the default sizing file:

    tclsh doc/studies/mirror_reference.tcl ?SIZES?

SIZES defaults to build/size/shaper.tcl and is copied to
build/study_mirror/sizes.tcl before the decks are written. The run below, of
2026-12-23, used
I_B = 0.8013 nA at 27 C, M1 of 2/4, M2 of 2/3, MB of 2/2 and the reference of
4/1 (series/parallel) in both sections. Each ngspice run has one thread, with
at most 2 runs at a time, and only .op was run.

The leg current is the sum of the two MB strings of a half, averaged over the
two halves. Every string of a section carries the same current to the printed
0.1 pA, and the script lists each one. The error is the leg current against
I_B at the corner, which is ptat times I_B at 27 C. V_SD of MB is the lesser
of the two halves. The replica's V_SD is v(hold) minus VB.

## 2 Held reference

The held reference gave the figures below.

| corner | I_B (nA) | idd (nA) | VB (mV) | V_SD ref (mV) | V_SD replica (mV) | V_SD MB1 (mV) | leg 1 (nA) | error 1 (%) | V_SD MB2 (mV) | leg 2 (nA) | error 2 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 0.8013 | 3.798 | 304.9 | 123.9 | 171.2 | 129.0 | 0.7357 |  -8.19 | 237.2 | 0.7449 |  -7.04 |
| ss      | 0.8013 | 3.596 | 215.2 | 117.5 | 267.3 | 120.3 | 0.7352 |  -8.25 | 110.6 | 0.7322 |  -8.62 |
| ff      | 0.8013 | 3.966 | 394.4 | 125.9 |  79.7 | 135.6 | 0.7369 |  -8.04 | 261.1 | 0.7459 |  -6.92 |
| tt_cold | 0.6758 | 2.974 | 208.3 | 116.2 | 275.5 | 119.0 | 0.6116 |  -9.51 |  95.0 | 0.6048 | -10.52 |
| tt_hot  | 0.9562 | 4.834 | 418.5 | 124.2 |  57.4 | 140.5 | 0.8963 |  -6.26 | 270.7 | 0.9076 |  -5.08 |
| ff_hot  | 0.9562 | 5.128 | 504.5 |  83.8 |  11.7 | 144.7 | 0.9517 |  -0.46 | 257.5 | 0.9623 |  +0.64 |
| ss_cold | 0.6758 | 1.807 | 118.4 | 109.5 | 372.1 | 109.1 | 0.6112 |  -9.57 |   1.7 | 0.0375 | -94.45 |

The replica runs out of V_SD as VB rises, so at ff_hot it is nearly in
triode (11.7 mV) and the reference has 61 mV less V_SD than MB of section 1.

## 3 Diode reference

The diode reference gave the figures below.

| corner | I_B (nA) | idd (nA) | VB (mV) | V_SD ref (mV) | V_SD MB1 (mV) | leg 1 (nA) | error 1 (%) | V_SD MB2 (mV) | leg 2 (nA) | error 2 (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 0.8013 | 3.749 | 305.6 | 294.4 | 128.9 | 0.7255 |  -9.46 | 237.3 | 0.7346 |  -8.33 |
| ss      | 0.8013 | 3.537 | 216.1 | 383.9 | 120.3 | 0.7219 |  -9.91 | 111.9 | 0.7194 | -10.22 |
| ff      | 0.8013 | 3.928 | 394.9 | 205.1 | 135.5 | 0.7294 |  -8.98 | 261.0 | 0.7383 |  -7.87 |
| tt_cold | 0.6758 | 2.928 | 209.0 | 391.0 | 118.9 | 0.6013 | -11.03 |  96.1 | 0.5950 | -11.96 |
| tt_hot  | 0.9562 | 4.776 | 419.2 | 180.8 | 140.4 | 0.8849 |  -7.45 | 270.6 | 0.8961 |  -6.28 |
| ff_hot  | 0.9562 | 5.015 | 505.7 |  94.3 | 144.6 | 0.9297 |  -2.77 | 256.3 | 0.9400 |  -1.69 |
| ss_cold | 0.6758 | 1.775 | 119.4 | 480.6 | 109.0 | 0.5982 | -11.48 |   1.7 | 0.0383 | -94.34 |

At ss_cold section 2 stops in both variants, because its MB keeps only
1.7 mV of V_SD. This is the listed ss_cold crossing of the shaper and not a
mirror effect, so ss_cold is left out of the comparison below. Every other
operating point converged, some of them after ngspice's gmin stepping.

The start pull-down draws its leakage out of IREF as well, 0.07 pA at tt and
2.87 pA at ff_hot (1.2 % of IREF there), which moves the ff_hot error of both
variants up by about that much. Against the current that the reference
itself carries, the ff_hot error of section 1 is -1.85 % held and -4.12 %
diode.

## 4 Stack and V_SD parts at tt

A reference of 1 string of 2 mirror units at twice IREF is exactly one MB
string at its own current, so it carries no stack part. It was run at tt
only, held (with a replica of 2 strings at the doubled share) and as a diode.
The ladder's feed kept its own strings and current.

| reference at tt | error 1 (%) | error 2 (%) | V_SD ref (mV) |
|---|---|---|---|
| 4 units, held    | -8.19 | -7.04 | 123.9 |
| 4 units, diode   | -9.46 | -8.33 | 294.4 |
| 2 units, held    | +0.14 | +1.38 | 127.9 |
| 2 units, diode   | -1.42 | -0.19 | 298.6 |

The table gives the split of section 1's error at tt below. Each part is
taken both ways, and the two agree within 0.3 points.

| part | from the held pair | from the 4-unit pair |
|---|---|---|
| V_SD (diode minus held) | -1.56 | -1.27 |
| stack (4 units minus 2 units) | -8.33 (held) | -8.05 (diode) |

Section 2 splits the same way (-1.57 and -8.42). Of the -9.46 % of the
diode, about 1.3 to 1.6 points come from V_SD and about 8 points from the
4-unit stack of the reference against the 2-unit strings of MB. Section 2
sits 1.2 to 1.3 points above section 1 in every variant at tt, because its MB
runs at 237 mV of V_SD against 129 mV.

## 5 Comparison

The spread is taken over the error of both sections at the corners given,
and the worst supply is the largest idd.

| variant | corners | error (%) | spread (points) | worst idd (nA) |
|---|---|---|---|---|
| held  | five corners | -10.52 to -5.08 | 5.43  | 4.834 |
| diode | five corners | -11.96 to -6.28 | 5.68  | 4.776 |
| held  | five and ff_hot | -10.52 to +0.64 | 11.16 | 5.128 |
| diode | five and ff_hot | -11.96 to -1.69 | 10.27 | 5.015 |

The held reference is 0.25 points better in spread at the five corners, and
the diode is 0.89 points better with ff_hot and draws 0.06 nA less at the
five corners and 0.11 nA less with ff_hot. The held reference lifts section
1 by 0.9 to 1.7 points at the five corners and by 2.3 points at ff_hot, so it
moves the error more than it narrows the spread. The diode is kept, because the
held reference gains 0.25 points of spread at the five corners only, loses
0.89 points with ff_hot, raises the worst supply and has lost its hold at
ff_hot, where the replica keeps 11.7 mV of V_SD. The larger term at tt is the
stack part, and a reference with the stack of MB removed it there (+0.14 %
held, -1.42 % diode).

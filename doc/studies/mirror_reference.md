# Mirror reference study

The bias mirror sets the gate VB of every MB from the reference current IREF,
which is PTAT and a quarter of I_B. MB is 4 strings of 2 mirror units per
half (W/L = 4/16) with its wells on VDD, and the reference is 2 strings of 4
mirror units (2/32), so each leg carries 4 IREF. Two references were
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
2026-12-23, used I_B = 0.8333 nA at 27 C, M1 of 2/4, M2 of 3/6, MB of 2/4
and the reference of 4/2 (series/parallel) in both sections, the sizes that
take the gate area of MB and of the reference from mismatch. It replaces the
study's run of the same day on the former sizes (I_B = 0.8013 nA, M2 of 2/3,
MB of 2/2 and the reference of 4/1), whose split of Section 4 is kept. Each
ngspice run has one thread, with at most 2 runs at a time, and only .op was
run.

The leg current is the sum of the four MB strings of a half, averaged over
the two halves. Every string of a section carries the same current to the printed
0.1 pA, and the script lists each one. The error is the leg current against
I_B at the corner, which is ptat times I_B at 27 C. V_SD of MB is the lesser
of the two halves. The replica's V_SD is v(hold) minus VB.

## 2 Held reference

The held reference gave the figures below.

| corner | I_B (nA) | idd (nA) | VB (mV) | V_SD ref (mV) | V_SD replica (mV) | V_SD MB1 (mV) | leg 1 (nA) | error 1 (%) | V_SD MB2 (mV) | leg 2 (nA) | error 2 (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 0.8333 | 3.963 | 335.7 | 123.0 | 141.3 | 129.2 | 0.7691 |  -7.71 | 245.4 | 0.7789 |  -6.53 |
| ss      | 0.8333 | 3.758 | 245.8 | 117.2 | 237.0 | 120.5 | 0.7687 |  -7.75 | 116.2 | 0.7675 |  -7.90 |
| ff      | 0.8333 | 4.144 | 425.4 | 120.2 |  54.4 | 135.9 | 0.7712 |  -7.46 | 269.8 | 0.7809 |  -6.29 |
| tt_cold | 0.7028 | 3.116 | 236.7 | 116.1 | 247.3 | 119.1 | 0.6413 |  -8.76 |  99.2 | 0.6360 |  -9.51 |
| tt_hot  | 0.9943 | 5.065 | 452.9 | 111.8 |  35.4 | 141.2 | 0.9399 |  -5.48 | 281.7 | 0.9518 |  -4.28 |
| ff_hot  | 0.9943 | 5.875 | 534.2 |  59.3 |   6.4 | 147.5 | 1.0958 | +10.20 | 274.7 | 1.1080 | +11.43 |
| ss_cold | 0.7028 | 1.900 | 146.5 | 109.4 | 344.1 | 109.2 | 0.6411 |  -8.78 |   1.8 | 0.0445 | -93.67 |

The replica runs out of V_SD as VB rises, so at ff_hot it is nearly in
triode (6.4 mV) and the reference has 88 mV less V_SD than MB of section 1.

## 3 Diode reference

The diode reference gave the figures below.

| corner | I_B (nA) | idd (nA) | VB (mV) | V_SD ref (mV) | V_SD MB1 (mV) | leg 1 (nA) | error 1 (%) | V_SD MB2 (mV) | leg 2 (nA) | error 2 (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt      | 0.8333 | 3.915 | 336.3 | 263.7 | 129.1 | 0.7590 |  -8.92 | 245.5 | 0.7687 |  -7.75 |
| ss      | 0.8333 | 3.697 | 246.6 | 353.4 | 120.4 | 0.7551 |  -9.38 | 117.4 | 0.7543 |  -9.48 |
| ff      | 0.8333 | 4.107 | 425.8 | 174.2 | 135.9 | 0.7638 |  -8.34 | 269.7 | 0.7734 |  -7.19 |
| tt_cold | 0.7028 | 3.068 | 237.4 | 362.6 | 119.0 | 0.6305 | -10.29 | 100.2 | 0.6258 | -10.96 |
| tt_hot  | 0.9943 | 4.996 | 453.6 | 146.4 | 141.1 | 0.9264 |  -6.83 | 281.6 | 0.9382 |  -5.64 |
| ff_hot  | 0.9943 | 5.708 | 535.8 |  64.2 | 147.3 | 1.0634 |  +6.94 | 273.2 | 1.0752 |  +8.13 |
| ss_cold | 0.7028 | 1.867 | 147.4 | 452.6 | 109.1 | 0.6275 | -10.72 |   1.9 | 0.0454 | -93.55 |

At ss_cold section 2 stops in both variants, because its MB keeps only
1.8 to 1.9 mV of V_SD. This is the listed ss_cold crossing of the shaper and
not a mirror effect, so ss_cold is left out of the comparison below. Every
other operating point converged.

At ff_hot the diode's own V_SD falls to 64.2 mV, under 4 U_T, and both
variants carry more than I_B. The start pull-down draws its leakage out of
IREF as well, 0.07 pA at tt and 2.89 pA at ff_hot (1.2 % of IREF there),
which moves the ff_hot error of both variants up by about that much.
Against the current that the reference itself carries, the ff_hot error of
section 1 is +8.57 % held and +5.48 % diode.

## 4 Stack and V_SD parts at tt

On the present sizes the held and the diode reference at tt differ by
1.21 points in section 1 and 1.22 points in section 2, which is the V_SD
part. The held reference leaves -7.71 % and -6.53 %, most of it the stack
part of the 4-unit reference strings against the 2-unit strings of MB.
Section 2 sits 1.2 points above section 1 in both variants at tt, because
its MB runs at 245 mV of V_SD against 129 mV.

The script also runs a reference of 1 string of 2 mirror units at twice
IREF, which on the former sizes was exactly one MB string at its own current
(2 IREF) and so carried no stack part. On the present sizes each MB string
carries IREF, and the pair at twice IREF doubles every leg (leg errors of
+97 to +102 % at tt in this run), so the pair gives no split there. The
rest of this section is the run on the former sizes, kept as run. The pair
was run at tt only, held (with a replica of 2 strings at the doubled share)
and as a diode. The ladder's feed kept its own strings and current.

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
| held  | five corners | -9.51 to -4.28 | 5.23  | 5.065 |
| diode | five corners | -10.96 to -5.64 | 5.32  | 4.996 |
| held  | five and ff_hot | -9.51 to +11.43 | 20.94 | 5.875 |
| diode | five and ff_hot | -10.96 to +8.13 | 19.09 | 5.708 |

The held reference is 0.09 points better in spread at the five corners, and
the diode is 1.85 points better with ff_hot and draws 0.07 nA less at the
five corners and 0.17 nA less with ff_hot. The held reference lifts section
1 by 0.9 to 1.6 points at the five corners and by 3.3 points at ff_hot, so
it moves the error more than it narrows the spread. The diode is kept,
because the held reference gains 0.09 points of spread at the five corners
only, loses 1.85 points with ff_hot, raises the worst supply and has lost
its hold at ff_hot, where the replica keeps 6.4 mV of V_SD. The larger term
at tt is the stack part, and on the former sizes a reference with the stack
of MB removed it there (+0.14 % held, -1.42 % diode, Section 4).

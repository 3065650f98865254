# Device model of pfet_01v8_lvt

Every M1 and M2 of the shaper is a string of the 1/1 unit pfet_01v8_lvt, and MB,
the mirror reference and the ladder diodes are strings of the mirror unit, one
pfet_01v8_lvt of W/L = 1/8 um. The sizing rests on the weak-inversion model of
the strings of both units as they are built. `husgen model` sweeps the kit's
combined models at every corner, fits the slope factor n and the current I_D0
at V_SG = 0 to each sweep, and keeps each sweep's V_SG against current for the
operating window. The fitted table is doc/model_table.txt and
the window report is doc/operating_window.md, both generated and held equal to
the ones CI builds by signoff's rebuilt check.

## 1 Sweeps

Each sweep holds V_SD at 0.2 V, which is 6.5 U_T at 85 C, with the bulk on the
source, and steps V_SG from -0.6 to 0.6 V in 5 mV. One deck per corner carries
every device of the grid on its own drain source, so a corner takes one ngspice
run. The runs go to parallel workers, each in its own folder under
build/model, one ngspice thread each (`make model`, JOBS workers, default the
core count). The grid is given in the table below.

| devices | L (um) | W/L |
|---|---|---|
| single devices | 0.35, 0.5, 1, 2, 4, 8 | 0.1, 0.2, 0.5, 1, 2, 5, 10, 20, where W is at least 0.42 um |
| strings of the 1/1 unit (string 1/L) | 1 to 32 units in series (1 to 6, 8, 10, 12, 16, 20, 24, 32) | 1/L, every well on the string's source |
| strings of the 1/8 mirror unit (mirror 1/L) | 8 to 48, 1 to 6 units in series | 1/L, every well on the string's source |

Each string is named by its W/L in um and the unit it is built from, so
"string 1/16" is 16 units of the 1/1 pfet and "mirror 1/16" is 2 mirror units.
The mirror strings are written in the deck by the model step itself, and the
1/1 strings by the netlist's string writer. A string of P parallel strings of
S units has P times the current of one string at the same V_SG, so the model
holds single strings and the window divides the current by P. The corners are
those of the specification and the two crossings.

| corner | process | T (C) | reference scale (PTAT) |
|---|---|---|---|
| tt | tt | 27 | 1.0 |
| ss | ss | 27 | 1.0 |
| ff | ff | 27 | 1.0 |
| tt_cold | tt | -20 | 0.843412 |
| tt_hot | tt | 85 | 1.193237 |
| ss_cold | ss | -20 | 0.843412 |
| ff_hot | ff | 85 | 1.193237 |

The decks set gmin to 1 fS and abstol to 0.1 fA. At ngspice's defaults gmin
puts a floor of 0.2 pA under every drain, and abstol leaves the inner node of
a string loose enough to move its current by 0.5 % at 5 pA.

## 2 Fit

The fit looks only at drain currents from 1 pA to 1 nA per unit W/L (from
31 fA to 31 pA for a string of 32 units, and from 21 fA to 21 pA for mirror
1/48). Inside that range it takes every run of points that spans one decade of
current, with at least 8 points, fits ln I_D against V_SG by least squares,
and keeps the decade of steepest slope.
That slope gives n = 1 / (slope U_T), and the line's current at V_SG = 0 gives
I_D0. The chosen decade is then fitted in two halves of half a decade each. A
sweep whose halves differ in n by more than 5 %, or that holds no whole decade
in the range, has not reached weak inversion and stops the model step with
one line naming the device and corner. A drain current that falls while V_SG
rises is refused in the same way.

For single devices and strings of one or two units the steepest decade lies
at or near the low end of the range. For longer strings of the 1/1 unit it
moves up, to the top of the range for 32 units, whose sweep flattens at its
low end. For every mirror string it starts between 0.35 and 0.6 pA at tt. n is 1.41
to 1.64 over the grid (doc/model_table.txt). At the operating
currents of the shaper, near 1 nA per string, the local slope is shallower
and a line from I_D0 would put V_SG too low. The window therefore reads V_SG
off the sweep itself, at 10 points per decade from 1 pA to 100 nA,
interpolated in ln I_D. gm of the paper's equations takes n from the slope of
the same curve at the leg current (husgen::model::n_at), and the fit serves
only the supply bounds of Eq. 6 and Eq. 8 (doc/equations.md).

## 3 Results

The figures below are from doc/model_table.txt (`husgen model build/model`).

- n at 27 C is 1.42 to 1.46 for most single devices. Single devices of
  1.75/0.35, 3.5/0.35, 2.5/0.5 and 2/1 give 1.56 to 1.63 at every corner,
  while their neighbours in the grid give 1.42 to 1.43. The cause inside the
  kit's models was not traced.
- n of a string rises with its length, from 1.43 for one unit to 1.57 for 32
  units at tt, and to 1.64 at tt_cold.
- The 1/1 unit has a much lower threshold than its W suggests. A single 5/1
  device needs 0.162 V at 1 nA and tt where one 1/1 unit needs 0.173 V, only
  11 mV more for a fifth of the width.
- From tt_cold to tt_hot, V_SG of every string at the PTAT reference current
  falls by 0.19 to 0.23 V. From ss_cold to ff_hot it falls by 0.37 to 0.42 V.
- n of a mirror string rises from 1.45 (1/8) to 1.50 (1/48) at tt, less than
  that of the 1/1 string of the same W/L (1.46 against 1.51 at 1/16).
- A mirror string needs more V_SG than the 1/1 string of the same W/L, by 23
  to 36 mV at tt from 1/32 to 1/8 and by 17 to 44 mV over every corner at
  those lengths, which is in line with the 1/1 unit's low threshold.

## 4 Checks

The fit and the window are checked by tests/model.test and tests/remeasure.test
in `make test`. The comparisons with other simulations are the following.

| check | compared with | result (run) |
|---|---|---|
| I_D at V_SG = 0 of a string of 2 units | an operating point of its own at tt and ss, against the fitted I_D0, within 3 % | +0.04 % at tt, +1.33 % at ss (tests/model.test, 2026-12-22) |
| I_D at V_SG = 0 of mirror 1/16 | an operating point of its own at tt, against the fitted I_D0, within 3 % | +0.99 % (tests/model.test, 2026-12-23) |
| levels and V_SD of the ladder window at the five corners | the ladder study run of 2026-12-23, within 3 mV for levels of at least 0.1 V and 20 mV for every V_SD | largest differences -2 mV in the levels and +17 mV in V_SD (tests/model.test, 2026-12-23), Section 4.1 |
| V_SG at the PTAT current of 1 nA | the two V_SG tables of the architecture's Section 2, diode-connected, within 6 mV at the 23 points where the diode keeps V_SD of at least 4 U_T | largest difference -5.4 mV, for 5 strings of 1/1 at tt (tests/model.test, 2026-12-22) |
| n and I_D0 of one sweep | tools/remeasure.py, which re-fits the raw vectors in numpy, within 2 % | 3.5e-6 in n and 4.9e-6 in I_D0 at most, over every sweep of `make model` (2026-12-22); tests/remeasure.test holds three sweeps |

At the hot points left out of the second check the diode is out of
saturation and the model, at V_SD = 0.2 V, reads lower: by 130 mV for 5
strings of 1/1 at ff_hot, whose diode sits at 4 mV. The window's hot limit
flags every such point, because a V_SG under 4 U_T is a miss whichever of the
two values is taken. The single devices at 0.35 and 0.5 um were swept and
fitted but were not compared with any other simulation.

### 4.1 Ladder window against simulation

The ladder window (`husgen::sizing::ladder_window`) was compared with the ladder
study run of 2026-12-23, which simulated two ladder-biased sections on the
schematic with diodes of 1/16 mirror strings, MB of 2/16 mirror strings, M1
and M2 of 4/2 and I_B = 0.8 nA. The model figures are from the model of
`make window` (2026-12-23) at the same sizes and current. The table below gives
the levels (model and run) and the least V_SD margin over 4 U_T of each.

| corner | VCM (V) | VG1 (V) | VG2 (V) | V_SD, model less run (mV) | least margin, model (mV) | least margin, run (mV) |
|---|---|---|---|---|---|---|
| tt | 0.334 / 0.335 | 0.069 / 0.077 | 0.000 / 0.007 | -6 to +9 | +21, MB1 | +26, MB1 |
| ss | 0.244 / 0.246 | 0.000 / 0.009 | 0.000 / 0.001 | -4 to +7 | +13, MB1 | +17, MB1 |
| ff | 0.424 / 0.424 | 0.248 / 0.248 | 0.072 / 0.081 | -8 to +17 | +13, M2 s2 | +21, M2 s2 |
| tt_cold | 0.235 / 0.236 | 0.000 / 0.005 | 0.000 / 0.000 | -5 to +5 | +14, MB2 | +19, MB2 |
| tt_hot | 0.452 / 0.451 | 0.305 / 0.304 | 0.157 / 0.158 | -10 to +8 | +14, MB1 | +18, MB1 |
| ss_cold | 0.145 / 0.147 | 0.000 / 0.000 | 0.000 / 0.000 | -95 to +89 | -180, MB2 | -85, MB2 |
| ff_hot | 0.542 / 0.533 | 0.484 / 0.467 | 0.425 / 0.400 | -51 to +29 | -153, M1 s2 | -101, M1 s2 |

At every corner the model and the run find the least margin on the same
device. At the five corners the model reads it 3 to 8 mV lower than the run,
and the least over the five is +13 mV in the model (M2 of section 2 at ff)
against +17 mV in the run (MB of section 1 at ss).

Levels of 0.1 V or more agree within 2 mV at the five corners. Lower levels
read up to 9 mV low, and a clipped level reads 0 where the run has up to 9 mV,
because each sink is an nfet that leaves saturation as its level nears VSS.
It then draws less than I_B/4, and the diodes above it settle at a lower
current and a higher level.

The V_SD differences at the five corners follow from these levels and from
V_SG of M1 and M2, which the model reads 1 to 6 mV above the values implied by
the run's levels and V_SD. Most of that offset is the mirror. The model takes
I_B through every MB, but MB of two 2-unit strings mirrored from the 4-unit
reference carries only 0.906 to 0.923 of I_B in the model itself
(`husgen::sizing::mirror_ratio`, same model), which lowers V_SG of M1 and M2
by 3.5 to 3.8 mV. The sweeps' V_SD of 0.2 V adds about 1 mV, against
0.12 to 0.31 V for M1 and M2 and 0.11 to 0.28 V for MB in the run. A check
outside the project's steps (a 1/2 string at 0.2 nA, tt, ngspice 45,
2026-12-23) gave V_SG 1.1 mV lower at V_SD = 0.26 V and 2.9 mV higher at
0.12 V than at 0.2 V, and a 2-unit mirror string 1.5 % less current at 0.13 V
than at 0.30 V.

At the crossings the model is off by up to 51 mV at ff_hot and 95 mV at
ss_cold. At ss_cold the stack of section 2 does not fit, so MB of section 2
leaves saturation and its current falls. At ff_hot each diode runs at 58 mV,
under 4 U_T, and needs more V_SG than the model gives. The model keeps every
current at its set value, so only the sign of a margin at the crossings
holds.

With diodes of 1/24 the run gave VCM, VG1 and VG2 of 0.433, 0.267 and
0.107 V at tt_hot and 0.407, 0.216 and 0.050 V at ff. The model gives 0.434,
0.267 and 0.101 V and 0.407, 0.215 and 0.022 V. VG2 at ff reads 28 mV low for
the same sink effect, so the candidate table of the window report is
pessimistic for a density whose VG2 nears VSS. M2 of section 2 keeps -37 mV
at ff and -12 mV at tt_hot in the model, and adding the 28 and 6 mV by which
VG2 reads low still leaves it under 4 U_T, so 1/16 remains the best of the
four candidate densities.

## 5 Drain sweeps

The 0.2 V sweep gives V_SG at one V_SD only, while M1, M2 and MB run at
0.11 to 0.31 V in the ladder study (Section 4.1) and a diode's V_SD is its
own V_SG. Every string of the grid, of the 1/1 unit and of the mirror unit,
is therefore swept again at V_SD of 0.05, 0.075, 0.1, 0.125, 0.15, 0.175,
0.25, 0.3 and 0.4 V. The steps are 25 mV up to 0.2 V because gds/gm falls by
40 % or more within 50 mV there (from 0.065 at 0.125 V to 0.032 at 0.175 V
for string 1/2 at tt, in operating points). With 50 mV steps the difference
across 0.15 V read 16 % higher than the operating points. The extra sweeps
follow the 0.2 V sweep in the same deck, which is left as it was, so the fits
and the model table do not change. Each one sets the strings' drain sources
with `alter`, repeats the V_SG sweep and writes a raw file of its own
(model_tt_vsd075.raw holds 0.075 V at tt). Single devices are not swept
again. The model keeps one V_SG curve per corner, string and V_SD under the
key drain, read as in Section 2, and the 0.2 V curve is the one of Section 2.

The extra sweeps lengthen the model step of seven corners on two workers
from 22.7 s without them to 31.4 s (`husgen model FOLDER -jobs 2`, each timed
once on 2026-12-23 on a machine shared with other runs), and the model file
grows from 0.39 to 1.49 MB.

The drain sweeps are read by the procedures in the table below. Each takes
one string and the current of one string, so P parallel strings carry P
times that current.

| procedure | returns |
|---|---|
| `husgen::model::vsg_at_drain model corner device current vsd` | V_SG at the current and V_SD |
| `husgen::model::gds_ratio model corner device current vsd` | gds/gm at the current and V_SD |
| `husgen::model::current_at_drain model corner device vsg vsd` | current at V_SG and V_SD |
| `husgen::model::diode_vsg model corner device current` | V_SG with the gate on the drain |

V_SG between two swept V_SD is read off each of the two curves in ln I_D and
then interpolated linearly in V_SD. Over 0.4 V the 0.4 V curve is used,
because the string is deep in saturation there and V_SG falls by only 0.14
to 1.2 mV per 0.1 V of V_SD in the operating points of Section 5.1. A V_SD
under 0.05 V is refused. gds/gm is -dV_SG/dV_SD at fixed current. At a swept
V_SD it is the difference between the sweeps on both sides, between two
sweeps it is the difference of those two, and at 0.05 V and from 0.4 V up it
is taken from the two end sweeps.
The current at V_SG is the inverse of vsg_at_drain, and the diode V_SG is the
V_SD at which vsg_at_drain gives V_SG equal to V_SD. Both are found by
bisection in 50 steps, the current in ln I_D. A diode whose V_SG at 0.4 V is
over 0.4 V takes that value, and one whose V_SG at 0.05 V is under 0.05 V is
refused with that figure.

### 5.1 Comparisons

Two figures are compared with ngspice operating points of the same string in
tests/model.test, on a model of strings 1/2, 1/4 and mirror 1/16 at tt and
tt_hot built by the test. Both are given in the table below.

| check | compared with | result (2026-12-23) |
|---|---|---|
| gds/gm of string 1/2 (M1) at tt, 0.9 nA and V_SD = 0.15 V | operating points at the model's V_SG for 0.9 nA, gds from V_SD 5 mV either side and gm from V_SG 1 mV either side, within 10 % | 0.0449 against 0.0432, +3.9 % |
| diode V_SG of mirror 1/16 at tt_hot and 0.225 nA | the string with its gate on its drain on a 0.225 nA sink, within 2 mV | 0.1449 against 0.1449 V, +0.04 mV |

Both cases pass in a run of tests/model.test (2026-12-23). The table below
gives gds/gm from the model, with its difference from the same kind of
operating points, at 0.9 nA for the 1/1 strings and 0.225 nA for mirror 1/16
(a check outside the project's steps on the model of every corner, ngspice
45, 2026-12-23).

| string | corner | 0.1 V | 0.15 V | 0.2 V | 0.3 V | 0.4 V |
|---|---|---|---|---|---|---|
| string 1/2 | tt | 0.116 (+8 %) | 0.045 (+4 %) | 0.023 (-6 %) | 0.014 (-5 %) | 0.013 (+11 %) |
| string 1/4 | tt | 0.110 (+10 %) | 0.035 (+5 %) | 0.015 (-8 %) | 0.0075 (-5 %) | 0.0068 (+15 %) |
| mirror 1/16 | tt | 0.039 (+21 %) | 0.0081 (+8 %) | 0.0031 (-7 %) | 0.0017 (-4 %) | 0.0016 (+7 %) |
| string 1/2 | tt_hot | 0.144 (+8 %) | 0.054 (+4 %) | 0.026 (-7 %) | 0.015 (-5 %) | 0.014 (+13 %) |
| string 1/4 | tt_hot | 0.140 (+8 %) | 0.044 (+5 %) | 0.017 (-9 %) | 0.0081 (-6 %) | 0.0071 (+15 %) |
| mirror 1/16 | tt_hot | 0.057 (+21 %) | 0.011 (+9 %) | 0.0037 (-7 %) | 0.0017 (-5 %) | 0.0016 (+12 %) |

At the swept V_SD from 0.1 to 0.175 V the model reads 3 to 21 % high, most
for mirror 1/16, whose gds/gm falls fastest. There the difference spans two
25 mV steps around the bend of the curve and lies over its tangent. Halfway
between two sweeps, from 0.0625 to 0.35 V, the difference of the two
neighbouring sweeps is within -2 to +7 % of the operating points. At 0.2 V the
difference spans 0.175 to 0.25 V, stands for gds/gm near 0.21 V and reads 6 to
9 % low. At 0.25 V it reads 3 to 8 % high, and at 0.3 V, spanning 0.25 to
0.4 V, 4 to 6 % low. At 0.4 V and over the 0.3 to 0.4 V difference stands for
gds/gm near 0.35 V and reads 7 to 15 % high at 0.4 V and 12 to 27 % high at
0.45 V. The lowest sweeps are the least accurate. At 0.075 V the model reads
11 to 29 % high, and at 0.05 V, where the 0.05 to 0.075 V difference is
taken, 32 to 44 % low.

The same bend makes V_SG between two sweeps read high, since the line
between two sweeps lies over the curve. At 0.0625 V the model's V_SG drew 1.6
to 1.9 % more than the set current in the same run (0.8 to 1.0 mV of V_SG),
at 0.0875 V 0.5 to 0.8 %, at 0.1125 V 0.2 to 0.4 %, and from 0.1375 V up
0.22 % or less. At a swept V_SD it drew within 0.08 % of the set current. At
0.45 V, read off the 0.4 V curve, it drew up to 1.3 % more (0.6 mV of V_SG).

The diode V_SG of mirror 1/16 at 0.225 nA scaled by the PTAT factor is given
in the table below at every corner, against operating points of the diode on
a sink (a check outside the project's steps, ngspice 45, 2026-12-23).

| corner | current (nA) | model (V) | run (V) | difference (mV) |
|---|---|---|---|---|
| tt | 0.2250 | 0.2710 | 0.2710 | +0.03 |
| ss | 0.2250 | 0.3607 | 0.3606 | +0.03 |
| ff | 0.2250 | 0.1816 | 0.1816 | +0.04 |
| tt_cold | 0.1898 | 0.3698 | 0.3698 | +0.03 |
| tt_hot | 0.2685 | 0.1540 | 0.1540 | +0.03 |
| ss_cold | 0.1898 | 0.4597 | 0.4596 | +0.12 |
| ff_hot | 0.2685 | 0.0696 | 0.0691 | +0.52 |

At ss_cold the diode sits over 0.4 V and takes the 0.4 V curve. At ff_hot it
sits at 69 mV, between the 0.05 and 0.075 V sweeps, where V_SG reads high as
above, and the model is 0.5 mV high there.

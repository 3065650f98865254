# Device model of pfet_01v8_lvt

Every M1, M2 and MB of the shaper is a string of the 1/1 unit pfet_01v8_lvt, and
the sizing rests on the weak-inversion model of those strings. `husgen model`
sweeps the kit's combined models at every corner, fits the slope factor n and
the current I_D0 at V_SG = 0 to each sweep, and keeps each sweep's V_SG against
current for the operating window. The fitted table is doc/model_table.txt and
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
| strings of the 1/1 unit | 1 to 32 units in series (1 to 6, 8, 10, 12, 16, 20, 24, 32) | 1/L, every well on the string's source |

A string of P parallel strings of S units has P times the current of one
string at the same V_SG, so the model holds single strings and the window
divides the current by P. The corners are those of the specification and the
two crossings.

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
31 fA to 31 pA for a string of 32 units). Inside that range it takes every
run of points that spans one decade of current, with at least 8 points, fits
ln I_D against V_SG by least squares, and keeps the decade of steepest slope.
That slope gives n = 1 / (slope U_T), and the line's current at V_SG = 0 gives
I_D0. The chosen decade is then fitted in two halves of half a decade each. A
sweep whose halves differ in n by more than 5 %, or that holds no whole decade
in the range, has not reached weak inversion and stops the model step with
one line naming the device and corner. A drain current that falls while V_SG
rises is refused in the same way.

For single devices and strings of one or two units the steepest decade lies
at or near the low end of the range. For longer strings it moves up, to the
top of the range for 32 units, whose sweep flattens at its low end. n is 1.41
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
  falls by 0.19 to 0.23 V. From ss_cold to ff_hot it falls by 0.39 to 0.42 V.

## 4 Checks

The fit and the window are checked by tests/model.test and tests/remeasure.test
in `make test`. The comparisons with other simulations are the following.

| check | compared with | result (run) |
|---|---|---|
| I_D at V_SG = 0 of a string of 2 units | an operating point of its own at tt and ss, against the fitted I_D0, within 3 % | +0.04 % at tt, +1.33 % at ss (tests/model.test, 2026-12-22) |
| V_SG at the PTAT current of 1 nA | the two V_SG tables of the architecture's Section 2, diode-connected, within 6 mV at the 23 points where the diode keeps V_SD of at least 4 U_T | largest difference -5.4 mV, for 5 strings of 1/1 at tt (tests/model.test, 2026-12-22) |
| n and I_D0 of one sweep | tools/remeasure.py, which re-fits the raw vectors in numpy, within 2 % | 3.5e-6 in n and 4.9e-6 in I_D0 at most, over every sweep of `make model` (2026-12-22); tests/remeasure.test holds three sweeps |

At the hot points left out of the second check the diode is out of
saturation and the model, at V_SD = 0.2 V, reads lower: by 130 mV for 5
strings of 1/1 at ff_hot, whose diode sits at 4 mV. The window's hot limit
flags every such point, because a V_SG under 4 U_T is a miss whichever of the
two values is taken. The single devices at 0.35 and 0.5 um were swept and
fitted but were not compared with any other simulation.

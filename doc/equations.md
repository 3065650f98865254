# Design equations

Each section of the shaper is sized from the equations of the single-branch
paper ("A 0.5-V, 2-nW, 55-dB DR, fourth-order bandpass filter using single
branch biquads", Sections 1 to 3). husgen holds them in the namespace
husgen::equations in SI units (A, F, V, Hz, with temperatures in C). Each
procedure refuses an input that is not a positive number, or a swing, order
or count out of its range, with one line that names the input.

## 1 One section

Each device of a half runs at the leg current I_B, so M1 and M2 have the same
transconductance (Eq. 12). U_T is kT/q at the temperature of the corner.

    gm = I_B / (n U_T)

C1 and C2 are floating between the two halves, so each half sees 2 C1 and
2 C2. With gm1 = gm2, Eq. 11 then gives the figures below. The capacitor
arrangement is an argument of husgen::equations::section (floating by default,
grounded drops the factor of two), so the choice is written where it is made.

| figure | floating C1 and C2 |
|---|---|
| centre frequency | f0 = gm / (2 pi 2 sqrt(C1 C2)) |
| quality factor | Q = sqrt(C1 C2) / (C1 + C2) |
| midband gain | K = C1 / (C1 + C2) |

The section has real poles only, so Q is at most 0.5, reached at C1 = C2. The
inverse (husgen::equations::ratio) takes the root of Q = sqrt(r) / (1 + r) with
r = C1/C2 of at least 1, which keeps K at one half or more.

    C1/C2 = (1 - 2 Q^2 + sqrt(1 - 4 Q^2)) / (2 Q^2)

A request for a Q over 0.5 is refused. husgen::equations::capacitors returns
C1 and C2 for a given gm, f0 and Q.

n must be the slope factor at the leg current, read from the device model's
V_SG curve of the string as built (husgen::model::n_at), so that gm is the
actual dI/dV_SG there. The fitted n of the model table comes from the steepest
decade of I_D, which for the plain strings lies well under the leg current.
Section 5 shows the difference.

## 2 Cascade

Two equal sections have the f0 of one, a gain of K^2 and a narrower band.
Each section's power gain, relative to its peak, is 1 / (1 + Q^2 (x - 1/x)^2)
at x = f / f0, so a cascade of N sections is 3 dB down where

    (x - 1/x)^2 = (2^(1/N) - 1) / Q^2

The edges are f0 / x and f0 x, with x = (a + sqrt(a^2 + 4)) / 2 and
a = sqrt(2^(1/N) - 1) / Q. For one section the band is f0 / Q wide.

## 3 Supply bounds

One stack needs V_inpp + V_SG + 2 V_SDsat (Eq. 6). Cascaded sections, with the
input common mode at V_SG of M2, need 2 V_SG + V_SDsat, which the paper's
Section 2.2 states in words.

| bound | form |
|---|---|
| Eq. 6 | V_DD = V_inpp + U_T (8 + n ln(I_B / I_D0)) |
| Eq. 8, as stated in Section 2.2 | V_DD = V_inpp + 2 U_T (2 + n ln(I_B / I_D0)) |

The two meet where n ln(I_B / I_D0) = 4, at I_B = I_D0 exp(4 / n). Eq. 6 binds
below that current and Eq. 8 above it. Eq. 8 as printed in the paper,
V_inpp + U_T (2 + n ln(I_B / I_D0)), lies 6 U_T under Eq. 6 at every current
and never binds, so husgen takes the stated form (design review R4).
husgen::equations::vdd_min returns the greater of the two and its name.

## 4 Figure of merit

The figure of merit of Eq. 1 is the energy per cycle and per pole over the
dynamic range, with DR in dB taken as a power ratio.

    FoM = P / (N fc 10^(DR / 10))

## 5 Checks

tests/equations.test rebuilds the paper's own figures from its own inputs
at 27 C (U_T = 25.865 mV). Each is compared with a hand calculation given in
the test.

| figure | inputs | husgen | paper |
|---|---|---|---|
| Eq. 6 | 0.1 nA, n = 1.6, I_D0 = 230 pA, V_inpp = 25 mV | 0.197 V | about 0.2 V |
| Eq. 1 | 2 nW, order 4, 1 kHz, 55 dB | 1.58e-18 J | 1.58e-18 J |
| Eq. 1 | 2 nW, order 4, 1 kHz, 47 dB | 9.98e-18 J | 9.98e-18 J |
| crossing of Eq. 6 and Eq. 8 | n = 1.6, I_D0 = 230 pA | 2.80 nA | about 3 nA |
| f0 of Eq. 11 | C1 = 10 C2 = 6 pF, 1 nA, n = 1.6 | 1013.5 Hz | 1 kHz |
| Q and K of Eq. 11 | as above | 0.287, -0.83 dB | |
| cascade of two | as above | -1.66 dB, 387 Hz to 2656 Hz | -2.63 dB, 420 Hz to 2.55 kHz measured |

The same test runs ngspice .ac of section 1 of the plain sizes
(specs/section_plain.tcl) on its schematic netlist at tt, 27 C and 0.6 V, with
the section's own bench. Eq. 11 is fed by the leg current of that run, by n of
the 1/2 string at that current from a device model swept in the same test, and
by the capacitance of one MiM unit from a run of its own. The unit measures
206.0 fF, which is the hand figure of the kit's nominal parameters,
2 fF/um2 times (10 + 0.15 um)^2. The figures below are from `make test` on
2026-12-22, as the test prints them. Q of the simulation is f0 over the width
of its -3 dB band.

| figure | ngspice | Eq. 11 | difference | limit |
|---|---|---|---|---|
| f0 | 1120.7 Hz | 1101.3 Hz | +1.8 % | 10 % |
| Q | 0.2834 | 0.2875 | -1.4 % | 10 % |
| K | -1.243 dB (0.867) | -0.828 dB (0.909) | -4.7 % | 10 % |

The leg current is 0.790 nA, where the 1/2 string has n = 1.693. The fitted n
of the same string is 1.436, and with it Eq. 11 gives f0 = 1298.7 Hz, 16 %
over the simulation (printed by the same test), so the sizing step must read n
at the leg current. K of the simulation is 4.7 % under Eq. 11. The bench's
deck was run by hand outside the repository (2026-12-22) with ideal current
sources of the leg current in place of the MB strings. It gave -1.237 dB, so
the output conductance of MB is not the cause. With ten times C1 and C2 it
gave -1.230 dB, so the device capacitances are not the cause either, and with
the input common mode 0.1 V higher, which gives M1 0.1 V more V_SD, it gave
-1.130 dB. The shortfall therefore behaves as gm2 about 5 % over gm1, and its
source was not traced further.

The simplified forms of "Efficient Design of CMOS Bi-Quad BPF and Performance
Evaluation Using MLP Neural Network for Bio-Medical Applications" (Section 3),
omega = Gm C1/C2 and Q = sqrt(C1/C2), disagree with the simulation. The first
is not a frequency by its units. Read in SI units with Gm = I_B / (n U_T), it
gives 2.87e-8 Hz for this section, 2.6e-11 times the simulated f0. The second
gives 3.16, 11.2 times the simulated Q and over the 0.5 that a section of real
poles can reach. The test fails if either comes within 10 % of the simulation.

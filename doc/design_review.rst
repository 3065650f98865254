Design review findings
======================

The shaper plan was read for failures of ordinary operation, of limits and mode
changes, and of budgets. This table keeps each finding with its severity, the
fix taken, and the test or run that covers it. A finding whose cover is "not
built yet" also stands in signoff/pending.

1 Findings of the first review
------------------------------

The findings below are numbered as in the first review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With both plates at 0 V the start-up takes about 0.1 ms with or without
       precharge, so the fault "precharge gates tied off" cannot fail.
     - high
     - The startup bench adds a case with charge left on every floating
       capacitor. A fault that still passes stays in as a listed miss.
     - the power-cycle cases of the startup bench (P2, P3) and the fault
       precharge_gates_off, which ties every switch gate to VSS. On the
       shaper's schematic it leaves 60 to 213 mV across a capacitor at
       PRE's fall, so precharge_residual fails at the five corners, and
       start_up fails at tt, ss and tt_cold (3.31 to 4.21 ms, doc/shaper.md
       Section 7, run of 2026-12-23)
   * - R2
     - A circuit fault planted in the netlist writer alone fails LVS and leaves
       the extracted figures unchanged.
     - high
     - Circuit faults go into the per-section sizing values or wiring that the
       netlist writer and the layout tiler both read, with build = "make".
     - the faults c1_section2_halved and mirror_ratio_doubled, which patch
       the sizing's writer of the per-section sizing file with
       build = "make", so the netlists, the section layout and the benches
       are all built from the faulted sizes. Both are caught on the
       shaper's schematic (signoff run of 2026-12-23). LVS under a circuit
       fault is not exercised until the shaper is laid out
   * - R3
     - Halving C1 of section 2 moves the cascade fc by 1.22, inside the
       centre-frequency row at tt.
     - medium
     - The ac bench prints f0_ratio and the own binding row section_match holds
       it between 0.9 and 1.1.
     - section_match on the shaper's schematic, met at the five corners
       (1.005 to 1.031), and the fault c1_section2_halved, caught by
       section_match with f0_ratio of 1.418 to 1.454 (signoff run of
       2026-12-23). The row is judged after extraction once the shaper is
       laid out
   * - R4
     - Eq. 8 as printed lies 6 U_T below Eq. 6 and never binds.
     - medium
     - Eq. 8 is taken as 2 V_SG + V_SDsat, as the paper's Section 2.2 states.
     - tests/equations.test, the crossing at I_D0 exp(4/n) and the printed
       form 6 U_T under Eq. 6 at three currents
   * - R5
     - dr_db needs noise that a THD deck with only .tran cannot print, and a
       fixed tuning sweep misses the tuning rows by construction.
     - medium
     - The thd deck also runs .ac and .noise, and the tune bench searches IREF
       in a fixed number of steps.
     - the thd bench prints dr_db from its own .noise, and the tune bench
       steps out from nominal IREF in half octaves and bisects 4 times each
       way (doc/shaper.md Sections 9 and 11); tests/thd.test and
       tests/tune.test hold the deck lines
   * - R6
     - At the C2 of the study, meeting the noise row draws 8.4 to 9.0 nA.
     - high
     - Mirror reference and VCM replica at I_B/4, so the shaper draws about
       4.9 I_B, with C2 and I_B sized together at tt 85 C.
     - in part: the sizing step takes C2 from the fewest MiM units whose
       predicted noise meets the 100 uVrms target at tt_hot, with I_B from
       the centre frequency. The chosen C2 of 2 units and I_B of 0.833 nA
       give 86.0 uVrms and 4.94 nA at tt_hot after extraction in the
       prediction (doc/sizing.md, run of 2026-12-23). supply_current and
       input_noise are met on the shaper's schematic at the five corners,
       3.068 to 4.996 nA and 70.55 to 94.66 uVrms (signoff run of
       2026-12-23)
   * - R7
     - With remedy 2, M1 of section 1 keeps only about 1.85 U_T of V_SD at
       tt 85 C.
     - high
     - Three levels from a replica V_SG, each at least 4 U_T - V_SG above the
       next at 85 C.
     - `husgen model window` gives V_SG of M1 and M2 and V_SD of MB against
       4 U_T at every corner from the device model
       (doc/operating_window.md). The project's own rows
       section_operating_point (section1 after extraction) and
       operating_point (both sections of the shaper, on its schematic
       until it is laid out) hold every V_SD over 4 U_T at the five
       corners
   * - R8
     - A deck that defaults ptat to 1 runs tt_hot at the 27 C current and
       passes a failing supply row.
     - high
     - Every deck applies IREF as {ptat} times nominal with no default.
     - the section ac bench and the shaper's ac bench, which drives IREF as
       {ptat} times I_B/4 with no default; the tests benches-ptat,
       benches-no-ptat, benches-check-ptat and benches-ac-ptat hold the
       rule
   * - R9
     - MB at 2/4 spreads fc with a sigma near 11 %, and 30 samples pass with a
       chance of about 0.4.
     - high
     - MB and the mirror reference take their gate area from mismatch. The
       sizing step (husgen::sizing::mb_strings) takes the fewest even count
       of MB strings whose hand sigma of f0_ratio times 2.5 stays within
       0.1, which gives MB 4/16 from four strings of two 1/8 mirror units
       and the reference 2/32 from two strings of four, 64 um2 each. The
       first fix of 32 um2 left section_match over 1.1 in some samples.
     - in part: tests/sizing.test holds the rule just inside and past its
       bound, centre_frequency_mc and the project's section_match_mc run at
       30 samples on the shaper's schematic, 1016.2 to 1181.6 Hz and 0.984
       to 1.091 at tt (signoff run of 2026-12-23), and `make mc` runs 300
       samples (doc/mismatch.md). The extracted shaper is not built yet
   * - R10
     - Pair offsets decay through two high-pass poles and need about four time
       constants, up to 2.8 ms at C1/C2 = 15.
     - high
     - The sizing bounds C1/C2 near 14 at 1 kHz and counts M1 and M2 area in
       the start-up time.
     - in part: the sizing refuses a gain target that needs C1/C2 over 14
       (tests/sizing.test, 14 taken and 14.01 refused, and a -1 dB target
       refused) and chose C1/C2 = 11. start_up_mc runs the startup bench at
       30 samples at tt on the shaper's schematic, 0.525 to 2.245 ms (run of
       2026-12-23). M1 and M2 area is not counted in the start-up time
   * - R11
     - Inside 8 nA the dynamic range comes to about 43 to 44 dB, under the
       45 dB stretch row.
     - low
     - The stretch row is measured and printed, and no attempt is spent on it.
     - thd.dr_db at every corner, 47.94 to 48.91 dB on the shaper's
       schematic (signoff sim of 2026-12-23), so the stretch row is met
       there

2 Cases of the second review
----------------------------

A second reading of the plan raised three start-up cases. Each was first
run as a short study on two plain sections with ideal sources. Those studies
are retired, because the startup bench of the shaper (doc/shaper.md
Section 7) runs every case on the shaper itself, with its mirror, ladder,
start pull-down and precharge switches.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A residual of 15 mV on every floating capacitor settles in 1.99 ms
       with no precharge, so the fault "precharge gates tied off" passes
       start_up. The case holds: a 100 Hz overload of 300 mV peak leaves
       260, 91, 84 and 27 mV and settles in 3.92 ms, and 150 mV on every
       capacitor in 3.40 ms.
     - high
     - The residual case of the startup bench uses the largest overload
       residual found by simulation, at least 150 mV on every capacitor in
       the slowest sign, and the 3 ms limit stays.
     - the power cycle with the input railed replaced the applied residual
       (P3). It leaves 60 to 213 mV across a capacitor when the switches are
       dead, and start_up and precharge_residual fail under the fault
       precharge_gates_off (doc/shaper.md Section 7, run of 2026-12-23)
   * - S2
     - PRE has no timing, and the pair offsets start to decay only at its
       release. The case holds in part: with 18 mV per section a 1 ms PRE
       settles in 2.89 ms at C1/C2 near 10 and in 3.61 ms near 14.
     - high
     - The port table gives PRE's rise at enable and its latest release,
       about 1.0 ms at C1/C2 near 10 and 0.3 ms near 14, and the startup
       bench runs at the earliest and the latest release.
     - the port table (doc/shaper.md Section 1) gives PRE's rise at enable
       and its fall 0.06 to 0.5 ms after it. The latest release was found
       with the startup bench, where 0.5 ms leaves 0.49 ms at ss on the
       schematic (doc/studies/pre_release.tcl, run of 2026-12-23), and the
       bench runs both releases at the five corners in CI
   * - S3
     - VCM is charged by a quarter-current replica with no stated load. The
       case holds for 3 pF at 27 C, where VCM needs 3.5 to 4.6 ms, and not
       for 1 pF (1.3 to 1.6 ms). The raised VCM of remedy 2 was not
       modelled. A quarter-width MB (0.5/16) drew 0.222 nA where 0.150 nA was
       meant, so the replica is built from strings of the unit pfet.
     - medium
     - The port table limits the VCM load to 1 pF, and the startup bench
       loads VCM with it and measures VCM settling within the 3 ms.
     - the port table limits the VCM load to 1 pF, and the startup bench
       loads VCM with 1 pF in every case. The early release, before VCM has
       settled, takes 0.22 to 0.35 ms at the five corners (run of
       2026-12-23)

3 Findings of the device model step
-----------------------------------

The device sweeps of `husgen model` and the window report raised the cases
below. The figures are in the device model report (doc/device_model.md) and
the operating window report (doc/operating_window.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - No plain sizing opens the window. The best pair of M1 and M2 found
       (4/5 each, I_B of 0.79 nA) falls 66 mV short over the five corners
       and 200 mV short with the crossings ss_cold and ff_hot, because V_SG
       of a string spreads by about 0.23 V from tt_cold to tt_hot where the
       limits leave 0.13 V.
     - high
     - The sizing step takes remedy 2, a gate bias for M2 per section.
     - the window report, held equal to the built one by signoff's rebuilt
       check; the sizing step is not built yet
   * - D2
     - A weak-inversion line from I_D0 reads V_SG too low at the operating
       currents near 1 nA, where the slope of a string is already shallower
       than at the fitted decade.
     - medium
     - The window reads V_SG off each sweep, interpolated in ln I_D, and gm
       takes n from the slope of the same curve (E1). The fit serves only
       the supply bounds of Eq. 6 and Eq. 8.
     - tests/model.test, V_SG at 1 nA within 6 mV of the architecture's
       tables at 23 points
   * - D3
     - At ngspice's default gmin and abstol a sweep has a 0.2 pA floor and a
       string's current at 5 pA moves by 0.5 % with the other devices of the
       deck.
     - low
     - The model decks set gmin to 1 fS and abstol to 0.1 fA.
     - tests/model.test, I_D at V_SG = 0 from an operating point of its own
       against the fitted I_D0

4 Findings of the equations step
--------------------------------

Eq. 11 was compared with ngspice .ac of section 1 at tt, 27 C, and raised the
cases below. The figures are in the design equations report
(doc/equations.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - gm from the fitted n of the model table (1.436 for the 1/2 string)
       puts f0 of Eq. 11 16 % over the simulated 1120.7 Hz, because the
       fitted decade lies under the leg current of 0.79 nA, where n is
       1.693. Sized that way, C1 and C2 would leave fc 16 % low, most of
       the 25 % of the centre-frequency row.
     - high
     - gm takes n from the slope of the string's V_SG curve at the leg
       current (husgen::model::n_at), which brings f0 within 1.8 %. The
       sizing step takes gm the same way for I_B and every figure.
     - tests/equations.test, f0, Q and K of ngspice within 10 % of Eq. 11;
       the sizing's predicted fc against the size-check deck at the five
       corners, 1.5 to 2.1 % over it (doc/sizing.md Section 5, run of
       2026-12-23), held within 10 % at tt and tt_hot by tests/sizing.test
   * - E2
     - The simulated peak gain of a section is 4.7 % under K of Eq. 11
       (-1.24 dB against -0.83 dB), which is 0.8 dB over two sections.
       Neither MB's output conductance nor the device capacitances cause
       it, and the rest was not traced.
     - low
     - The sizing step budgets the midband gain with the output
       conductance of M1, M2 and MB, read at each string's own V_SD from
       the drain sweeps of the device model, which the architecture's
       Section 2 found to carry 93 to 97 % of the loss.
     - the predicted K of the chosen sizes against the size-check deck, 0.01
       to 0.15 dB apart at the five corners (doc/sizing.md Section 5, run of
       2026-12-23), held within 0.5 dB at tt and tt_hot by
       tests/sizing.test

5 Findings of the third review
------------------------------

Section 2 of the plan was changed to a ladder of diode strings from VDD that
sets VCM, VG1 and VG2, and the changed plan was read once more. The cases
below are those of that reading. The section biased by the ladder is reported
in the section report (doc/section.md).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At enable the VDD ramp lifts the mirror gate VB near VDD, and IREF
       alone slews its 0.41 pF back in about 1.2 ms, so MB, the ladder and
       VCM start late and a 20 mV pair offset at tt -20 C settles in
       3.21 ms.
     - high
     - A start pull-down on VB, driven by a short pulse derived from the
       rising edge of PRE. The kick couples PRE's edge onto an nfet_01v8
       on VB and ends on VB itself through a sense mirror, so no START port
       is needed (doc/shaper.md Section 5).
     - the startup bench of the shaper, with the pull-down, at the five
       corners and 30 samples in CI (start_up met on the schematic, 2.05 to
       2.51 ms, doc/shaper.md Section 7). Outside CI, VB is within 1 mV in
       0.41 to 0.43 ms and VB, VG1, VG2 and VCM with 1 pF within their
       bands in 0.64 to 0.71 ms at the five corners, against 0.76 to
       1.81 ms without the kick (doc/studies/start_pulldown.md, run of
       2026-12-23). The negative swing of the kick node when PRE falls
       (-0.39 to -0.70 V before) was mended: Xcouple drives a node of its
       own, edge, which reaches the kick node through a unit pfet (Xpass,
       gate on VSS, well on PRE) that turns off when PRE falls, Xclamp
       sits on edge, and a 2 x 2 um MiM (Xhold) from the kick node to VSS
       divides the coupling that is left. The kick node now stays at
       -0.051 to -0.082 V at the five corners and both crossings, and edge,
       which takes the swing, holds no n+ diffusion (same study)
   * - L2
     - Built from 1/1 units the ladder raises the device count from 176 to
       420 and doubles the time of a transient, and the operating point
       needs gmin stepping.
     - medium
     - MB, the mirror reference and the ladder diodes are strung from the
       1/8 mirror unit (doc/leaf_cells.md), and the model step sweeps its
       strings. The two sections with mirror and ladder take 176 unit
       devices, MiM units included, 36 of them mirror units, where the same
       W/L built from 1/1 units take 428. A 6 ms transient of them ran in 0.31 s of ngspice analysis
       time against 1.34 s, with the differential output at 6 ms equal
       within 0.01 % (`tclsh doc/studies/ladder_transient.tcl`, run of
       2026-12-23, median of three runs each). Most of each run's wall time
       (3.4 to 6.4 s) goes to reading the kit's models.
     - the mirror unit cell in sign-off (drc, lvs, pex, guard-ring check),
       the ladder-biased section1, the study run of 2026-12-23 and the CI
       time in the README
   * - L3
     - 400 unit pfets take 7164 um2 against 5427 um2 for 44 MiM units, and
       a precharge replica with a ladder of its own passes the 0.02 mm2
       stretch row.
     - low
     - The long mirror unit, and a precharge replica that takes its levels
       from the main ladder. The replica was later replaced by equalizing
       switches (Section 6).
     - in part: signoff reports 40.869 um2 for the mirror unit against
       17.909 um2 for the unit pfet, so MB of a section takes 327 um2 of
       units where 32 unit pfets take 573 um2, and the 16 mirror units of
       the ladder take 654 um2 where 128 unit pfets would take 2292 um2.
       section1 of the sizes the sizing chose is 8305 um2 with 22 MiM
       units (run of 2026-12-23). The replica is not built, because the
       equalizing switches replaced it. The area row is not built yet
   * - L4
     - At the ff 85 C crossing the study draws 26 % more than the count of
       the supply budget, because the reference diode sits at a V_SD of
       75 mV.
     - low
     - I_B is sized against the simulated current at the crossings, and
       the reference sees the V_SD of MB.
     - the sizing predicts the supply current with each MB at its own V_SD
       against the diode reference, and refuses an I_B whose supply passes
       the limit at a crossing. At the chosen 0.833 nA it predicts 5.53 nA
       at ff_hot, where the shaper draws 5.708 nA on its schematic with the
       start pull-down (doc/studies/shaper_crossings.tcl, run of
       2026-12-23), and tests/sizing.test holds both crossings under 8 nA
       and a limit just under the prediction refused. A reference held at
       the V_SD of MB by a replica of M1 was built and measured against the
       diode at the five corners and ff_hot (doc/studies/mirror_reference.md,
       run of 2026-12-23). It is not kept, because the V_SD part of the
       mirror error is only about 1.2 points at tt, the replica runs out of
       V_SD at ff_hot (6.4 mV), and at ff_hot the held reference draws more
       (5.875 against 5.708 nA) and sets the legs further from I_B (+10.2
       and +11.4 % against +6.9 and +8.1 %). Most of the error at tt comes
       from the 4-unit stack of the reference against the 2-unit strings of
       MB, which the sizing's model includes

6 Findings of the fourth review
-------------------------------

The precharge replica was replaced by one nfet_01v8 switch across each C1
and each C2 that shorts its plates while PRE is high. Shorting the plates
gives the same differential as the replica did (none), leaves the common
mode at the circuit's own operating point, and takes four switches instead
of a replica and its ladder, so the cases of L3 about the replica no longer
apply. The reading of that change raised the cases below, on how start-up
is measured and how the precharge fault is made to fail.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Settling judged against the last sample of a 4 ms run passed a
       tt -20 C case that settles in 3.06 ms, and a case still 30 mV away.
     - high
     - Each case takes its final value from an operating point with PRE
       low, and a run whose differential output moves by more than 0.1 mV
       over its last millisecond fails.
     - the startup bench's measurement (husgen::benches::settle_lines),
       tested on traces just past and inside each band and on a slow tail
       refused for its drift (tests/startup.test), and re-measured from
       the raw vectors by tools/remeasure.py (tests/remeasure.test)
   * - P2
     - Whether a dead precharge is caught depends on how the railed input
       is applied and on the corner; at tt 85 C the start-up time alone
       passes.
     - high
     - The power cycle rails INP and INN at VCM plus and minus 0.3 V, and
       the own binding row precharge_residual holds the largest
       differential across any C1 or C2 at PRE's fall to 1 mV.
     - precharge_residual at the five corners, met on the schematic with
       at most 4.2e-5 mV, and the fault precharge_gates_off, caught by it
       at every corner with 60 to 213 mV (doc/shaper.md Section 7, run of
       2026-12-23)
   * - P3
     - A residual applied by .ic before enable is not what a power-down
       leaves.
     - medium
     - The residual case is the power cycle itself: the operating point
       with the input railed, VDD down in 10 us, 0.1 ms off and up again,
       with the off time in the datasheet.
     - the cycle_early and cycle_late cases of the startup bench, and the
       port notes of doc/shaper.md Section 1

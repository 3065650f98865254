# Sizing of the shaper

<!-- Written by tools/sizing_report.tcl from build/size/sizing.tcl and build/size/check.tcl
(make report, after husgen size specs/shaper_1khz.tcl build/size and husgen size check build/size).
Do not edit by hand. -->

The sizing step (`husgen size`) chooses every size of the two-section shaper from
the specification of specs/shaper_1khz.tcl and the device model of build/model/model.tcl.
Two identical sections are biased by the level ladder and the mirror reference. M1
and M2 are strings of the 1/1 unit pfet, MB, the reference and the ladder diodes
strings of the 1/8 mirror unit, the ladder sinks strings of the 1/1 unit nfet, and
C1 and C2 counts of the 10 x 10 um MiM unit, split into two halves with swapped plates.

## 1 Specification

The limits are those of the specification table, and the targets are the design's
aim inside them. The following table gives both.

| figure | limit | target |
|---|---|---|
| supply current from VDD, most (nA) | 8 | 6 |
| centre frequency, most offset from fc_hz | 0.25 | 0.15 |
| midband gain of the cascade, least (dB) | -4 | -3 |
| input noise over the -3 dB band, most (uVrms) | 150 | 100 |
| input peak at 1 % THD, least (mV) | 15 | - |
| start-up, most (ms) | 3 | - |
| -3 dB band of the cascade, most (Hz) | - | 3000 |

The centre frequency is 1000 Hz and VDD is 0.6 V.

## 2 Chosen sizes

I_B is 0.8333 nA at 27 C, following absolute temperature, and the reference draws 0.2083 nA from IREF. Each section has C1 of 22 units (4.533 pF) and C2 of 2 units (0.412 pF), so C1/C2 is 11.0. The devices are given in the following table, the same in both sections.

| device | W/L (um) | built as |
|---|---|---|
| M1 | 4/2 | 4 strings of 2 units of the 1/1 unit pfet |
| M2 | 6/3 | 6 strings of 3 units of the 1/1 unit pfet |
| MB | 4/16 | 4 strings of 2 units of the 1/8 mirror unit |
| mirror reference | 2/32 | 2 strings of 4 units of the 1/8 mirror unit |
| ladder diode | 1/16 | 2 units of the 1/8 mirror unit in series |
| ladder sink | 1/4 | 4 units of the 1/1 unit nfet in series |

MB and the reference take their gate from mismatch (design review R9). The current of a leg has a sigma of A_VT / sqrt(W L) / (n U_T) at 27 C, with A_VT of 10.89 mV um for pfet_01v8_lvt in the kit's model and n of 1.462 for the mirror 1/16 string at tt. The centre frequency of a section follows the mean of its two legs, so the ratio of the two sections has the sigma of one leg, and the reference, common to both, drops out of it. MB takes the fewest strings of 2 mirror units, in an even count, whose sigma of f0_ratio times 2.5 stays within 0.1, the half-width of section_match. The counts tried are given in the following table.

| MB strings | gate of MB (um2) | sigma of f0_ratio | 2.5 sigma |
|---|---|---|---|
| 2 | 32 | 0.0509 | 0.127 |
| 4 | 64 | 0.0360 | 0.090 |

MB has 4 strings and 64 um2 of gate, with a predicted sigma of f0_ratio of 0.0360. The hand sigma leaves out MB's own V_SD feedback, which lowers the spread. Seeds 1 to 30 of the size-check deck in the kit's tt_mm section gave a sigma of f0_ratio of 0.039 with MB of 32 um2, where the hand sigma is 0.051, and 0.026 with 64 um2, where it is 0.036 (run of 2026-12-23). Note that f0_ratio sits at about 1.03 without mismatch, which the rule leaves out, so the greatest of those 30 samples came to 1.099. The reference has a quarter of MB's W/L and 64 um2 of gate, never less than the 64 um2 of a leg.

## 3 Method

Each step is a procedure of husgen::sizing and reads the device model at every corner. V_SG, gds/gm and the diode V_SG come from the drain sweeps of each string at its own current and V_SD, and gm from n at the leg current (design review E1).

- Operating point. The reference sets VB as a diode would, and each MB carries the current that its string passes at VB and its own V_SD, so the mirror error is in every leg. The shaper holds the reference at the V_SD of section 1's MB instead, which the second simulation of Section 5 includes. The ladder levels sit one, two and three diode V_SG under VDD, each diode at the reference current, and a level that the diodes can't hold sits at VSS with the current of its diodes across VDD. The stack and the leg currents are solved in 4 passes. The supply current is both legs of each section, the reference, the ladder's copy of it and the three level branches.
- Window. Every M1 and M2 of up to 8 strings of 1, 2, 3 units and every ladder diode of 1 to 6 mirror units is screened with the window of the 0.2 V sweeps at the five corners. The best 24 are judged on the full operating point, and of those whose gain target needs C1/C2 of 14 or less, the one with the largest least margin of V_SD over 4 U_T is kept. Margins within 1.0 mV count as equal, and of two equal the one whose gain needs the lesser C1/C2 is kept, then the one of fewer units. The gain's C1/C2 is taken at the I_B of the round before, so a choice whose capacitors can't meet the targets gives way to the next in this order. M1 and M2 take an even count of units, which the tiler's common centroid needs.
- Capacitors. C1/C2 follows from the gain target with the output conductance, K = r / (r (gm2 + gds1 + gds2) / gm1 + 1 + gds1 / gm1) for r = C1/C2 (architecture Section 2), at the worst corner. C2 is then taken from the fewest MiM units up, each with the least even C1 from that ratio whose gain meets the target at every corner and whose noise meets it at tt_hot, both after extraction. More capacitance only raises I_B, so a pair whose supply passes its target or whose window closes ends the search.
- I_B. Eq. 11 with gm from n at the leg current puts f0 at the centre frequency with the capacitance that extraction adds, taken from the extracted section1 of C1 of 20 and C2 of 2 units: 13 fF per MiM unit on each capacitor and 20 fF more between the outputs, floating, and 5 fF per MiM unit of C1 at each M1 source and 60 fF at each output, to ground. I_B is then scaled so that the lowest and highest fc after extraction over the five corners sit equally far from the centre frequency.
- Figures. fc, K, the centre frequency of each section and the input noise come from the nodal equations of each section with gm, gds and the capacitors (husgen::response). The noise is the drain noise of MB, M1 and M2 of each string, 2 q I_D times the factor that the kit's models give that string at 1 kHz (0.271 to 0.504 for strings of 2 to 4 units from -20 to 85 C, doc/studies/string_noise.tcl), integrated over the -3 dB band and divided by the midband gain. The MiM unit is taken at the capacitor class of each corner, as signoff runs it.

The window, the capacitors and I_B are repeated 3 times in turn, since each moves the others. The following table gives the window's shortlist of the last round.

| M1 | M2 | diode | units | least margin (mV) | where | C1/C2 for the gain |
|---|---|---|---|---|---|---|
| 2/1 | 6/3 | 1/16 | 22 | +15.6 | M2 of section 2 at ff | 18.24 |
| 2/1 | 4/2 | 1/16 | 12 | +13.8 | M2 of section 2 at ff | 19.19 |
| 4/2 | 4/2 | 1/16 | 18 | +13.7 | M2 of section 2 at ff | 10.69 |
| 5/2 | 4/2 | 1/16 | 20 | +13.8 | M2 of section 2 at ff | 10.85 |
| 4/2 | 6/3 | 1/16 | 28 | +15.6 | M2 of section 2 at ff | 10.22 |
| 8/3 | 4/2 | 1/16 | 34 | +13.8 | M2 of section 2 at ff | 9.3 |
| 6/3 | 4/2 | 1/16 | 28 | +13.7 | M2 of section 2 at ff | 9.37 |
| 5/2 | 6/3 | 1/16 | 30 | +14.9 | M1 of section 1 at tt_hot | 10.54 |
| 8/3 | 6/3 | 1/16 | 44 | +13.9 | M1 of section 1 at tt_hot | 9.07 |
| 6/3 | 6/3 | 1/16 | 38 | +14.1 | MB of section 1 at tt_hot | 9.01 |
| 2/1 | 2/1 | 1/16 | 6 | +9.2 | M2 of section 2 at ff | 28.23 |
| 4/2 | 2/1 | 1/16 | 12 | +9.1 | M2 of section 2 at ff | 13.89 |
| 5/2 | 2/1 | 1/16 | 14 | +9.2 | M2 of section 2 at ff | 12.92 |
| 6/2 | 2/1 | 1/16 | 16 | +8.1 | M1 of section 2 at tt_hot | 11.39 |
| 6/3 | 2/1 | 1/16 | 22 | +9.1 | M2 of section 2 at ff | 11.69 |
| 8/3 | 2/1 | 1/16 | 28 | +9.2 | M2 of section 2 at ff | 10.92 |
| 2/1 | 5/2 | 1/16 | 14 | +5.3 | M2 of section 2 at ff | 21.67 |
| 4/2 | 3/2 | 1/16 | 16 | +13.9 | MB of section 2 at tt_cold | 8.38 |
| 4/2 | 5/2 | 1/16 | 20 | +5.3 | M2 of section 2 at ff | 11.98 |
| 5/2 | 5/2 | 1/16 | 22 | +5.3 | M2 of section 2 at ff | 11.61 |
| 6/2 | 4/2 | 1/16 | 22 | +9.7 | M1 of section 1 at tt_hot | 9.92 |
| 6/2 | 5/2 | 1/16 | 24 | +5.3 | M2 of section 2 at ff | 10.55 |
| 2/1 | 8/3 | 1/16 | 28 | +4.6 | M2 of section 2 at ff | 20.91 |
| 6/3 | 5/2 | 1/16 | 30 | +5.3 | M2 of section 2 at ff | 10.35 |

The capacitor pairs tried in the last round are given in the following table, with figures after extraction.

| C1 (units) | C2 (units) | I_B (nA) | least K (dB) | where | noise at tt_hot (uVrms) | most I_DD (nA) | least margin (mV) |
|---|---|---|---|---|---|---|---|
| 22 | 2 | 0.8333 | -2.73 | tt_hot | 86.0 | 4.937 | +10.5 |

## 4 Predicted figures

The following table gives the figures predicted after extraction at the five corners and the crossings ss_cold and ff_hot.

| corner | I_DD (nA) | fc (Hz) | K (dB) | noise (uVrms) | f0 s1 (Hz) | f0 s2 (Hz) |
|---|---|---|---|---|---|---|
| tt | 3.934 | 996.5 | -2.29 | 72.5 | 985.1 | 1008.2 |
| ss | 3.714 | 884.2 | -2.14 | 68.4 | 885.4 | 883.0 |
| ff | 4.111 | 1131.0 | -2.55 | 77.9 | 1113.6 | 1149.1 |
| tt_cold | 3.085 | 928.9 | -2.05 | 62.4 | 931.6 | 926.2 |
| tt_hot | 4.937 | 1052.5 | -2.73 | 86.0 | 1042.4 | 1062.8 |
| ss_cold | 2.929 | 812.6 | -2.26 | 59.9 | 841.7 | 787.0 |
| ff_hot | 5.525 | 1480.6 | -5.82 | 109.5 | 1427.4 | 1542.0 |

Every target is met at the five corners. The limits missed at the crossings are fc_tolerance at ff_hot (0.4806 against 0.25), gain_db at ff_hot (-5.819 against -4).

The following table gives the levels and the margin of V_SD over 4 U_T of every MB, M1 and M2 (mV), which extraction does not change in the prediction.

| corner | 4 U_T (mV) | VCM (V) | VG1 (V) | VG2 (V) | MB s1 | M1 s1 | M2 s1 | MB s2 | M1 s2 | M2 s2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 103.5 | 0.333 | 0.065 | 0.000 | +25.8 | +160.4 | +103.4 | +149.9 | +99.5 | +40.2 |
| ss | 103.5 | 0.243 | 0.000 | 0.000 | +17.7 | +136.7 | +135.2 | +21.7 | +132.6 | +135.3 |
| ff | 103.5 | 0.422 | 0.244 | 0.066 | +31.8 | +73.6 | +184.2 | +166.5 | +112.5 | +10.5 |
| tt_cold | 87.3 | 0.233 | 0.000 | 0.000 | +32.7 | +143.6 | +162.0 | +17.4 | +159.1 | +161.8 |
| tt_hot | 123.5 | 0.450 | 0.300 | 0.150 | +16.4 | +27.4 | +185.9 | +156.7 | +34.1 | +38.9 |
| ss_cold | 87.3 | 0.144 | 0.000 | 0.000 | +23.5 | +56.4 | +258.3 | -171.3 | +254.9 | +254.6 |
| ff_hot | 123.5 | 0.534 | 0.467 | 0.401 | +15.2 | -47.4 | +261.9 | +154.2 | -121.3 | +196.7 |

The least margin at the five corners is 10.5 mV (M2 of section 2 at ff). At the crossings it is -171.3 mV (MB of section 2 at ss_cold), which is written as it stands.

## 5 Second simulation

Each predicted figure is compared with ngspice on the two sections with the ladder and the mirror reference on the schematic (`husgen size check build/size`, the deck of husgen::benches::shaper_check) at every corner of the record. The prediction here is for the schematic, without the extraction estimate. Each cell of the following table gives the prediction, then the simulation.

| corner | fc (Hz) | K (dB) | noise (uVrms) | I_DD (nA) | VCM (V) | VG1 (V) | VG2 (V) | least V_SD margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1124.5 / 1091.7 | -2.14 / -2.31 | 77.9 / 80.7 | 3.934 / 3.915 | 0.333 / 0.333 | 0.065 / 0.073 | 0.000 / 0.007 | +25.8 / +25.7 |
| ss | 984.3 / 956.3 | -2.01 / -2.13 | 72.8 / 75.8 | 3.714 / 3.697 | 0.243 / 0.244 | 0.000 / 0.009 | 0.000 / 0.001 | +17.7 / +13.9 |
| ff | 1297.2 / 1252.8 | -2.39 / -2.54 | 84.5 / 86.9 | 4.111 / 4.107 | 0.422 / 0.421 | 0.244 / 0.244 | 0.066 / 0.076 | +10.5 / +20.1 |
| tt_cold | 1048.2 / 1011.4 | -1.90 / -2.11 | 67.1 / 70.5 | 3.085 / 3.068 | 0.233 / 0.235 | 0.000 / 0.005 | 0.000 / 0.000 | +17.4 / +13.0 |
| tt_hot | 1187.7 / 1162.3 | -2.59 / -2.77 | 92.4 / 94.7 | 4.937 / 4.996 | 0.450 / 0.448 | 0.300 / 0.298 | 0.150 / 0.150 | +16.4 / +17.7 |

At tt and tt_hot the check holds fc within 10 %, K within 0.5 dB and each level within 15 mV of the prediction, and `husgen size check` fails otherwise.

## 6 Attempts

The architecture's Section 2 records four ways to open the window. The sizing reruns the first and the fourth, and the other two are cited from the plan and were not rerun.

1. Plain diode tie, M2 gates at VSS. The best pair of M1 and M2 of the same search grid at the chosen I_B is 2/3 and 3/3, whose least margin over the five corners is -75.9 mV. With the crossings the best pair is 5/3 and 5/3 at -201.7 mV.
2. Flat output targets held by clamp replicas from a divider of 20 unit diodes. The plan's study met the ac rows, but the divider current is set by the corner (0.003 nA at tt -20 C, 2.5 nA at ff 85 C) and the levels take 1 to 3 ms to settle.
3. Levels built up from VSS by diodes on a fraction of I_B. They fall with temperature where the levels must rise, and the plan's study missed the gain at ff and tt 85 C (-4.23 and -6.79 dB).
4. The level ladder from VDD with the chosen sizes, whose window is open at the five corners with 10.5 mV to spare and closed at the crossings.

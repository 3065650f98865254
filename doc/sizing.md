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

I_B is 0.8013 nA at 27 C, following absolute temperature, and the reference draws 0.2003 nA from IREF. Each section has C1 of 20 units (4.121 pF) and C2 of 2 units (0.412 pF), so C1/C2 is 10.0. The devices are given in the following table, the same in both sections.

| device | W/L (um) | built as |
|---|---|---|
| M1 | 4/2 | 4 strings of 2 units of the 1/1 unit pfet |
| M2 | 3/2 | 3 strings of 2 units of the 1/1 unit pfet |
| MB | 2/16 | 2 strings of 2 units of the 1/8 mirror unit |
| mirror reference | 1/32 | 4 units of the 1/8 mirror unit in series |
| ladder diode | 1/16 | 2 units of the 1/8 mirror unit in series |
| ladder sink | 1/4 | 4 units of the 1/1 unit nfet in series |

MB and the reference each have 32 um2 of gate, at least the 32 um2 of design review R9, and the reference has a quarter of MB's W/L.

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
| 2/1 | 6/3 | 1/16 | 22 | +13.9 | M2 of section 2 at ff | 18.25 |
| 2/1 | 4/2 | 1/16 | 12 | +12.2 | M2 of section 2 at ff | 19.2 |
| 4/2 | 4/2 | 1/16 | 18 | +12.1 | M2 of section 2 at ff | 10.69 |
| 5/2 | 4/2 | 1/16 | 20 | +12.2 | M2 of section 2 at ff | 10.85 |
| 8/3 | 4/2 | 1/16 | 34 | +12.2 | M2 of section 2 at ff | 9.31 |
| 4/2 | 6/3 | 1/16 | 28 | +13.9 | M2 of section 2 at ff | 10.23 |
| 5/2 | 6/3 | 1/16 | 30 | +13.9 | M2 of section 2 at ff | 10.54 |
| 6/3 | 4/2 | 1/16 | 28 | +12.1 | M2 of section 2 at ff | 9.38 |
| 8/3 | 6/3 | 1/16 | 44 | +13.9 | M2 of section 2 at ff | 9.07 |
| 6/3 | 6/3 | 1/16 | 38 | +13.9 | M2 of section 2 at ff | 9.02 |
| 2/1 | 2/1 | 1/16 | 6 | +7.6 | M2 of section 2 at ff | 25.6 |
| 4/2 | 2/1 | 1/16 | 12 | +7.6 | M2 of section 2 at ff | 13.82 |
| 5/2 | 2/1 | 1/16 | 14 | +7.6 | M2 of section 2 at ff | 12.93 |
| 6/2 | 2/1 | 1/16 | 16 | +7.6 | M2 of section 2 at ff | 11.4 |
| 6/2 | 4/2 | 1/16 | 22 | +10.3 | M1 of section 1 at tt_hot | 9.92 |
| 6/3 | 2/1 | 1/16 | 22 | +7.6 | M2 of section 2 at ff | 11.69 |
| 8/3 | 2/1 | 1/16 | 28 | +7.6 | M2 of section 2 at ff | 10.92 |
| 2/1 | 3/2 | 1/16 | 10 | +11.1 | M1 of section 1 at tt_hot | 14.29 |
| 2/1 | 5/2 | 1/16 | 14 | +3.7 | M2 of section 2 at ff | 21.69 |
| 4/2 | 3/2 | 1/16 | 16 | +13.7 | MB of section 2 at tt_cold | 8.38 |
| 4/2 | 5/2 | 1/16 | 20 | +3.7 | M2 of section 2 at ff | 11.98 |
| 5/2 | 5/2 | 1/16 | 22 | +3.7 | M2 of section 2 at ff | 11.61 |
| 6/2 | 5/2 | 1/16 | 24 | +3.7 | M2 of section 2 at ff | 10.55 |
| 2/1 | 8/3 | 1/16 | 28 | +3.0 | M2 of section 2 at ff | 20.92 |

The capacitor pairs tried in the last round are given in the following table, with figures after extraction.

| C1 (units) | C2 (units) | I_B (nA) | least K (dB) | where | noise at tt_hot (uVrms) | most I_DD (nA) | least margin (mV) |
|---|---|---|---|---|---|---|---|
| 18 | 2 | 0.7597 | -3.18 | tt_hot | 94.2 | 4.478 | +13.1 |
| 20 | 2 | 0.8013 | -2.85 | tt_hot | 92.1 | 4.721 | +13.7 |

## 4 Predicted figures

The following table gives the figures predicted after extraction at the five corners and the crossings ss_cold and ff_hot.

| corner | I_DD (nA) | fc (Hz) | K (dB) | noise (uVrms) | f0 s1 (Hz) | f0 s2 (Hz) |
|---|---|---|---|---|---|---|
| tt | 3.764 | 995.5 | -2.37 | 77.2 | 986.6 | 1004.7 |
| ss | 3.549 | 886.2 | -2.29 | 72.9 | 886.5 | 886.1 |
| ff | 3.930 | 1128.4 | -2.62 | 83.2 | 1118.4 | 1138.5 |
| tt_cold | 2.940 | 919.5 | -1.99 | 65.7 | 919.2 | 919.9 |
| tt_hot | 4.721 | 1051.9 | -2.85 | 92.1 | 1048.2 | 1055.6 |
| ss_cold | 2.785 | 801.4 | -2.14 | 63.0 | 832.3 | 774.4 |
| ff_hot | 4.902 | 1399.3 | -7.01 | 130.7 | 1394.7 | 1404.1 |

Every target is met at the five corners. The limits missed at the crossings are fc_tolerance at ff_hot (0.3993 against 0.25), gain_db at ff_hot (-7.011 against -4).

The following table gives the levels and the margin of V_SD over 4 U_T of every MB, M1 and M2 (mV), which extraction does not change in the prediction.

| corner | 4 U_T (mV) | VCM (V) | VG1 (V) | VG2 (V) | MB s1 | M1 s1 | M2 s1 | MB s2 | M1 s2 | M2 s2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 103.5 | 0.334 | 0.069 | 0.000 | +25.7 | +149.8 | +114.1 | +141.1 | +100.9 | +47.6 |
| ss | 103.5 | 0.245 | 0.000 | 0.000 | +17.6 | +129.8 | +142.2 | +16.8 | +130.7 | +142.1 |
| ff | 103.5 | 0.424 | 0.248 | 0.072 | +31.6 | +63.5 | +194.5 | +158.1 | +108.4 | +23.2 |
| tt_cold | 87.3 | 0.235 | 0.000 | 0.000 | +32.7 | +138.0 | +167.5 | +13.7 | +157.3 | +167.3 |
| tt_hot | 123.5 | 0.452 | 0.304 | 0.156 | +15.9 | +15.6 | +198.2 | +146.4 | +29.6 | +53.6 |
| ss_cold | 87.3 | 0.145 | 0.000 | 0.000 | +23.4 | +51.4 | +263.4 | -174.5 | +253.2 | +259.5 |
| ff_hot | 123.5 | 0.535 | 0.471 | 0.406 | +17.0 | -55.9 | +268.6 | +154.5 | -130.1 | +205.3 |

The least margin at the five corners is 13.7 mV (MB of section 2 at tt_cold). At the crossings it is -174.5 mV (MB of section 2 at ss_cold), which is written as it stands.

## 5 Second simulation

Each predicted figure is compared with ngspice on the two sections with the ladder and the mirror reference on the schematic (`husgen size check build/size`, the deck of husgen::benches::shaper_check) at every corner of the record. The prediction here is for the schematic, without the extraction estimate. Each cell of the following table gives the prediction, then the simulation.

| corner | fc (Hz) | K (dB) | noise (uVrms) | I_DD (nA) | VCM (V) | VG1 (V) | VG2 (V) | least V_SD margin (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1123.5 / 1106.1 | -2.21 / -2.24 | 82.8 / 83.7 | 3.764 / 3.749 | 0.334 / 0.335 | 0.069 / 0.076 | 0.000 / 0.007 | +25.7 / +25.5 |
| ss | 986.6 / 967.7 | -2.15 / -2.08 | 77.6 / 78.9 | 3.549 / 3.537 | 0.245 / 0.246 | 0.000 / 0.009 | 0.000 / 0.001 | +16.8 / +8.5 |
| ff | 1294.2 / 1269.9 | -2.44 / -2.45 | 90.1 / 90.2 | 3.930 / 3.928 | 0.424 / 0.423 | 0.248 / 0.248 | 0.072 / 0.081 | +23.2 / +31.8 |
| tt_cold | 1037.7 / 1020.3 | -1.82 / -1.96 | 70.4 / 73.0 | 2.940 / 2.928 | 0.235 / 0.236 | 0.000 / 0.005 | 0.000 / 0.000 | +13.7 / +8.9 |
| tt_hot | 1187.1 / 1180.9 | -2.69 / -2.83 | 98.7 / 99.3 | 4.721 / 4.776 | 0.452 / 0.451 | 0.304 / 0.302 | 0.156 / 0.156 | +15.6 / +15.8 |

At tt and tt_hot the check holds fc within 10 %, K within 0.5 dB and each level within 15 mV of the prediction, and `husgen size check` fails otherwise.

## 6 Attempts

The architecture's Section 2 records four ways to open the window. The sizing reruns the first and the fourth, and the other two are cited from the plan and were not rerun.

1. Plain diode tie, M2 gates at VSS. The best pair of M1 and M2 of the same search grid at the chosen I_B is 2/3 and 2/3, whose least margin over the five corners is -77.5 mV. With the crossings the best pair is 3/2 and 5/3 at -200.1 mV.
2. Flat output targets held by clamp replicas from a divider of 20 unit diodes. The plan's study met the ac rows, but the divider current is set by the corner (0.003 nA at tt -20 C, 2.5 nA at ff 85 C) and the levels take 1 to 3 ms to settle.
3. Levels built up from VSS by diodes on a fraction of I_B. They fall with temperature where the levels must rise, and the plan's study missed the gain at ff and tt 85 C (-4.23 and -6.79 dB).
4. The level ladder from VDD with the chosen sizes, whose window is open at the five corners with 13.7 mV to spare and closed at the crossings.

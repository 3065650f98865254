# Biquad section

The section is one single-branch biquad of the shaper. Each half has a bias
string MB from VDD to the source of M1, the input device M1 from that source
to the output, and M2 from the output to VSS with its gate on the section's
level VG. M1 and M2 have their wells on their own string's source, and MB has
its wells on VDD. C1 floats between the two M1 sources and C2 between the two
outputs. A precharge switch across C1 and one across C2 short their plates
while PRE is high. M1 and M2 are built from the 1/1 unit pfet, MB from the
1/8 mirror unit, every capacitor from the 10 x 10 um unit MiM and each switch
from the precharge switch of the leaf cells.

The levels come from the level ladder, a branch of diode strings under VDD
for each level. VCM, the input common mode of section 1, sits one diode under
VDD, VG1 two and VG2 three. Cold or slow the ladder runs out of room and its
nfet sinks pull VG1 and VG2 to VSS, which is the diode tie of the
single-branch paper. Hot or fast the levels rise as V_SG falls, and keep V_SD
of M1 and M2 above 4 U_T.

## 1 Ports

The ports of section1 are listed below in the order of the netlist.

| port | direction | function |
|---|---|---|
| INP, INN | input | differential input, common mode at VCM for section 1 |
| OUTP, OUTN | output | differential output |
| VG | input | gate of every M2 unit, VG1 or VG2 of the ladder |
| VB | input | gate bias of every MB unit, from the bias mirror |
| PRE | input | 1.8 V logic, shorts the plates of C1 and of C2 while high |
| VDD | supply | 0.6 V |
| VSS | ground | 0 V, drain of M2 |

## 2 Sizes

The sizes are chosen by the sizing step from the 1 kHz specification
(`husgen size specs/shaper_1khz.tcl build/size`, doc/sizing.md), which writes
them per section to build/size/shaper.tcl. The table gives section 1, and
section 2 is the same.

| device | W/L (um) | built as | units per half |
|---|---|---|---|
| M1 | 4/2 | 4 strings of 2 unit pfets | 8 |
| M2 | 6/3 | 6 strings of 3 unit pfets | 18 |
| MB | 4/16 | 4 strings of 2 mirror units | 8 |
| C1 | 4.53 pF | 2 halves of 11 MiM units, plates swapped | 11 |
| C2 | 0.41 pF | 2 halves of 1 MiM unit, plates swapped | 1 |

The ladder and the mirror are built as follows. Every diode, the reference
and the feed carry I_B/4.

| part | W/L (um) | built as |
|---|---|---|
| mirror reference | 2/32 | 2 strings of 4 mirror units, diode from VB to VDD |
| sink feed | 2/32 | 2 strings of 4 mirror units from VB, a copy of the reference |
| sink reference and each sink | 1/4 | 4 nfet units in series |
| ladder diode | 1/16 | 2 mirror units in series, well on its own source |

MB and the reference each have 64 um2 of gate, which the sizing takes from
mismatch (Sizing of the shaper, Section 2). I_B is 0.8333 nA at 27 C and
follows absolute temperature. The sizing puts the predicted centre frequency
of the cascade after extraction at 1000 Hz between its lowest and highest
corner. The sizes of the ladder study (M1 and M2 of 4/2, C1 of 28 units,
I_B of 0.9 nA), with which the section was first signed off, stay in
specs/section_ladder.tcl, and the plain sizes of the first section (M1 and
M2 of 1/2, MB of 2/16 from 1/1 units, C1 of 20 units, M2 gate at VSS) in
specs/section_plain.tcl.

## 3 Layout

`make layout` runs `husgen layout`, which writes build/layout/section1.tcl,
runs it in Magic and leaves section1.mag and section1.gds beside it. The
picture below was made by `make png` on the layout of the present sizes
(run of 2026-12-23).

![section 1](section1.png)

The rows are stacked from the bottom in this order.

| rows | contents | common centroid |
|---|---|---|
| 1 | 2 precharge switches, across C1 then across C2, at the left edge | not needed |
| 1 | 16 mirror units, MB strings of the halves in the order P N N P, twice | in x |
| 1 | 36 M2 units in the order P N N P, nine times | in x |
| 1 | 16 M1 units in the order P N N P, four times | in x |
| 2 | 24 MiM units on a 16 x 2 grid, eight slots empty | C1 and C2 halves mirrored through the centre |

Every MB well is on VDD, so the MB strings share one row and abut. The tiler
puts all MB strings in one row, or each in its own row, whichever comes
nearer the width of the widest pair row (199.4 um against 221.8 um of M2
here, while the plain sizes keep one 87.4 um row per 16-unit string). Every
unit has one orientation, so that source and drain run the same way in every
unit, and keeps its own n-tap ring. Units whose wells share a net abut and their wells
merge, and wells of two nets are 1.40 um apart. A C2 half is one MiM unit and
a C1 half is 11, both odd counts, so the grid gives each capacitor a pair of
slots with one unit of each half. The halves of C1 and of C2 therefore do not
share a centroid, and they sit on slots that mirror through the centre of the
grid.

The wiring follows one pattern. Adjacent units of one string are joined in
the row on metal2, as are adjacent gates of one net. Every other source,
drain and well leaves its unit downwards, and every gate upwards, on a metal2
stub (a metal4 stub for the MiM plates) to a metal3 track of its net in the
channel between two rows. Tracks for the stubs of the row above sit at the top
of the channel and tracks for the gates of the row below at its bottom, so
stubs from the two sides never meet. Ports, and nets that need tracks in more
than one channel, continue on metal2 buses left of the rows, and each port is
labelled on its bus. The MiM rows get equal channels, so that slots mirroring
through the grid centre also mirror in place. The MiM array keeps 1.20 um
between a capacitor and any other bottom plate or track (capm.11).

The tiler takes the precharge switches and their nets from the netlist
writer's switch table, so the layout follows any change to it. The switches
are wired as every other transistor row. Each
switch sends its drain, source and ring down to tracks in the channel below
and its gate up to the PRE track above, and PRE is a port on a bus of its
own. The two p-tap rings are 0.40 um apart, because Magic refuses tap
contacts that abut between subcells. The rings tie the substrate of the
section to VSS. The row starts at the left edge of the pfet rows, next to the
buses, to keep the tracks of the plates short.

The switch row was judged on the layout of the former sizes (I_B of 0.801 nA,
M2 of 3/2, MB of 2/16, C1 of 20 units), and the figures of this and the next
paragraph are from that layout. There the tracks of the plates were 8 to
13 um long, and the two tracks of one switch differed by 0.3 um (OUTP, OUTN)
and 2.3 um (spp, spn). Placed at the centre of the row, the OUTP and OUTN
tracks ran about 55 um side by side, added 6.6 fF across C2 and lowered f0 by
1.4 to 1.6 %.

After extraction the switch row added 1.9 fF across C2, 1.9 fF from each
output to VSS and 2.3 fF across C1, where the capacitance to the untied
substrate of the earlier layout is counted as to VSS. PRE coupled 0.27 fF to
spp and 0.04 fF to spn, because the spp track is the top track of the channel
under the switches. The following table compares the section bench on the
extracted section of the former sizes before and after the switches were
added, with PRE held low (`signoff sim signoff/shaper.toml section`, runs of
2026-12-23). These runs were not repeated on the present sizes.

| corner | f0_hz before | f0_hz after | k_db before | k_db after | idd_na before | idd_na after | vsd_margin_mv before | vsd_margin_mv after |
|---|---|---|---|---|---|---|---|---|
| tt | 958.99 | 951.96 | -1.158 | -1.166 | 1.4442 | 1.4442 | 25.561 | 25.575 |
| ss | 862.17 | 856.26 | -1.143 | -1.150 | 1.4358 | 1.4358 | 18.244 | 18.213 |
| ff | 1077.3 | 1068.8 | -1.271 | -1.280 | 1.4533 | 1.4533 | 30.995 | 31.058 |
| tt_cold | 892.44 | 885.81 | -1.098 | -1.106 | 1.1957 | 1.1957 | 31.634 | 31.577 |
| tt_hot | 1016.6 | 1007.8 | -1.499 | -1.505 | 1.7466 | 1.7466 | 15.176 | 15.157 |

f0 falls by 0.7 to 0.9 % and k_db by under 0.01 dB, and the current and the
V_SD margins are unchanged. The switch devices themselves account for 0.1 %
of f0 at tt (952.83 Hz with the two devices taken out of the extracted
netlist and the wiring kept). The rest comes with the wiring of the row and
the substrate now on VSS, which these runs do not separate.

The tiler needs an even count of units per half for M1 and M2 and an even
count of MB strings per half, and refuses others with one line. An odd count
of MiM units per half leaves one pair of slots with a unit of each half, so
those halves only mirror through the centre, as the 11 units of each C1 half
do on the present sizes. The test of that case is listed as a miss.

## 4 Sign-off

The section passed signoff's drc, lvs (94 devices and 9 ports match) and
pex (1207.2 fF of wiring) with no errors (`signoff run signoff/shaper.toml
--out build/signoff_new -j 4`, run of 2026-12-23). Its 68 pfets (52 unit
pfets and 16 mirror units) and 2 precharge switches passed the guard-ring
check (`bin/husgen guard build/layout/section1.gds`, the section step of
`make check-guard`, run of 2026-12-23). signoff reports a layout area of
17708.5 um2, against 9226.5 um2 for the former sizes of Section 3. The
planted fault m1_source_gate_short routes the source net of each P-half M1
unit that starts a string up its gate stub, and lvs fails on it in the same
run.

## 5 Bench

The ac bench is written by `husgen benches` as build/benches/section1.sp.
The section runs from its own VDD source, so idd_na is its current alone. The
mirror reference and the ladder are placed on the bench's schematic from a
supply of their own, around the extracted section. The reference takes
IREF = I_B/4, applied as {ptat} times its nominal value with no default, and
sets VB. The inputs sit at the ladder's VCM and the M2 gates on its VG1, and
PRE is held low. The ladder's nfet sinks are strings of the nfet unit cell,
which signoff takes from its own extraction.

The deck prints idd_na, the levels vcm_v and vg_v, 4 U_T at the run's
temperature (limit_mv) and the least V_SD of the MB, M1 and M2 strings of
either half (vsd_mb_mv, vsd_m1_mv, vsd_m2_mv) at the operating point. Every
string of a half shares its two end nets with the others, so the two halves
give the V_SD of every string. vsd_margin_mv is the least of the three less
limit_mv, and the project's own binding row section_operating_point holds it
at 0 mV or more at every corner. The deck then prints k_db as the peak of the
differential gain and f0_hz as the geometric mean of the two -3 dB edges.

The figures below were printed on the extracted section, with its precharge
switches, by signoff (`signoff run signoff/shaper.toml --out build/signoff_new
-j 4`, run of 2026-12-23, I_B of 0.8333 nA). The rows section_f0,
section_gain and section_current are the project's own stretch rows and gate
nothing.

| corner | f0_hz | k_db | idd_na | vcm_v | vg_v | vsd_mb_mv | vsd_m1_mv | vsd_m2_mv | limit_mv | vsd_margin_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 867.0 | -1.30 | 1.508 | 0.333 | 0.074 | 129.3 | 255.7 | 215.0 | 103.5 | 25.8 |
| ss | 785.3 | -1.26 | 1.497 | 0.245 | 0.009 | 121.9 | 233.7 | 244.4 | 103.5 | 18.4 |
| ff | 965.0 | -1.40 | 1.520 | 0.420 | 0.243 | 135.0 | 177.2 | 287.8 | 103.5 | 31.5 |
| tt_cold | 808.8 | -1.28 | 1.249 | 0.235 | 0.005 | 118.9 | 227.4 | 253.6 | 87.3 | 31.7 |
| tt_hot | 914.1 | -1.50 | 1.827 | 0.449 | 0.299 | 141.5 | 151.1 | 307.2 | 123.5 | 18.0 |

Every row is met at the five corners. The least V_SD margin is that of MB at
tt_hot (18.0 mV) and at ss (18.4 mV). The same bench on the schematic of
the section (`signoff sim signoff/shaper.toml section --schematic --out
build/helper_refresh/section_schematic -j 2`, run of 2026-12-23) gives f0 of
964.3 to 1236.9 Hz (1085.7 Hz at tt) and k_db of -1.32 to -1.06 dB, so
extraction lowers f0 by 18.6 to 22.0 % and k_db by about 0.2 dB. The
sizing predicted f0 of section 1 after extraction 12.7 to 15.4 % over the
extracted figures (985.1 Hz against 867.0 Hz at tt). Its estimate of the
wiring was taken from the extracted section of the former sizes, with
759.1 fF of wiring, where the present layout carries 1207.2 fF and pfet rows
twice as wide (Section 3).

The section draws 8 to 11 % under 2 I_B times ptat. At tt the mirror
reference study puts about 1.2 points of the leg error on the reference
diode's V_SD of about 0.26 V against MB's 0.12 to 0.14 V, and the rest
mostly on the 4-unit strings of the reference against the 2-unit strings
of MB (Shaper, Section 3). A reference held at the V_SD of MB was tried on
the shaper and not kept (Shaper, Section 3).

The ladder study's sizes (M1 and M2 of 4/2, C1 of 28 units, I_B of 0.9 nA)
gave f0 of 809.1 to 1005.9 Hz and k_db of -1.00 to -1.21 dB on their
extracted section (run of 2026-12-23, before the sizing step), with the
least V_SD margin 18.4 mV (MB at tt_hot).

The plain sizes gave the figures below on their extracted section (run of
2026-12-22, I_B of 0.79 nA). f0 missed at ss and tt_cold, where MB was in
triode, and k_db missed at ff and tt_hot, where M1 kept about 2.6 U_T of
V_SD.

| corner | f0_hz | k_db | idd_na |
|---|---|---|---|
| tt | 995.3 | -1.30 | 1.560 |
| ss | 640.9 | -1.53 | 0.978 |
| ff | 1193.3 | -2.25 | 1.598 |
| tt_cold | 531.0 | -1.65 | 0.692 |
| tt_hot | 1220.6 | -3.58 | 1.903 |

The V_SD margin was compared once with a hand calculation. At tt 27 C on the
schematic, V_SD of every string was taken from the node voltages of a plain
operating point of the same netlist, and the least over 4 kT/q was
26.37 mV, equal to the deck's figure within 0.01 mV (tests/benches.test,
benches-margin-hand).

## 6 Crossings

The section bench was run once outside CI at the crossings ss_cold (ss,
-20 C, MiM capacitance high) and ff_hot (ff, 85 C, MiM capacitance low), on
the extracted section, by `tclsh doc/studies/section_crossings.tcl` after the
sign-off run above (run of 2026-12-23, section with its precharge switches).
The script copies signoff's ss and ff decks and moves them to the crossing's
temperature and PTAT scale. It reads them from build/signoff/shaper, so it
was run from build/helper_refresh/section_crossings, where that path leads
to the decks of build/signoff_new.

| crossing | f0_hz | k_db | idd_na | vcm_v | vg_v | vsd_mb_mv | vsd_m1_mv | vsd_m2_mv | limit_mv | vsd_margin_mv |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 734.9 | -1.37 | 1.241 | 0.146 | 0.000 | 108.9 | 146.1 | 344.9 | 87.3 | 21.7 |
| ff_hot | 1232.8 | -2.72 | 2.100 | 0.527 | 0.454 | 147.7 | 81.5 | 370.6 | 123.5 | -42.0 |

At ss_cold f0 falls to 734.9 Hz, under the 750 Hz of section_f0, and the
other rows hold. On the former sizes it was 800.2 Hz there, and extraction
lowers f0 of the present section by 18.6 to 22.0 % at the five corners
(Section 5). At
ff_hot M1 keeps 81.5 mV of V_SD against 123.5 mV, and k_db falls to
-2.72 dB under the -2 dB of section_gain, while f0 of 1232.8 Hz stays under
the 1250 Hz of section_f0. A ladder diode needs only about 73 mV of V_SG
there, so VCM - VG1, which sets V_SD of M1, falls under 4 U_T, as the
architecture expects of this crossing (Section 2).

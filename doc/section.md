# Biquad section

The section is one single-branch biquad of the shaper. Each half has a bias
string MB from VDD to the source of M1, the input pair device M1 from that
source to the output, and the diode-connected M2 from the output to VSS with
its gate at VSS. M1 and M2 have their wells on their own string's source, and
MB has its wells on VDD. C1 floats between the two M1 sources and C2 between
the two outputs. Every device is built from the 1/1 unit pfet and every
capacitor from the 10 x 10 um unit MiM of the leaf cells.

## 1 Ports

The ports of section1 are listed below in the order of the netlist.

| port | direction | function |
|---|---|---|
| INP, INN | input | differential input, common mode at the output level of a section |
| OUTP, OUTN | output | differential output |
| VB | input | gate bias of every MB unit, from the bias mirror |
| VDD | supply | 0.6 V |
| VSS | ground | 0 V, gate and drain of M2 |

## 2 Sizes

Until the sizing step exists, the sizes are those of the plain study, held per
section in specs/section_plain.tcl. The table gives section 1.

| device | W/L (um) | built as | units per half |
|---|---|---|---|
| M1 | 1/2 | 2 units in series | 2 |
| M2 | 1/2 | 2 units in series | 2 |
| MB | 2/16 | 2 strings of 16 units | 32 |
| C1 | 4.12 pF | 2 halves of 10 MiM units, plates swapped | 10 |
| C2 | 0.41 pF | 2 halves of 1 MiM unit, plates swapped | 1 |

I_B is 0.79 nA at 27 C. It was chosen so that f0 of the extracted section is
near 1 kHz at tt. On the schematic netlist 0.70 nA gives 1003 Hz, but the
drawn section runs 11 % lower (889 Hz at 0.70 nA), because the wiring adds
about 42 fF between OUTP and OUTN, about 10 fF per MiM unit between its plates
and the well and plate capacitance to substrate.

## 3 Layout

`make layout` runs `husgen layout`, which writes build/layout/section1.tcl,
runs it in Magic and leaves section1.mag and section1.gds beside it. The
picture below was made by `make png`.

![section 1](section1.png)

The rows are stacked from the bottom in this order.

| rows | contents | common centroid |
|---|---|---|
| 4 | one MB string each, halves in the order P N N P | in y, every string over the same columns |
| 1 | M2 units in the order P N N P | in x |
| 1 | M1 units in the order P N N P | in x |
| 4 | 22 MiM units on a 6 x 4 grid, two slots empty | C1 halves in x and y, C2 halves mirrored |

Every unit has one orientation, so that source and drain run the same way in
every unit. Each unit keeps its own n-tap ring. Units whose wells share a net
abut and their wells merge, and wells of two nets are 1.40 um apart. A C2 half
is one MiM unit, so its two halves can't share a centroid, and they sit on
slots that mirror through the centre of the grid, which is also the centroid
of both C1 halves.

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

The section has no substrate tap, since it holds no nfet, and extraction
leaves the substrate untied. The tap belongs to the shaper top.

The tiler needs an even count of units per half for M1 and M2 and an even
count of MB strings per half, and refuses others with one line. An odd count
of MiM units per half leaves one pair of slots with a unit of each half, so
those halves only mirror through the centre. The test of that case is listed
as a miss.

## 4 Sign-off

The section passed signoff's drc, lvs and pex with no errors, and its 72 unit
pfets passed the guard-ring check (`make check`, run of 2026-12-22). signoff
reports a layout area of 10132 um2. The planted fault m1_source_gate_short
routes the source net of the first P-half M1 unit up its gate stub, and lvs
fails on it.

## 5 Bench

The ac bench is written by `husgen benches` as build/benches/section1.sp. The
section runs from its own VDD source, so idd_na is its current alone. A
reference string of 32 units in series takes IREF = I_B/4, applied as
{ptat} times its nominal value with no default, and sets VB. The input common
mode comes from a replica of M2 fed by a replica of one MB leg, so the input
sits at the output level of a section. The deck prints idd_na at the
operating point, then k_db as the peak of the differential gain and f0_hz as
the geometric mean of the two -3 dB edges.

The figures below were printed on the extracted netlist by
`signoff sim signoff/shaper.toml section --corner CORNER` (run of 2026-12-22,
I_B of 0.79 nA), and `signoff run signoff/shaper.toml` in `.ci/run` on a clean
clone printed the same values for its stretch rows the same day. The rows section_f0, section_gain and section_current are the
project's own stretch rows and gate nothing.

| corner | f0_hz | k_db | idd_na |
|---|---|---|---|
| tt | 995.3 | -1.30 | 1.560 |
| ss | 640.9 | -1.53 | 0.978 |
| ff | 1193.3 | -2.25 | 1.598 |
| tt_cold | 531.0 | -1.65 | 0.692 |
| tt_hot | 1220.6 | -3.58 | 1.903 |

The limits of the stretch rows are 750 to 1250 Hz for f0, at least -2 dB for
k_db (half of the midband gain row, since the shaper cascades two sections)
and at most 3.26 nA for idd_na (the two legs of a section out of the 4.9 I_B
that the 8 nA row allows). f0 misses at ss and tt_cold and k_db misses at ff
and tt_hot. Both are the operating window of the plain sizes. On the
extracted netlist the section draws 38 % less than 2 I_B times ptat at ss and
48 % less at tt_cold. An operating point of the schematic bench at an I_B of
0.70 nA, run while I_B was chosen, left MB with a V_SD of 39 mV at ss and
30 mV at tt -20 C, so MB is in triode there. At tt 85 C the same run left M1
with 82 mV of V_SD, about 2.6 U_T, which takes the gain. Both misses stand in
signoff/pending until the sizing step closes the window.

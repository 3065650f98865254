# husgen

husgen sizes and draws the fourth-order single-branch Gm-C bandpass shaper of
a vibration-logger wake-up channel on SKY130 and carries it through sign-off.
The shaper follows "A 0.5-V, 2-nW, 55-dB DR, fourth-order bandpass filter
using single branch biquads" (Sawigun, Ngamkham and Serdijn, 2014). It runs
from 0.6 V on a few nanoamps, with its centre frequency set by a PTAT
reference current. husgen is a Tcl package with a command-line entry,
bin/husgen.

## 1 Status

The leaf cells (unit pfet, 1/8 mirror unit, unit MiM capacitor, nfet unit
and precharge switch) and section 1 with its precharge switches are drawn
and pass drc, lvs and pex in sign-off, with the project's own guard-ring
check on every n-tap and p-tap ring. The device model, the paper's
equations and the sizing from specs/shaper_1khz.tcl are built and compared
with ngspice (doc/device_model.md, doc/equations.md, doc/sizing.md). The
shaper top (both sections, level ladder, mirror reference, start pull-down
and precharge switches) is written whole by the netlist writer and judged
on its schematic by the ac, noise, thd, tune and startup benches at the
five corners and at 30 mismatch samples (doc/shaper.md), and `make mc` runs
them at 300 samples (doc/mismatch.md). The shaper has no layout yet.
signoff/pending lists
every row, cell, bench, view and fault of the specification that is not
built or not met, and CI prints it.

## 2 Set-up

On a fresh machine with the tools below, two commands are needed.

| command | what it does |
|---|---|
| `make` | writes the GDS of the leaf cells under build/gds, runs the device sweeps (build/model) and the sizing of specs/shaper_1khz.tcl (build/size), then writes the netlists of both sections, the level ladder and the shaper cell under build/netlist, the layout of section 1 under build/layout, and the section benches and the shaper's ac, noise, thd, tune and startup benches under build/benches |
| `make check` | runs the unit tests, redraws every cell and layout from source, runs the device sweeps, the window report, the sizing, its second simulation and report, writes the netlists and benches, runs the guard-ring check and `signoff run signoff/shaper.toml` |

`make check` is the test command, and `.ci/run` calls it after installing what
is missing. Other targets are `make cells` (redraw the leaf cells into
build/cells), `make model` (the device sweeps under build/model, JOBS
ngspice runs at a time), `make window` (the window report), `make size` (the
sizing into build/size/shaper.tcl and its record build/size/sizing.tcl),
`make size-check` (the two sections with the ladder and the mirror reference
on the schematic at the five corners, against the prediction), `make report`
(the sizing report), `make doc` (copies the model table, the window report
and the sizing report into doc/), `make netlist`, `make layout`, `make
benches`, `make check-guard`, `make png` (pictures of the leaf cells and
sections for doc/), `make test`, `make signoff` and `make mc` (the ac,
noise, thd and startup benches at 300 mismatch samples at tt, JOBS ngspice
runs at a time, with doc/mismatch.md written from them by
tools/mismatch_report.tcl). `husgen model
window I_B M1 M2 MB` prints the window of other sizes, given as W/L of unit
strings (2/16 is two strings of 16 units). `husgen size SPEC
FOLDER` sizes the shaper of another specification from build/model/model.tcl.
The specification is specs/shaper_1khz.tcl, set by SPEC in the Makefile, the
sizing file that the netlist, layout and bench steps read is build/size/shaper.tcl
(SIZES), and the sections laid out are set by SECTIONS. specs/section_plain.tcl
keeps the plain sizes with the diode tie, which the Eq. 11 comparison of the
tests uses, and specs/section_ladder.tcl the sizes of the ladder study, which
the window report and the tests use.

## 3 Tools

husgen needs the following tools on PATH, with PDK_ROOT set to a folder that
holds sky130A.

| tool | used for |
|---|---|
| tclsh 8.6 with tcltest and tcllib | husgen, its tests and the mismatch report |
| make | the flow steps |
| magic | drawing the cells and writing GDS |
| klayout | the guard-ring check |
| ngspice | the device sweeps and the benches |
| python3 with numpy | tools/remeasure.py, the second measurement of the sweeps and of the benches' fc, K, noise, THD and settling times from their raw vectors |
| netgen | LVS inside signoff |
| openvaf | the Verilog-A model (not built yet) |
| signoff | the project's sign-off |

`signoff` is a required tool. It judges DRC, LVS, extraction, the
specification rows over corners and mismatch, and the planted faults. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## 4 Repository

The repository is laid out as follows.

| path | contents |
|---|---|
| bin/husgen | command-line entry |
| lib/husgen/ | the Tcl package |
| specs/ | the specification of the 1 kHz shaper, which the sizing step reads, and the per-section sizes of the plain and ladder studies |
| cells/ | leaf cells (.mag), their SPICE and their drawing script |
| signoff/ | shaper.toml, the copied limits, pending |
| tests/ | tcltest files, tests/cases/ for own inputs, tests/fixtures/ for files from elsewhere, tests/faults/ for fault patches |
| tools/ | GDS writer, guard-ring check, layout pictures, window report, sizing report, mismatch report and remeasure.py |
| doc/ | leaf cells, section, shaper datasheet, device model and its table, operating window, sizing, design review table, study reports |
| build/ | everything generated, ignored by git |

signoff/shaper.limits.toml is an exact copy of the locked specification table
and is never edited. `signoff run` compares it with the lock.

## 5 CI time

CI is `bash .ci/run`. On this machine a whole run from a clean clone with an
empty HOME, held to 2 cores with taskset, took 1351 s for `make check`
(run of 2026-12-23 on commit bb0208d, the noise, thd and tune benches). The
run holds the ac, noise, thd, tune and startup benches at the five corners,
the ac, thd and startup benches at 30 mismatch samples on the schematic,
the eight planted faults and the tests' own runs of the shaper at tt,
inside the 60 minute limit. `make mc` is not part of CI. Its 300 samples
took 26 minutes with 5 ngspice runs at a time on an 8-core machine (run of
2026-12-23).

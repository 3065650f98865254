# ==============================================================================
# Makefile    husgen flow steps, checks and sign-off
# ==============================================================================

HUSGEN  = bin/husgen
SIGNOFF = signoff run signoff/shaper.toml

SPEC     = specs/shaper_1khz.tcl
MODEL    = build/model/model.tcl
SIZES    = build/size/shaper.tcl
SECTIONS = 1
JOBS    ?= $(shell nproc)

LEAF_CELLS  = pfet_unit mirror_unit mim_unit nfet_unit precharge_switch
GUARD_CELLS = pfet_unit mirror_unit nfet_unit precharge_switch

LEAF_GDS = $(LEAF_CELLS:%=build/gds/%.gds)

.PHONY: all cells gds check-guard png test signoff check clean doc mc
.PHONY: model window size size-check report netlist benches layout views

all: gds $(SIZES) netlist layout benches

# ------------------------------------------------------------------------------
# Flow steps
# ------------------------------------------------------------------------------

# Steps not built yet stop here with one line from husgen.
views:
	$(HUSGEN) $@

# Sweeps pfet_01v8_lvt at every corner, one ngspice run per worker at a time.
# The phony target always sweeps again; the file target only when missing.
model:
	$(HUSGEN) model build/model -jobs $(JOBS)

$(MODEL):
	$(HUSGEN) model build/model -jobs $(JOBS)

size: $(MODEL)
	$(HUSGEN) size $(SPEC) build/size

# The sizes follow the sizing code too, so a patched copy is sized again.
$(SIZES): $(SPEC) $(MODEL) $(wildcard lib/husgen/*.tcl)
	$(HUSGEN) size $(SPEC) build/size

# The sizing's second simulation, two sections with the ladder and mirror on
# the schematic at the five corners, against the prediction.
size-check: $(SIZES)
	$(HUSGEN) size check build/size -jobs $(JOBS)

report: size-check
	tclsh tools/sizing_report.tcl build/size build/size/sizing.md

window: model
	tclsh tools/window_report.tcl build/model/model.tcl specs/section_plain.tcl specs/section_ladder.tcl \
	    build/model/operating_window.md

# Copies the model table and window report into doc/, where signoff's rebuilt
# check holds them equal to the ones CI builds.
doc: window report
	cp build/model/model_table.txt doc/model_table.txt
	cp build/model/operating_window.md doc/operating_window.md
	cp build/size/sizing.md doc/sizing.md

# Every section, the ladder and the shaper cell
netlist: $(SIZES)
	$(HUSGEN) netlist $(SIZES) build/netlist

# Writes the Magic script of each section, runs it, and leaves .mag and GDS.
layout: $(SIZES)
	$(HUSGEN) layout $(SIZES) build/layout $(SECTIONS)

# The decks of every section and the shaper's ac bench
benches: $(SIZES)
	$(HUSGEN) benches $(SIZES) build/benches

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

# Redraws the leaf cells into build/cells; the tests hold them equal to cells/.
cells:
	$(HUSGEN) cells build/cells

gds: $(LEAF_GDS)

build/gds/%.gds: cells/%.mag tools/mag_to_gds.tcl
	$(HUSGEN) gds $< $@ cells

# The GDS is always rewritten, so a patched .mag can never pass on an old one.
check-guard: layout
	@for cell in $(GUARD_CELLS); do \
	    $(HUSGEN) gds cells/$$cell.mag build/gds/$$cell.gds cells > /dev/null || exit 1; \
	    $(HUSGEN) guard build/gds/$$cell.gds || exit 1; \
	done
	@for section in $(SECTIONS); do \
	    $(HUSGEN) guard build/layout/section$$section.gds || exit 1; \
	done

# Pictures of the leaf cells and sections for doc/, committed with this target
# as their generator.
png: $(LEAF_GDS) layout
	@for cell in $(LEAF_CELLS); do \
	    klayout -zz -r tools/layout_png.py -rd gds=build/gds/$$cell.gds -rd png=doc/$$cell.png \
	        -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done
	@for section in $(SECTIONS); do \
	    klayout -zz -r tools/layout_png.py -rd gds=build/layout/section$$section.gds \
	        -rd png=doc/section$$section.png \
	        -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# The start-up tests run the bench on the sizes that the flow chose.
test: $(SIZES)
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF)

# ------------------------------------------------------------------------------
# Mismatch at 300 samples
# ------------------------------------------------------------------------------

# The shaper has no layout yet, so the benches run on its schematic. Every
# ngspice run of signoff sim takes one thread, JOBS runs at a time.
MC_SAMPLES = 300
MC_BENCHES = ac noise thd startup
MC_SIM     = signoff sim signoff/shaper.toml $(MC_BENCHES) --schematic --corner tt \
             --samples $(MC_SAMPLES) -j $(JOBS) --out build/mc

# signoff sim exits 1 when a sample misses a row. The report is still written
# from the complete run, and the target then fails with that status.
mc: netlist benches
	$(MC_SIM); status=$$?; \
	tclsh tools/mismatch_report.tcl -run build/mc -samples $(MC_SAMPLES) -corner tt \
	    -benches "$(MC_BENCHES)" -config signoff/shaper.toml -command "$(MC_SIM)" \
	    doc/mismatch.md && exit $$status

check: test cells gds window size report netlist layout benches check-guard signoff

clean:
	rm -rf build

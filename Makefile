SHELL := /bin/bash
MAKEFLAGS += --no-print-directory
.DELETE_ON_ERROR:

PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build
CONFIGS := central

CELLS := $(shell tclsh scripts/cells.tcl $(CONFIGS:%=signoff/%.toml))
ifeq ($(CELLS),)
$(error no cells read from $(CONFIGS:%=signoff/%.toml))
endif
SITE_LEF := $(BUILD)/lef/imvt7t.lef
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
BUILDERS := magic/build.tcl magic/imvt.tcl magic/netlist.tcl tech/template.tcl

CORNERS := $(shell tclsh char/run.tcl corners)
ifeq ($(CORNERS),)
$(error no corners read from signoff/central.limits.toml)
endif
GROUPS := $(sort $(foreach cell,$(CELLS),$(firstword $(subst __, ,$(cell)))))
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
CHAR := $(BUILD)/char
CHAR_SOURCES := char/run.tcl char/char.tcl char/cells.tcl char/verilog.tcl char/refine.tcl tech/limits.tcl \
    tech/template.tcl signoff/central.limits.toml signoff/central.toml
GRIDS := char/grids.tcl
LOGIC_CELLS := $(shell tclsh char/run.tcl logic $(CELLS))
LIBERTY := $(foreach corner,$(CORNERS),$(GROUPS:%=$(BUILD)/lib/%__$(corner).lib))
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)

BENCH_DECKS := $(BUILD)/benches/edges.sp $(BUILD)/benches/flavours.sp

TOURS := $(CONFIGS:%=%_tour)
FLOW := $(BUILD)/flow
TOUR_RESULTS := results/imvt
TOUR_SOURCES := block/tour.mk block/tour.sdc $(wildcard block/hooks/*.tcl) $(wildcard platform/imvt/*) \
    tech/template.tcl
TOUR_GDS := $(foreach tour,$(TOURS),$(FLOW)/$(tour)/$(TOUR_RESULTS)/$(tour)/base/6_final.gds)
PICTURES := $(TOURS:%=$(BUILD)/pictures/%.png)

SWEEP_LIST ?= ci
SWEEP := $(BUILD)/sweep/$(SWEEP_LIST)
SWEEP_POINTS := $(shell tclsh sweep/names.tcl $(SWEEP_LIST))
ifeq ($(SWEEP_POINTS),)
$(error no points of list $(SWEEP_LIST) read from sweep/points.txt)
endif
SWEEP_SOURCES := sweep/points.txt sweep/sweep.tcl sweep/setup.tcl tech/template.tcl tech/limits.tcl magic/imvt.tcl
SWEEP_SYMBOLS := xschem/imvt_fet.sym xschem/imvt_via.sym xschem/imvt_guardring.sym
DEMO := demo_nand3_llh

SIZING := $(BUILD)/sizing/check
SIZING_CELLS := $(shell tclsh benches/sizing/cells.tcl)
SIZING_REPORTS := $(SIZING_CELLS:%=$(SIZING)/%_sizing.md)
SIZING_SOURCES := $(wildcard benches/sizing/*.tcl) char/char.tcl char/cells.tcl char/grids.tcl char/verilog.tcl \
    tech/template.tcl tech/limits.tcl magic/imvt.tcl magic/netlist.tcl magic/cells/nand3.tcl signoff/central.limits.toml \
    signoff/central.toml $(foreach cell,$(SIZING_CELLS),$(filter %__$(cell).spice,$(NETLISTS))) $(wildcard lib/imvt_*__*.lib)

.PHONY: all tracks cells netlists layouts lef conformance ties extracted characterise liberty verilog benches sizes \
    tours taps pictures sweep sweep-check sweep-full points signoff test unit update-views clean

all: tracks netlists layouts lef conformance ties liberty verilog benches sizes tours taps pictures sweep

cells:
	@echo $(CELLS)

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	scripts/netlist.sh $*

# LAYOUTS
# Each builder reads its cell's devices from the exported netlist.
layouts: $(LAYOUTS)

$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: $(BUILD)/netlist/%.spice $(BUILDERS) $(wildcard magic/cells/*.tcl) | $(TRACKS)
	@mkdir -p $(BUILD)
	IMVT_CELL=$* IMVT_BUILD=$(BUILD) $(MAGIC) magic/build.tcl > $(BUILD)/$*.magic.log 2>&1 || { tail -20 $(BUILD)/$*.magic.log; exit 1; }

# VIEWS
lef: $(SITE_LEF) $(CELLS:%=$(BUILD)/lef/%.lef)

$(SITE_LEF): scripts/site_lef.tcl tech/template.tcl | $(TRACKS)
	tclsh scripts/site_lef.tcl $@

# TRACKS
# The template's li1, met1 and met2 tracks and its row height are held to the tech LEF that
# platform/imvt reads, before a layout or a tour is built from them.
KIT_TECH_LEF := $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
TRACKS := $(BUILD)/tracks.txt

tracks: $(TRACKS)

$(TRACKS): scripts/tracks.tcl scripts/lef.tcl tech/template.tcl $(KIT_TECH_LEF)
	@mkdir -p $(@D)
	tclsh scripts/tracks.tcl $(KIT_TECH_LEF) tech/template.tcl > $@ || { cat $@; exit 1; }
	@cat $@

# CHARACTERISATION
# signoff extract writes each cell into a folder of its own, and the cell's netlist in
# build/extracted is replaced only where it changed. A layout drawn again the same way keeps its
# old extracted netlist and time stamp, so the cell is not characterised again. make re-reads the
# netlist's time after the existence check, which is why that rule has a recipe. Until the next
# change, make -n lists such a cell's check and characterisation, which make itself skips.
extracted: $(EXTRACTED)

define extract_rules
$(BUILD)/extract/$(2).done: $(BUILD)/gds/$(2).gds $(BUILD)/netlist/$(2).spice
	@rm -rf $(BUILD)/extract/$(2)
	@mkdir -p $(BUILD)/extract/$(2) $(BUILD)/extracted
	signoff extract signoff/$(1).toml $(2) --out $(BUILD)/extract/$(2)/signoff --to $(BUILD)/extract/$(2) \
	    > $(BUILD)/extract/$(2).log 2>&1 || { cat $(BUILD)/extract/$(2).log; exit 1; }
	@if cmp -s $(BUILD)/extract/$(2)/$(2).spice $(BUILD)/extracted/$(2).spice; then touch $$@; else \
	    cp $(BUILD)/extract/$(2)/$(2).spice $(BUILD)/extracted/$(2).spice && touch -r $(BUILD)/extracted/$(2).spice $$@; fi

$(BUILD)/extracted/$(2).spice: $(BUILD)/extract/$(2).done
	@test -f $$@ || { rm -f $$<; echo "$$@ is missing: run make again"; exit 1; }
endef
$(foreach config,$(CONFIGS),$(foreach cell,$(shell tclsh scripts/cells.tcl signoff/$(config).toml),\
    $(eval $(call extract_rules,$(config),$(cell)))))

characterise: $(foreach corner,$(CORNERS),$(CELLS:%=$(CHAR)/$(corner)/%.tcl))

define corner_rules
$(CHAR)/$(1)/%.tcl: $(BUILD)/extracted/%.spice $(CHAR_SOURCES) $(GRIDS)
	tclsh char/run.tcl characterise $$* $(1) $$< $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# One library per flavour and corner, the cells without flavour in imvt__CORNER.lib
liberty: $(LIBERTY)

define library_rules
$(BUILD)/lib/$(1)__$(2).lib: $(patsubst %,$(CHAR)/$(2)/%.tcl,$(filter $(1)__%,$(CELLS))) \
    $(patsubst %,$(BUILD)/lef/%.lef,$(filter $(1)__%,$(CELLS))) char/liberty.tcl char/verilog.tcl
	tclsh char/run.tcl liberty $(2) $$@ $(BUILD)/lef $(patsubst %,$(CHAR)/$(2)/%.tcl,$(filter $(1)__%,$(CELLS)))
endef
$(foreach corner,$(CORNERS),$(foreach group,$(GROUPS),$(eval $(call library_rules,$(group),$(corner)))))

# Verilog delays come from the tt Liberty.
verilog: $(VERILOG)

define verilog_rules
$(BUILD)/verilog/$(1).v: $(BUILD)/lib/$(firstword $(subst __, ,$(1)))__tt.lib char/verilog.tcl
	tclsh char/run.tcl verilog $(1) $$< $$@
endef
$(foreach cell,$(CELLS),$(eval $(call verilog_rules,$(cell))))

# GRIDS
# make grids refines each logic cell's grid outside CI, from the starting grid of the cell table,
# at every corner, and writes char/grids.tcl and reports/grids.md, which are committed. It names
# its run by the commit, so it runs on a tree without changes. CI characterises on the committed
# grids, and signoff/models.toml simulates a point between them.
GRID_CELLS ?= $(LOGIC_CELLS)
GRID_BUDGET ?= 196
GRID_REPORT ?= reports/grids.md
GRID_FILE ?= $(GRIDS)
GRID_RUNS ?= $(BUILD)/grids

.PHONY: grids
grids: $(GRID_CELLS:%=$(GRID_RUNS)/%.tcl)
	tclsh char/run.tcl grids $(GRID_FILE) $(GRID_REPORT) $^

$(GRID_RUNS)/%.tcl: $(BUILD)/extracted/%.spice $(CHAR_SOURCES)
	tclsh char/run.tcl refine $* $< $@ $(GRID_BUDGET)

# BENCHES
# The edges and flavours decks list every arc, side state and input vector of the cell table in
# each netlist's port order.
benches: $(BENCH_DECKS)

$(BUILD)/benches/%.sp: benches/generate.tcl $(NETLISTS) char/char.tcl char/cells.tcl tech/limits.tcl \
    tech/template.tcl signoff/central.toml
	tclsh benches/generate.tcl $* signoff/central.toml $(BUILD)/netlist $@

# Committed views are refreshed only on request, so that [[rebuilt]] compares them with the build.
# VIEWS names another tree to copy them into.
VIEWS ?= .

update-views: lef liberty verilog benches sizes
	mkdir -p $(VIEWS)/lef $(VIEWS)/lib $(VIEWS)/verilog $(VIEWS)/benches $(VIEWS)/reports
	cp $(SITE_LEF) $(CELLS:%=$(BUILD)/lef/%.lef) $(VIEWS)/lef/
	cp $(LIBERTY) $(VIEWS)/lib/
	cp $(VERILOG) $(VIEWS)/verilog/
	cp $(BENCH_DECKS) $(VIEWS)/benches/
	cp $(SIZING_REPORTS) $(VIEWS)/reports/

# CHECKS
# The sweep's demonstration cell is a row cell too.
conformance: layouts lef $(SWEEP)/gds/$(DEMO).gds $(SWEEP)/lef/$(DEMO).lef
	$(PYTHON) scripts/conformance.py --config signoff/central.toml --gds-dir $(BUILD)/gds --lef-dir $(BUILD)/lef \
	    --netlist-dir $(BUILD)/netlist $(CELLS)
	$(PYTHON) scripts/conformance.py --config signoff/primitives.toml --gds-dir $(SWEEP)/gds --lef-dir $(SWEEP)/lef \
	    --netlist-dir $(SWEEP)/netlist $(DEMO)

ties: layouts
	$(PYTHON) scripts/ties.py --config signoff/central.toml --gds-dir $(BUILD)/gds $(CELLS)

# TOURS
# Each configuration's tour uses every cell of its list, placed and routed by ORFS on
# platform/imvt with the views just built. A tour is flowed from scratch every time.
tours: $(TOUR_GDS)

$(BUILD)/tour/%_tour.v: signoff/%.toml block/tour.tcl char/char.tcl char/cells.tcl tech/limits.tcl tech/template.tcl
	tclsh block/tour.tcl $< $*_tour $@

define tour_rules
$(FLOW)/$(1)/$(TOUR_RESULTS)/$(1)/base/6_final.gds: $(BUILD)/tour/$(1).v block/$(1)/config.mk $(TOUR_SOURCES) $(TRACKS) \
    $(SITE_LEF) $(CELLS:%=$(BUILD)/lef/%.lef) $(LAYOUTS) $(filter %__tt.lib,$(LIBERTY))
	@test -d "$(FLOW_HOME)/platforms/sky130hd" || { echo "tours: no ORFS platforms under FLOW_HOME '$(FLOW_HOME)'"; exit 1; }
	rm -rf $(FLOW)/$(1)
	mkdir -p $(FLOW)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/$(1)/config.mk \
	    WORK_HOME=$(CURDIR)/$(FLOW)/$(1) > $(FLOW)/$(1).log 2>&1 || { tail -30 $(FLOW)/$(1).log; exit 1; }
endef
$(foreach tour,$(TOURS),$(eval $(call tour_rules,$(tour))))

# make taps holds every site of each routed tour within LU.2 of a tap that shares its well.
taps: tours
	@for tour in $(TOURS); do \
	    tclsh scripts/tap_distance.tcl $(FLOW)/$$tour/$(TOUR_RESULTS)/$$tour/base/6_final.def \
	        $(BUILD)/lef/imvt__tap_1.lef || exit 1; \
	done

# make pictures draws each routed tour in the kit's layer colours.
pictures: $(PICTURES)

define picture_rules
$(BUILD)/pictures/$(1).png: $(FLOW)/$(1)/$(TOUR_RESULTS)/$(1)/base/6_final.gds scripts/picture.py
	$(PYTHON) scripts/picture.py $$< $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp $$@
endef
$(foreach tour,$(TOURS),$(eval $(call picture_rules,$(tour))))

# SIZING
# The engine writes one report per described cell into build/, where [[rebuilt]] holds the
# committed reports to them. It reads each cell's topology from the fast flavour's export, what
# every flavour's schematic holds, and the committed Liberty for the capacitance after layout.
sizes: $(SIZING_REPORTS)

$(SIZING_REPORTS) &: $(SIZING_SOURCES)
	tclsh benches/sizing/sizing.tcl $(SIZING)

# PRIMITIVE SWEEP
# Each list of sweep/points.txt builds into build/sweep/LIST: one Magic run draws every point and
# checks the refusals, sweep/views.tcl writes the schematics, the expected devices and the bench,
# and xschem exports each schematic. make points writes sweep/points.txt again.
points:
	tclsh sweep/generate.tcl sweep/points.txt

sweep: $(SWEEP)/results.txt $(SWEEP_POINTS:%=$(SWEEP)/gds/%.gds) $(SWEEP_POINTS:%=$(SWEEP)/netlist/%.spice) \
    $(SWEEP)/gds/$(DEMO).gds $(SWEEP)/netlist/$(DEMO).spice $(BUILD)/gds/imvt__tap_1.gds \
    $(if $(filter ci,$(SWEEP_LIST)),$(BUILD)/sweep/ci/primitive_sweep.md)

$(SWEEP)/results.txt $(SWEEP_POINTS:%=$(SWEEP)/gds/%.gds) &: $(SWEEP_SOURCES) magic/sweep.tcl magic/point.tcl magic/imvt.tcl
	@mkdir -p $(SWEEP)
	IMVT_SWEEP_LIST=$(SWEEP_LIST) IMVT_BUILD=$(BUILD) $(MAGIC) magic/sweep.tcl > $(SWEEP)/magic.log 2>&1 || { tail -20 $(SWEEP)/magic.log; exit 1; }

# The demonstration cell is drawn from its exported netlist, as a library cell is.
$(SWEEP)/gds/$(DEMO).gds $(SWEEP)/lef/$(DEMO).lef $(SWEEP)/demo.txt &: $(SWEEP)/netlist/$(DEMO).spice $(SWEEP_SOURCES) \
    magic/demo.tcl magic/netlist.tcl magic/cells/nand3.tcl
	IMVT_SWEEP_LIST=$(SWEEP_LIST) IMVT_BUILD=$(BUILD) $(MAGIC) magic/demo.tcl > $(SWEEP)/demo.log 2>&1 || { tail -20 $(SWEEP)/demo.log; exit 1; }

$(SWEEP)/cells.toml: $(SWEEP_SOURCES) sweep/views.tcl
	tclsh sweep/views.tcl $(SWEEP_LIST) $(SWEEP)

$(SWEEP)/netlist/%.spice: $(SWEEP)/cells.toml $(SWEEP_SYMBOLS) scripts/netlist.sh
	scripts/netlist.sh $* $(SWEEP)/xschem $(SWEEP)/netlist

# The report's tables come from the points, the covering array's Magic run and the committed
# results of the last full run, so [[rebuilt]] holds reports/primitive_sweep.md to them.
$(BUILD)/sweep/ci/primitive_sweep.md: $(BUILD)/sweep/ci/results.txt $(BUILD)/sweep/ci/demo.txt reports/primitive_sweep_full.tsv \
    sweep/report.py
	$(PYTHON) sweep/report.py report --outcomes $< --table reports/primitive_sweep_full.tsv \
	    --demo $(BUILD)/sweep/ci/demo.txt --output $@

# lvs merges parallel fingers, so the finger count, with type, W and L per device, is checked on
# the netlists that signoff extract writes.
sweep-check: sweep
	signoff extract signoff/primitives.toml -D list=$(SWEEP_LIST) > $(SWEEP)/extract.txt || { cat $(SWEEP)/extract.txt; exit 1; }
	tclsh sweep/check.tcl $(SWEEP)/expected.txt $(BUILD)/extracted $(SWEEP_POINTS) $(DEMO) > $(SWEEP)/check.txt; \
	    status=$$?; cat $(SWEEP)/check.txt; exit $$status

# Every point of the full list, outside CI, through the checks that judge points. Its results are
# written down whatever the verdict, and the report is written from them. A test runs the same
# recipe on the covering array into build/.
FULL_LIST ?= full
FULL_TABLE ?= reports/primitive_sweep_full.tsv
FULL_REPORT ?= reports/primitive_sweep.md

sweep-full:
	$(MAKE) SWEEP_LIST=$(FULL_LIST) sweep
	signoff run signoff/primitives.toml -D list=$(FULL_LIST) --only lock,drc,lvs,pex,spec \
	    | tee $(BUILD)/signoff-primitives-$(FULL_LIST).txt
	-$(MAKE) SWEEP_LIST=$(FULL_LIST) sweep-check
	$(PYTHON) sweep/report.py results --list $(FULL_LIST) --outcomes $(BUILD)/sweep/$(FULL_LIST)/results.txt \
	    --report $(BUILD)/signoff/primitives-$(FULL_LIST)/report.json --check $(BUILD)/sweep/$(FULL_LIST)/check.txt \
	    --bench $(BUILD)/signoff/primitives-$(FULL_LIST)/spec/currents --output $(FULL_TABLE)
	$(MAKE) SWEEP_LIST=ci sweep
	$(PYTHON) sweep/report.py report --outcomes $(BUILD)/sweep/ci/results.txt --table $(FULL_TABLE) \
	    --demo $(BUILD)/sweep/ci/demo.txt --output $(FULL_REPORT)

# SIGN-OFF
# The library configurations come first, then the Liberty of every characterised cell against
# ngspice, then the primitive sweep's covering array.
signoff: all
	@for config in $(CONFIGS) models primitives; do \
	    signoff run signoff/$$config.toml | tee $(BUILD)/signoff-$$config.txt; \
	    tail -n 1 $(BUILD)/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# REPORTS
# Written from the folder of the last signoff run of signoff/central.toml, whose inputs must still
# be the tree's files
REPORT ?= reports/central.md

.PHONY: report
report:
	tclsh scripts/central_report.tcl build/signoff/central $(REPORT)

unit:
	tclsh tests/all.tcl

# Sign-off first, so that the unit tests' tally is the last line.
test:
	$(MAKE) signoff
	$(MAKE) report REPORT=$(BUILD)/reports/central.md
	$(MAKE) sweep-check
	$(MAKE) unit

clean:
	rm -rf $(BUILD)

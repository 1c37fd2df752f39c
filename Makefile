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
GROUPS := $(sort $(foreach cell,$(CELLS),$(firstword $(subst __, ,$(cell)))))
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)
CHAR := $(BUILD)/char
CHAR_SOURCES := char/run.tcl char/char.tcl char/cells.tcl tech/limits.tcl tech/template.tcl \
    signoff/central.limits.toml \
    signoff/central.toml
LIBERTY := $(foreach corner,$(CORNERS),$(GROUPS:%=$(BUILD)/lib/%__$(corner).lib))
VERILOG := $(CELLS:%=$(BUILD)/verilog/%.v)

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
SIZING_SOURCES := benches/sizing/sizing.tcl benches/sizing/choice.tcl benches/sizing/inv_1.sp \
    tech/template.tcl tech/limits.tcl magic/imvt.tcl signoff/central.limits.toml signoff/central.toml

.PHONY: all cells netlists layouts lef conformance ties extracted characterise liberty verilog sizes \
    tours pictures sweep sweep-check sweep-full points signoff test unit update-views sizing clean

all: netlists layouts lef conformance ties liberty verilog sizes tours sweep

cells:
	@echo $(CELLS)

# NETLISTS
netlists: $(NETLISTS)

$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh
	scripts/netlist.sh $*

# LAYOUTS
# Each builder reads its cell's devices from the exported netlist.
layouts: $(LAYOUTS)

$(BUILD)/gds/%.gds: $(BUILD)/netlist/%.spice $(BUILDERS) $(wildcard magic/cells/*.tcl)
	@mkdir -p $(BUILD)
	IMVT_CELL=$* IMVT_BUILD=$(BUILD) $(MAGIC) magic/build.tcl > $(BUILD)/$*.magic.log 2>&1 || { tail -20 $(BUILD)/$*.magic.log; exit 1; }

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds ;

# VIEWS
lef: $(SITE_LEF) $(CELLS:%=$(BUILD)/lef/%.lef)

$(SITE_LEF): scripts/site_lef.tcl tech/template.tcl
	tclsh scripts/site_lef.tcl $@

# CHARACTERISATION
# signoff extract writes every cell of a configuration in one run.
extracted: $(EXTRACTED)

$(EXTRACTED) &: $(LAYOUTS) $(NETLISTS)
	@for config in $(CONFIGS); do signoff extract signoff/$$config.toml || exit 1; done

characterise: $(foreach corner,$(CORNERS),$(CELLS:%=$(CHAR)/$(corner)/%.tcl))

define corner_rules
$(CHAR)/$(1)/%.tcl: $(BUILD)/extracted/%.spice $(CHAR_SOURCES)
	tclsh char/run.tcl characterise $$* $(1) $$< $$@
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# One library per flavour and corner, the cells without flavour in imvt__CORNER.lib
liberty: $(LIBERTY)

define library_rules
$(BUILD)/lib/$(1)__$(2).lib: $(patsubst %,$(CHAR)/$(2)/%.tcl,$(filter $(1)__%,$(CELLS))) \
    $(patsubst %,$(BUILD)/lef/%.lef,$(filter $(1)__%,$(CELLS))) char/liberty.tcl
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

# Committed views are refreshed only on request, so that [[rebuilt]] compares them with the build.
update-views: lef liberty verilog
	cp $(SITE_LEF) $(CELLS:%=$(BUILD)/lef/%.lef) lef/
	mkdir -p lib
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/

# CHECKS
# The sweep's demonstration cell is a row cell too.
conformance: layouts lef $(SWEEP)/gds/$(DEMO).gds $(SWEEP)/lef/$(DEMO).lef
	$(PYTHON) scripts/conformance.py --gds-dir $(BUILD)/gds --lef-dir $(BUILD)/lef --netlist-dir $(BUILD)/netlist $(CELLS)
	$(PYTHON) scripts/conformance.py --gds-dir $(SWEEP)/gds --lef-dir $(SWEEP)/lef --netlist-dir $(SWEEP)/netlist $(DEMO)

ties: layouts
	$(PYTHON) scripts/ties.py --gds-dir $(BUILD)/gds $(CELLS)

# TOURS
# Each configuration's tour uses every cell of its list, placed and routed by ORFS on
# platform/imvt with the views just built. A tour is flowed from scratch every time.
tours: $(TOUR_GDS)

$(BUILD)/tour/%_tour.v: signoff/%.toml block/tour.tcl char/char.tcl char/cells.tcl tech/limits.tcl tech/template.tcl
	tclsh block/tour.tcl $< $*_tour $@

define tour_rules
$(FLOW)/$(1)/$(TOUR_RESULTS)/$(1)/base/6_final.gds: $(BUILD)/tour/$(1).v block/$(1)/config.mk $(TOUR_SOURCES) \
    $(SITE_LEF) $(CELLS:%=$(BUILD)/lef/%.lef) $(LAYOUTS) $(filter %__tt.lib,$(LIBERTY))
	@test -d "$(FLOW_HOME)/platforms/sky130hd" || { echo "tours: no ORFS platforms under FLOW_HOME '$(FLOW_HOME)'"; exit 1; }
	rm -rf $(FLOW)/$(1)
	mkdir -p $(FLOW)
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/$(1)/config.mk \
	    WORK_HOME=$(CURDIR)/$(FLOW)/$(1) > $(FLOW)/$(1).log 2>&1 || { tail -30 $(FLOW)/$(1).log; exit 1; }
endef
$(foreach tour,$(TOURS),$(eval $(call tour_rules,$(tour))))

# make pictures draws each routed tour in the kit's layer colours.
pictures: $(PICTURES)

$(BUILD)/pictures/%.png: $(FLOW)/%/$(TOUR_RESULTS)/%/base/6_final.gds scripts/picture.py
	$(PYTHON) scripts/picture.py $< $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp $@

# SIZING
# make sizing rewrites reports/inv_1_sizing.md. make sizes runs the same sweep into build/, where
# [[rebuilt]] holds the committed report to it.
sizing:
	tclsh benches/sizing/sizing.tcl

sizes: $(SIZING)/inv_1_sizing.md

$(SIZING)/inv_1_sizing.md: $(SIZING_SOURCES)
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
    magic/demo.tcl magic/netlist.tcl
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
# The library configurations come first, then the primitive sweep's covering array.
signoff: all
	@for config in $(CONFIGS) primitives; do \
	    signoff run signoff/$$config.toml | tee $(BUILD)/signoff-$$config.txt; \
	    tail -n 1 $(BUILD)/signoff-$$config.txt | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# REPORTS
# Written from the spec folder of the last signoff run of signoff/central.toml
.PHONY: report
report:
	tclsh scripts/central_report.tcl build/signoff/central/spec/values.csv reports/central.md

unit:
	tclsh tests/all.tcl

# Sign-off first, so that the unit tests' tally is the last line.
test:
	$(MAKE) signoff
	$(MAKE) sweep-check
	$(MAKE) unit

clean:
	rm -rf $(BUILD)

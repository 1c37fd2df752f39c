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

SIZING := $(BUILD)/sizing/check
SIZING_SOURCES := benches/sizing/sizing.tcl benches/sizing/choice.tcl benches/sizing/inv_1.sp \
    tech/template.tcl tech/limits.tcl magic/imvt.tcl signoff/central.limits.toml signoff/central.toml

.PHONY: all cells netlists layouts lef conformance ties extracted characterise liberty verilog sizes \
    tours pictures signoff test unit update-views sizing clean

all: netlists layouts lef conformance ties liberty verilog sizes tours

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
conformance: layouts lef
	$(PYTHON) scripts/conformance.py --gds-dir $(BUILD)/gds --lef-dir $(BUILD)/lef $(CELLS)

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

# SIGN-OFF
signoff: all
	@for config in $(CONFIGS); do \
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
	$(MAKE) unit

clean:
	rm -rf $(BUILD)

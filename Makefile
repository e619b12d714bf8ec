# WEFT cell library for IHP SG13G2

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif
ifndef FLOW_HOME
$(error FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts)
endif

KIT := ihp-sg13g2
export PDK := $(KIT)
export KLAYOUT_PATH := $(PDK_ROOT)/$(KIT)/libs.tech/klayout

VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff

ALL_CELLS := $(sort $(notdir $(wildcard cells/*)))
CELLS ?= $(ALL_CELLS)

# Cells whose layout is drawn; a schematic comes first
DRAWN := $(foreach cell,$(CELLS),$(if $(wildcard cells/$(cell)/$(cell)_layout.py),$(cell)))

# Cells with Liberty timing, whose Verilog models carry specify delays
LIBERTY_CELLS := weft_ckmux2_2 weft_pdice_lat_1
TYPICAL_LIBERTY := build/lib/weft_typ_1p20V_25C.lib
TIMED := $(filter $(CELLS),$(LIBERTY_CELLS))

NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
LEFS := $(DRAWN:%=build/lef/%.lef)
MODELS := $(TIMED:%=build/verilog/%.v)

# Sizing benches of the P-DICE latch; LOADS=none for the extracted netlist,
# which carries its own wiring
SIZING_NETLIST := build/netlist/weft_pdice_lat_1.spice
RATIOS ?= drawn
LOADS ?= shared=10,inner=3
JOBS ?= $(shell nproc)

.SECONDEXPANSION:
.PHONY: all template netlists layouts routes lef liberty verilog pinaccess pdngrid extract wiring signoff signoff-run views test check clean sizing sizing-contention sizing-write sizing-function sizing-stability

all: signoff

# Row template from the kit's cells and the platform's power grid
template: build/template/sg13g2_row.json

build/template/sg13g2_row.json: weft/template.py weft/pdngrid.py weft/pdngrid.tcl \
    $(addprefix $(FLOW_HOME)/platforms/$(KIT)/,pdn.tcl config.mk lef/sg13g2_tech.lef) \
    $(addprefix $(PDK_ROOT)/$(KIT)/,libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
      libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds libs.tech/klayout/tech/sg13g2.lyp)
	@mkdir -p $(@D)
	$(PYTHON) -m weft.template --out $@

# Schematics to SPICE
netlists: $(NETLISTS)

build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym weft/xschem.py
	$(PYTHON) -m weft.xschem $< --out $(@D)

# Layout scripts to GDS
layouts: $(LAYOUTS)

build/gds/%.gds: cells/$$*/$$*_layout.py template/sg13g2_row.json $(wildcard weft/layout/*.py) $$(wildcard cells/$$*/$$*.routes)
	@mkdir -p $(@D)
	$(KLAYOUT) -zz -r $< -rd out=$@

# Cells wired by the maze router keep their routes in a committed file,
# because routing takes minutes; this remakes it after a placement change.
# A failed run removes the cell's GDS, which would otherwise be newer than
# its inputs, so that make layouts draws it again from the committed routes.
ROUTED := $(foreach cell,$(DRAWN),$(if $(shell grep -l Router cells/$(cell)/$(cell)_layout.py),$(cell)))

routes:
	@mkdir -p build/gds
	for cell in $(ROUTED); do \
	  $(KLAYOUT) -zz -r cells/$$cell/$${cell}_layout.py -rd out=build/gds/$$cell.gds -rd route=1 \
	    || { rm -f build/gds/$$cell.gds; exit 1; }; \
	done

# LEF abstracts from the GDS
lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds build/netlist/%.spice weft/lef.py
	@mkdir -p $(@D)
	$(PYTHON) -m weft.lef $< --cell $* --netlist build/netlist/$*.spice --out $@

# Verilog models with specify delays from the typical Liberty
# Liberty of the characterised cells, one library per corner, from the extracted netlists
LIBERTY := build/lib/weft_typ_1p20V_25C.lib build/lib/weft_slow_1p08V_125C.lib

liberty: $(LIBERTY)

$(LIBERTY) &: $(LIBERTY_CELLS:%=build/extracted/%.spice) $(foreach cell,$(LIBERTY_CELLS),cells/$(cell)/$(cell).toml) $(LIBERTY_CELLS:%=lef/%.lef) \
    $(wildcard weft/characterise/*.py weft/characterise/decks/*.j2) weft/spice.py weft/sizing.py
	rm -rf build/lib
	$(PYTHON) -m weft.characterise $(LIBERTY_CELLS) --corners typ,slow -j $(JOBS) --out build/lib

verilog: $(MODELS)

$(MODELS): build/verilog/%.v: cells/$$*/$$*.toml $(TYPICAL_LIBERTY) weft/verilog.py
	@mkdir -p $(@D)
	$(PYTHON) -m weft.verilog --liberty $(TYPICAL_LIBERTY) --description $< --out $@

# Router pin access of the committed LEF, each cell between kit cells
pinaccess: $(DRAWN:%=lef/%.lef) weft/pinaccess.py weft/pinaccess.tcl
	rm -rf build/pinaccess
	$(PYTHON) -m weft.pinaccess $(DRAWN:%=lef/%.lef) --out build/pinaccess

# Kit DRC of every cell in both orientations under the platform's power grid
pdngrid: $(DRAWN:%=lef/%.lef) $(LAYOUTS) template/sg13g2_row.json weft/pdngrid.py weft/pdngrid.tcl weft/band.py \
    weft/pinaccess.py
	rm -rf build/pdngrid
	$(PYTHON) -m weft.pdngrid --cells $(DRAWN) --gds-dir build/gds --mp $(JOBS) --out build/pdngrid

# Extraction by the sign-off tool
extract: netlists layouts
	$(SIGNOFF) extract signoff/weft.toml $(DRAWN)

# Extracted wiring on the P-DICE storage nodes against the loads of the
# sizing benches; a node over its limit with a row in signoff/pending is a
# listed miss
wiring: build/extracted/weft_pdice_lat_1.spice weft/wiring.py weft/sizing.py signoff/pending
	$(PYTHON) -m weft.wiring $< --pending signoff/pending

# Sign-off; its last line decides
signoff: template netlists layouts lef
	$(SIGNOFF) run signoff/weft.toml

# Rebuilt views over the committed ones
views: build/template/sg13g2_row.json lef liberty verilog
	cp build/template/sg13g2_row.json template/sg13g2_row.json
	for cell in $(DRAWN); do cp build/lef/$$cell.lef lef/$$cell.lef; done
	mkdir -p lib
	cp $(LIBERTY) lib/
	for cell in $(TIMED); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done

# P-DICE sizing, one run folder per worker; RATIOS=2.5,3 sweeps the CCE ratio
sizing: sizing-stability sizing-contention sizing-write sizing-function

sizing-stability: $(SIZING_NETLIST)
	rm -rf build/sizing/stability
	$(PYTHON) benches/sizing/stability.py --netlist $< --loads $(LOADS) -j $(JOBS) --out build/sizing/stability

sizing-contention: $(SIZING_NETLIST)
	rm -rf build/sizing/contention
	$(PYTHON) benches/sizing/contention.py --netlist $< --ratios $(RATIOS) --loads $(LOADS) -j $(JOBS) --out build/sizing/contention

sizing-write: $(SIZING_NETLIST)
	rm -rf build/sizing/write
	$(PYTHON) benches/sizing/write.py --netlist $< --loads $(LOADS) -j $(JOBS) --out build/sizing/write

sizing-function: $(SIZING_NETLIST)
	rm -rf build/sizing/function
	$(PYTHON) benches/sizing/function.py --netlist $< --loads $(LOADS) -j $(JOBS) --out build/sizing/function

test:
	$(PYTHON) -m pytest -q tests

# What CI runs; each step is timed and the first failure stops it
CHECK_STEPS := test template netlists layouts lef pinaccess pdngrid extract wiring liberty verilog signoff-run

check:
	@for step in $(CHECK_STEPS); do \
	  start=$$SECONDS; \
	  echo "== $$step"; \
	  $(MAKE) --no-print-directory $$step; \
	  echo "== $$step took $$((SECONDS - start)) s"; \
	done

signoff-run:
	$(SIGNOFF) run signoff/weft.toml

clean:
	rm -rf build

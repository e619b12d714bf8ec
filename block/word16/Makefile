# Word16 routed block

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

ifndef FLOW_HOME
$(error FLOW_HOME is not set; point it at the flow folder of OpenROAD-flow-scripts)
endif
ifndef PDK_ROOT
$(error PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2)
endif

HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(HERE)/../..)
OUT ?= $(ROOT)/build/word16

# Platform settings, read the way the flow reads them
export PLATFORM_DIR := $(FLOW_HOME)/platforms/ihp-sg13g2
include $(PLATFORM_DIR)/config.mk

WEFT_CELLS := weft_pdice_lat_1 weft_ckmux2_2
export WEFT_LEFS := $(WEFT_CELLS:%=$(ROOT)/lef/%.lef)
WEFT_GDS := $(WEFT_CELLS:%=$(ROOT)/build/gds/%.gds)

# The WEFT block sets the die, and the kit block reuses it
UTILIZATION ?= 75
export PLACE_DENSITY_LB_ADDON ?= 0.20
export DRT_END_ITERATION ?= 64

# MIRROR=1 mirrors every P-DICE latch in x after placement
export MIRROR ?= 0
REPORT ?= $(HERE)/report.md

OPENROAD ?= openroad
KLAYOUT ?= klayout
PYTHON ?= $(if $(wildcard $(ROOT)/.venv/bin/python),$(ROOT)/.venv/bin/python,python3)
JOBS ?= $(shell nproc)
DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

FLOW_DEPS := $(HERE)/flow.tcl $(WEFT_LEFS) $(TECH_LEF) $(SC_LEF) $(PDN_TCL)

.PHONY: all weft kit report clean
.SECONDARY:

all: report

weft: $(OUT)/weft/drc.log
kit: $(OUT)/kit/drc.log

report: $(OUT)/weft/drc.log $(OUT)/kit/drc.log $(HERE)/report.py
	$(PYTHON) $(HERE)/report.py --out $(REPORT) $(OUT)/weft $(OUT)/kit

# Place and route
$(OUT)/weft/word16.def: $(HERE)/word16.v $(FLOW_DEPS)
	rm -rf $(@D) && mkdir -p $(@D)
	DESIGN=word16 NETLIST=$< RESULTS=$(@D) FLOORPLAN=$(@D)/floorplan.txt UTILIZATION=$(UTILIZATION) \
	  $(OPENROAD) -no_init -no_splash -exit $(HERE)/flow.tcl 2>&1 | tee $(@D)/flow.log

$(OUT)/kit/word16_kit.def: $(HERE)/word16_kit.v $(OUT)/weft/word16.def $(FLOW_DEPS)
	rm -rf $(@D) && mkdir -p $(@D)
	DESIGN=word16_kit NETLIST=$< RESULTS=$(@D) FLOORPLAN=$(OUT)/weft/floorplan.txt \
	  $(OPENROAD) -no_init -no_splash -exit $(HERE)/flow.tcl 2>&1 | tee $(@D)/flow.log

# Merge the GDS as the flow does; the routing step clears the folder, so these come after it
$(OUT)/weft/klayout.lyt: $(OUT)/weft/word16.def
$(OUT)/kit/klayout.lyt: $(OUT)/kit/word16_kit.def
$(OUT)/%/klayout.lyt: $(KLAYOUT_TECH_FILE) $(WEFT_LEFS)
	@mkdir -p $(@D)
	$(PYTHON) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(KLAYOUT_TECH_FILE) --output $@ \
	  --lef-files $(TECH_LEF) $(SC_LEF) $(WEFT_LEFS) --reference-dir $(@D) \
	  --map-files $(wildcard $(PLATFORM_DIR)/*.map)

$(OUT)/weft/block.gds: DESIGN := word16
$(OUT)/kit/block.gds: DESIGN := word16_kit
$(OUT)/weft/block.gds: $(OUT)/weft/word16.def
$(OUT)/kit/block.gds: $(OUT)/kit/word16_kit.def
$(OUT)/%/block.gds: $(OUT)/%/klayout.lyt $(GDS_FILES) $(WEFT_GDS)
	$(KLAYOUT) -zz -rd design_name=$(DESIGN) -rd in_def=$(@D)/$(DESIGN).def \
	  -rd in_files="$(GDS_FILES) $(WEFT_GDS)" -rd seal_file="" -rd out_file=$@ \
	  -rd tech_file=$(@D)/klayout.lyt -rd layer_map="" \
	  -r $(FLOW_HOME)/util/def2stream.py 2>&1 | tee $(@D)/merge.log

$(ROOT)/build/gds/%.gds:
	@echo "$@ does not exist; run make layouts in $(ROOT) first"; exit 1

# Kit DRC without density; it exits 1 when it finds errors, which the report counts
$(OUT)/weft/drc.log: DESIGN := word16
$(OUT)/kit/drc.log: DESIGN := word16_kit
$(OUT)/%/drc.log: $(OUT)/%/block.gds
	rm -rf $(@D)/drc
	status=0; $(PYTHON) $(DRC) --path=$< --topcell=$(DESIGN) --run_dir=$(@D)/drc --mp=$(JOBS) --density_thr=1 --no_density \
	  2>&1 | tee $@.part || status=$$?; \
	if [ $$status -gt 1 ]; then echo "kit DRC failed with exit $$status, see $@.part"; exit 1; fi
	mv $@.part $@

clean:
	rm -rf $(OUT)

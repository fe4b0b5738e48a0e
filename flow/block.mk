# flow/block.mk -- the OpenROAD block flow (included by the top Makefile).
# Expects TOP, BUILD, KIT, PYTHON_EXE, LAYOUT_CELLS and the cell rules of the Makefile.
#   make block   place and route blocks/ecl_block.v on the library (flow/openroad/block.tcl),
#                merge the cells' GDS into the routed DEF, kit DRC (full deck) and LVS,
#                a PNG, and build/block/block.json (exit != 0 unless everything is clean)
# Every LEF of LAYOUT_CELLS is read, the fillers are the cells whose recipe has ROLE
# "filler", and a new cell joins once it is laid out and instanced in the Verilog.
BLOCK_TOP     := ecl_block
BLOCK_V       := $(TOP)/blocks/$(BLOCK_TOP).v
BLOCK_DIR     := $(BUILD)/block
BLOCK_SITE    := urchin_slice
BLOCK_FILLERS := $(filter $(FILLER_CELLS),$(LAYOUT_CELLS))
BLOCK_ROWS    ?= 4
BLOCK_UTIL    ?= 0.8
BLOCK_THREADS ?= 2
TECH_LEF      := $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK_LEFS    := $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef)
BLOCK_GDS_STAMPS := $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/gds.stamp)
BLOCK_SCRIPTS := $(wildcard $(TOP)/flow/openroad/*.tcl $(TOP)/flow/openroad/*.py)
# Seconds of one step into $(BLOCK_DIR)/time.<step>; the step's exit code is kept.
BLOCK_TIMED = start=$$EPOCHREALTIME; $(2); rc=$$?; \
  python3 -c "import sys;print(round(float(sys.argv[1])-float(sys.argv[2]),2))" $$EPOCHREALTIME $$start > $(BLOCK_DIR)/time.$(1); \
  (exit $$rc)
# The slice template's numbers for the Tcl flow, from tech/template.json. The rows abut
# (ROW_GAP=0): the cells keep pSD and EXTBlock half their spacing from the top and bottom
# edges (SliceRules::edge_keep), so any two cells share a rail.
BLOCK_TEMPLATE = $$(python3 -c "import json;t=json.load(open('$(TOP)/tech/template.json'));p=t['m1_track_pitch_um'];\
print(f\"SITE_W={t['site_width_um']} M1_PITCH={p} ROW_H={round(t['height_tracks']*p,4)} \
BIAS_Y={round(p/2+t['bias_track']*p,4)} BIAS_W={t['bias_width_um']} RAIL_W={round(t['rail_half_width_tracks']*p,4)}\")") \
  ROW_GAP=0

.PHONY: block
block: $(BLOCK_DIR)/block.json
test: block

check-openroad:
	@command -v openroad >/dev/null || { echo "make: openroad is not installed (needed by make block)" >&2; exit 2; }
.PHONY: check-openroad

$(BLOCK_DIR)/site.lef: $(TOP)/tech/template.json $(TOP)/flow/openroad/site_lef.py
	@mkdir -p $(@D)
	python3 $(TOP)/flow/openroad/site_lef.py $< $(BLOCK_SITE) $@

# The cells' LEF against their GDS, and >= 2 on-grid access points per pin, from the LEF.
$(BLOCK_DIR)/lef_check.json: $(BLOCK_GDS_STAMPS) $(TOP)/flow/openroad/lef_check.py $(TOP)/tech/template.json
	@mkdir -p $(@D)
	$(call VERDICT,$(call BLOCK_TIMED,lef_check,$(PYTHON_EXE) $(TOP)/flow/openroad/lef_check.py $(TECH_LEF) $(TOP)/tech/template.json $@ \
	  $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef $(BUILD)/cells/$(c)/$(c).gds)))

# Floorplan, power grid, placement, routing: build/block/route/.
$(BLOCK_DIR)/route/$(BLOCK_TOP).def: $(BLOCK_V) $(BLOCK_DIR)/site.lef $(BUILD)/rules.json $(BLOCK_GDS_STAMPS) $(BLOCK_SCRIPTS) | check-openroad
	@mkdir -p $(@D)
	$(call BLOCK_TIMED,route,env $(BLOCK_TEMPLATE) BLOCK=$(BLOCK_TOP) VERILOG=$(BLOCK_V) TECH_LEF=$(TECH_LEF) \
	  SITE_LEF=$(BLOCK_DIR)/site.lef CELL_LEFS="$(BLOCK_LEFS)" FILLERS="$(BLOCK_FILLERS)" SITE=$(BLOCK_SITE) \
	  OUT=$(@D) ROWS=$(BLOCK_ROWS) UTIL=$(BLOCK_UTIL) THREADS=$(BLOCK_THREADS) \
	  openroad -no_splash -exit $(TOP)/flow/openroad/block.tcl > $(@D)/openroad.log 2>&1) \
	  || { tail -20 $(@D)/openroad.log; exit 1; }
	@grep "^block:" $(@D)/openroad.log

# Per-pin access points as the router found them.
$(BLOCK_DIR)/route/pin_access.rpt: $(BLOCK_DIR)/route/$(BLOCK_TOP).def
	$(call VERDICT,$(call BLOCK_TIMED,pin_access_report,openroad -python -no_splash -exit $(TOP)/flow/openroad/pin_access_report.py \
	  $(@D)/$(BLOCK_TOP).odb $@ 2 > $(@D)/pin_access.log 2>&1; rc=$$?; grep -v "swig/python detected a memory leak\|ORD-0039" $(@D)/pin_access.log; (exit $$rc)))

# The routed DEF with the cells' GDS in place.
$(BLOCK_DIR)/$(BLOCK_TOP).gds: $(BLOCK_DIR)/route/$(BLOCK_TOP).def $(TOP)/flow/openroad/merge.py
	$(call BLOCK_TIMED,merge,$(PYTHON_EXE) $(TOP)/flow/openroad/merge.py $< $(BLOCK_TOP) $@ $(BUILD) \
	  $(TECH_LEF) $(BLOCK_DIR)/site.lef $(BLOCK_LEFS))

# The Verilog as a CDL netlist with the cells' schematics; the fillers the flow placed
# (supply pins only) are added from the routed DEF.
$(BLOCK_DIR)/$(BLOCK_TOP).cdl: $(BLOCK_V) $(BLOCK_DIR)/route/$(BLOCK_TOP).def $(LAYOUT_CDL) $(TOP)/flow/openroad/v2cdl.py
	python3 $(TOP)/flow/openroad/v2cdl.py $< $(BLOCK_TOP) $(BUILD)/netlist $@ --def $(BLOCK_DIR)/route/$(BLOCK_TOP).def

# The kit's DRC on this GDS crashed in about one run of three when it ran on several
# threads (KLayout 0.30.8, signal 11 inside the deep-mode engine, no report left); on one
# thread it did not crash in 8 runs and takes the same time. A run that leaves no report
# is repeated once; a report, clean or not, is never repeated.
$(BLOCK_DIR)/drc.json: $(BLOCK_DIR)/$(BLOCK_TOP).gds $(TOP)/flow/drc.py
	$(call VERDICT,$(call BLOCK_TIMED,drc,export DRC_THREADS=1; $(PYTHON_EXE) $(TOP)/flow/drc.py $< $(BLOCK_TOP) $(@D)/drc $@; \
	  rc=$$?; if [ $$rc -gt 1 ]; then $(PYTHON_EXE) $(TOP)/flow/drc.py $< $(BLOCK_TOP) $(@D)/drc $@; rc=$$?; fi; (exit $$rc)))

$(BLOCK_DIR)/lvs.json: $(BLOCK_DIR)/$(BLOCK_TOP).gds $(BLOCK_DIR)/$(BLOCK_TOP).cdl $(TOP)/flow/lvs.py
	$(call VERDICT,$(call BLOCK_TIMED,lvs,$(PYTHON_EXE) $(TOP)/flow/lvs.py $< $(BLOCK_DIR)/$(BLOCK_TOP).cdl $(BLOCK_TOP) $(@D)/lvs $@))

$(BLOCK_DIR)/png.stamp: $(BLOCK_DIR)/$(BLOCK_TOP).gds $(TOP)/flow/klayout/png.py
	@mkdir -p $(@D)/.tmp
	$(call BLOCK_TIMED,png,TMPDIR=$(@D)/.tmp klayout -zz -rd gds=$< -rd png=$(@D)/$(BLOCK_TOP).png -rd width=3000 \
	  -r $(TOP)/flow/klayout/png.py)
	@touch $@

$(BLOCK_DIR)/block.json: $(BLOCK_DIR)/lef_check.json $(BLOCK_DIR)/route/pin_access.rpt $(BLOCK_DIR)/drc.json \
                         $(BLOCK_DIR)/lvs.json $(BLOCK_DIR)/png.stamp $(TOP)/flow/openroad/block_status.py
	$(call VERDICT,python3 $(TOP)/flow/openroad/block_status.py $(BLOCK_DIR) $(BLOCK_TOP))

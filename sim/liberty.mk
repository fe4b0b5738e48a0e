# sim/liberty.mk -- Liberty views characterised on the RC-extracted netlists (included by the
# top Makefile after flow/rc.mk). Targets:
#   liberty   build/lib/urchin_slices_<corner>_<supply>_<temperature>.lib (the kit's naming:
#             urchin_slices_typ_2p70V_27C.lib) from build/lib/json/<cell>_<corner>.json,
#             and build/lib/urchin_slices.lef (the SITE and every cell's macro)
#   views     copy the regenerated views over the committed ones in lib/ (then commit them)
# The committed lib/*.lib and lib/*.lef must equal the regenerated ones (tests/views/).
# The corners and file names are sim/liberty.py's (LIB_CORNERS, from levels.CORNERS):
# urchin_slices_<corner>_... -> <corner> is the third word.
LIB_DIR     := $(BUILD)/lib
LIB_FILES   := $(foreach s,$(LIB_STEMS),$(LIB_DIR)/$(s).lib)
LIB_BIAS    := $(RC_BIAS)
LIB_PY      := $(TOP)/sim/liberty.py $(TOP)/sim/levels.py $(TOP)/sim/corners.py $(TOP)/sim/bench_core.py $(RECIPES)

# fast and slow take VBIAS from the extracted bias reference (sim/liberty.py: not typ)
define LIB_CHAR_RULE
$(LIB_DIR)/json/$(1)_$(2).json: $(RC_DIR)/$(1)/$(1).rc.spice $(LIB_BIAS) $(LIB_PY)
	@mkdir -p $$(@D)
	CHAR_JOBS=1 $(SIM_PY) $(TOP)/sim/liberty.py char --cell $(1) --corner $(2) --netlist $$< \
	  --bias-netlist $(LIB_BIAS) --out $$@
endef
define LIB_WRITE_RULE
$(LIB_DIR)/$(1).lib: $(foreach c,$(LIB_CELLS),$(LIB_DIR)/json/$(c)_$(2).json) \
                     $(foreach c,$(LIB_CELLS),$(BUILD)/cells/$(c)/gds.stamp)
	$(SIM_PY) $(TOP)/sim/liberty.py write --corner $(2) --cells "$(LIB_CELLS)" --json-dir $(LIB_DIR)/json \
	  --lef-dir $(BUILD)/cells --out $$@
endef
$(foreach s,$(LIB_STEMS),$(foreach c,$(LIB_CELLS),$(eval $(call LIB_CHAR_RULE,$(c),$(word 3,$(subst _, ,$(s)))))))
$(foreach s,$(LIB_STEMS),$(eval $(call LIB_WRITE_RULE,$(s),$(word 3,$(subst _, ,$(s))))))

# The library LEF: our SITE and every laid-out cell's macro.
$(LIB_DIR)/urchin_slices.lef: $(BUILD)/block/site.lef $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/gds.stamp) $(TOP)/flow/lef_merge.py
	@mkdir -p $(@D)
	python3 $(TOP)/flow/lef_merge.py $< $@ $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef)

# The netlist views: every cell's Verilog model (power pins behind USE_POWER_PINS), CDL and SPICE.
LIB_NETLIST_VIEWS := $(LIB_DIR)/urchin_slices.v $(LIB_DIR)/urchin_slices.cdl $(LIB_DIR)/urchin_slices.spice
$(LIB_DIR)/urchin_slices.v: $(SIM_NETLISTS) $(wildcard $(TOP)/cells/*/*.v) $(TOP)/flow/lib_views.py
	@mkdir -p $(@D)
	python3 $(TOP)/flow/lib_views.py --cells "$(SIM_CELLS)" --netlists $(NETLIST_DIR) --out $(@D)
$(LIB_DIR)/urchin_slices.cdl $(LIB_DIR)/urchin_slices.spice: $(LIB_DIR)/urchin_slices.v ;

# Datasheets: one page per cell from the build's measurements, with the cell's picture and
# its benches' plots (img/<cell>_eye.png, _sweep.png, _wave.png; matplotlib in the venv).
DOC_DIR := $(BUILD)/docs/cells
datasheets: liberty sim-pex $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/png.stamp) $(VENV)/.plot
	$(PY) $(TOP)/flow/datasheet.py --cells "$(LAYOUT_CELLS)" --out $(DOC_DIR)
	@mkdir -p $(DOC_DIR)/img
	for c in $(LAYOUT_CELLS); do \
	  mkdir -p $(BUILD)/cells/$$c/.tmp; TMPDIR=$(BUILD)/cells/$$c/.tmp klayout -zz -rd gds=$(BUILD)/cells/$$c/$$c.gds \
	    -rd png=$(DOC_DIR)/img/$$c.png -rd width=900 -r $(TOP)/flow/klayout/png.py || exit 1; done

.PHONY: liberty views datasheets
liberty: $(LIB_FILES) $(LIB_DIR)/urchin_slices.lef $(LIB_NETLIST_VIEWS)
views: liberty figures datasheets sim report status em
	mkdir -p $(TOP)/lib $(TOP)/docs/cells/img
	cp $(SIM_DIR)/sim_schematic.md $(SIM_PEX_DIR)/sim_extracted.md $(BUILD)/report/demux_report.md $(EM_DIR)/em.md $(TOP)/reports/
	cp $(DOC_DIR)/*.md $(TOP)/docs/cells/
	cp $(DOC_DIR)/img/*.png $(TOP)/docs/cells/img/
	cp $(BUILD)/figures/figures.md $(TOP)/reports/figures.md
	cp $(BUILD)/status.md $(TOP)/reports/status.md
	cp $(LIB_FILES) $(LIB_DIR)/urchin_slices.lef $(LIB_NETLIST_VIEWS) $(TOP)/lib/

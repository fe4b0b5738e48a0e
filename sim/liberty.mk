# sim/liberty.mk -- Liberty views characterised on the extracted netlists (included by the
# top Makefile after flow/pex.mk). Targets:
#   liberty   build/lib/urchin_slices_<corner>.lib from build/lib/json/<cell>_<corner>.json,
#             and build/lib/urchin_slices.lef (the SITE and every cell's macro)
#   views     copy the regenerated views over the committed ones in lib/ (then commit them)
# The committed lib/*.lib and lib/*.lef must equal the regenerated ones (tests/views/).
LIB_CELLS   := ecl_databuf ecl_clkbuf ecl_outbuf ecl_dlatch_lo ecl_dlatch_hi ecl_msdff ecl_tsdff \
               ecl_div2 ecl_div4 ecl_spare_latch ecl_biasref ecl_tiebias
LIB_CORNERS := $(SIM_CORNERS)
LIB_DIR     := $(BUILD)/lib

define LIB_CHAR_RULE
$(LIB_DIR)/json/$(1)_$(2).json: $(PEX_DIR)/$(1)/$(1).pex.spice $(TOP)/sim/liberty.py $(TOP)/sim/levels.py
	@mkdir -p $$(@D)
	CHAR_JOBS=1 $(SIM_PY) $(TOP)/sim/liberty.py char --cell $(1) --corner $(2) --netlist $$< --out $$@
endef
$(foreach c,$(LIB_CELLS),$(foreach k,$(LIB_CORNERS),$(eval $(call LIB_CHAR_RULE,$(c),$(k)))))

$(LIB_DIR)/urchin_slices_%.lib: $(foreach c,$(LIB_CELLS),$(LIB_DIR)/json/$(c)_%.json) \
                               $(foreach c,$(LIB_CELLS),$(BUILD)/cells/$(c)/gds.stamp)
	$(SIM_PY) $(TOP)/sim/liberty.py write --corner $* --cells "$(LIB_CELLS)" --json-dir $(LIB_DIR)/json \
	  --lef-dir $(BUILD)/cells --out $@

# The library LEF: our SITE and every laid-out cell's macro.
$(LIB_DIR)/urchin_slices.lef: $(BUILD)/block/site.lef $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/gds.stamp) $(TOP)/flow/lef_merge.py
	@mkdir -p $(@D)
	python3 $(TOP)/flow/lef_merge.py $< $@ $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/$(c).lef)

.PHONY: liberty views
liberty: $(foreach k,$(LIB_CORNERS),$(LIB_DIR)/urchin_slices_$(k).lib) $(LIB_DIR)/urchin_slices.lef
views: liberty
	mkdir -p $(TOP)/lib
	cp $(foreach k,$(LIB_CORNERS),$(LIB_DIR)/urchin_slices_$(k).lib) $(LIB_DIR)/urchin_slices.lef $(TOP)/lib/

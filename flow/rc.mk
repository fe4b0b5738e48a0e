# flow/rc.mk -- RC extraction (wire and via resistance on top of kpex's capacitances) and the
# benches on it, at every corner (included by the top Makefile after flow/pex.mk). Targets:
#   rc          build/rc/<cell>/<cell>.rc.spice (+ rc.json, the resistance summary) per laid-out cell
#   sim-rc      every bench on every RC netlist at RC_CORNERS (build/sim-rc/<cell>_<corner>/)
#   sim-rc-sample  the corners CI samples: RC_CI_CORNERS in full, the others on RC_SAMPLE_CELLS
#   rc-report   build/sim-rc/rc_table.md: schematic / C-only / RC per cell, resistances
# The resistance comes from flow/rc_netlist.py (klayout.pex RNetExtractor in .venv-pex, the
# kit's ITF values); the corners other than typ/wcs from sim/corners.py (VBIAS from the bias cell).
RC_CELLS     ?= $(PEX_CELLS)
RC_DIR       := $(BUILD)/rc
SIM_RC_DIR   := $(BUILD)/sim-rc
RC_CORNERS   ?= typ wcs fast slow fast_vl fast_vh slow_vl slow_vh typ_vl typ_vh
RC_CI_CORNERS ?= typ slow

.PHONY: rc sim-rc sim-rc-sample rc-report rc-table list-sim-rc-sample

define RC_RULE
$(RC_DIR)/$(1)/$(1).rc.spice: $(PEX_DIR)/$(1)/$(1).pex.spice $(TOP)/flow/rc_netlist.py $(TOP)/flow/rc_reduce.py $(TOP)/flow/rc_check.py $(TOP)/flow/klayout/wiring.py | $(PEX_VENV)/.done check-kit
	@PDK_ROOT=$(PDK_ROOT) $(PEX_VENV)/bin/python $(TOP)/flow/rc_netlist.py --cell $(1) \
	  --lvsdb $(PEX_DIR)/$(1)/kpex/$(1)__$(1)/$(1).lvsdb.gz --gds $(BUILD)/cells/$(1)/$(1).gds \
	  --pex $$< --out $$@ --json $(RC_DIR)/$(1)/rc.json
	@python3 $(TOP)/flow/rc_check.py --cell $(1) $$@ > /dev/null || { rm -f $$@; exit 1; }
endef
$(foreach c,$(RC_CELLS),$(eval $(call RC_RULE,$(c))))
rc: $(foreach c,$(RC_CELLS),$(RC_DIR)/$(c)/$(c).rc.spice)

# one bench run on an RC netlist; VBIAS of the corners beyond typ/wcs from the RC-extracted bias cell
RC_BIAS := $(RC_DIR)/$(BIAS_CELL)/$(BIAS_CELL).rc.spice
define SIM_RC_RULE
$(SIM_RC_DIR)/$(1)_$(2)/rc: $(RC_DIR)/$(1)/$(1).rc.spice $(RC_BIAS) $(BENCH_SRC)
	@rm -f $$@ $$(@D)/result.json; mkdir -p $$(@D); \
	TIMEFORMAT=%U+%S; { time $(SIM_PY) $(TOP)/sim/corners.py --cell $(1) --corner $(2) --extraction rc \
	  --netlist $$< --bias-netlist $(RC_BIAS) --out $$(@D) > $$(@D)/run.log 2>&1; \
	  echo $$$$? > $$@.tmp; } 2> $$(@D)/cpu.txt; \
	mv $$@.tmp $$@; cat $$(@D)/run.log
endef
$(foreach c,$(RC_CELLS),$(foreach k,$(RC_CORNERS),$(eval $(call SIM_RC_RULE,$(c),$(k)))))

# A cell whose own targets state a figure of its power straps (STRAPS_CELLS): its rails'
# resistance with the straps cut away, against build/rc's (flow/rc_straps.py)
define STRAPS_RULE
$(RC_DIR)/$(1)/straps.json: $(RC_DIR)/$(1)/$(1).rc.spice $(BUILD)/cells/$(1)/gds.stamp $(TOP)/flow/rc_straps.py \
    $(TOP)/flow/klayout/damage.py | $(PEX_VENV)/.done check-kit
	@$$(call VERDICT,python3 $(TOP)/flow/rc_straps.py --cell $(1) --gds $(BUILD)/cells/$(1)/$(1).gds \
	  --lef $(BUILD)/cells/$(1)/$(1).lef --schematic $(NETLIST_DIR)/$(1).spice --rc-json $(RC_DIR)/$(1)/rc.json \
	  --kpex $(KPEX) --pex-python $(PEX_VENV)/bin/python --work $(RC_DIR)/$(1)/straps --out $$@)
endef
$(foreach c,$(STRAPS_CELLS),$(eval $(call STRAPS_RULE,$(c))))
.PHONY: straps
straps: $(foreach c,$(STRAPS_CELLS),$(RC_DIR)/$(c)/straps.json)
figures: straps
test: straps

RC_REPORT = $(SIM_PY) $(TOP)/sim/report_rc.py --sch $(SIM_DIR) --pex $(SIM_PEX_DIR) --rcsim $(SIM_RC_DIR) \
	  --rc $(RC_DIR) --cells "$(RC_CELLS)" --md $(SIM_RC_DIR)/rc_table.md
SIM_RC_ALL    := $(foreach c,$(RC_CELLS),$(foreach k,$(RC_CORNERS),$(SIM_RC_DIR)/$(c)_$(k)/rc))
SIM_RC_SAMPLE := $(foreach c,$(RC_CELLS),$(foreach k,$(RC_CI_CORNERS),$(SIM_RC_DIR)/$(c)_$(k)/rc)) \
                 $(foreach c,$(RC_SAMPLE_CELLS),$(foreach k,$(filter-out $(RC_CI_CORNERS),$(RC_CORNERS)),$(SIM_RC_DIR)/$(c)_$(k)/rc))
sim-rc: $(SIM_RC_ALL)
	@$(RC_REPORT) --corners "$(RC_CORNERS)"
# the sample must have run, each bench with a verdict of its own run; the others are listed as not run
RC_EXPECT = --expect "$(patsubst $(SIM_RC_DIR)/%/rc,%,$(SIM_RC_SAMPLE))"
sim-rc-sample: $(SIM_RC_SAMPLE)
	@$(RC_REPORT) --corners "$(RC_CORNERS)" --partial $(RC_EXPECT)
rc-report:
	@$(RC_REPORT) --corners "$(RC_CORNERS)" --partial $(RC_EXPECT)
# the table of what ran, for the figures and the tests (a failed bench is a figure not met there, not a stop)
rc-table: rc $(SIM_RC_SAMPLE)
	@$(RC_REPORT) --corners "$(RC_CORNERS)" --partial $(RC_EXPECT) --table-only > /dev/null
list-sim-rc-sample:
	@echo $(patsubst $(SIM_RC_DIR)/%/rc,%,$(SIM_RC_SAMPLE))

# the RC figures (tech/targets.json rows *-rc-*) and the tests read these
figures: rc-table
test: rc-table
# the datasheets show the RC benches CI runs: they wait for them (else `make -j` races them)
datasheets: rc-table
# the committed copy (reports/rc_table.md), refreshed with the other views
.PHONY: rc-views
rc-views: rc-table
	cp $(SIM_RC_DIR)/rc_table.md $(TOP)/reports/rc_table.md
views: rc-views

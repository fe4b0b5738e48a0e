# flow/em.mk -- electromigration: every wire, via and contact of every laid-out cell against the
# kit's DC current limits (included by the top Makefile after flow/rc.mk). Targets:
#   em   build/em/<cell>/em.json and em.md per cell (worst first), build/em/em.md (every cell)
# Steps per cell: the terminal currents of every device in every input and stored state on its
# RC netlist at EM_CORNERS (sim/em_currents.py), where they enter the wiring (flow/em_ports.py,
# kpex's layout database), the wiring meshed and solved at DC and held to the limits
# (flow/em_check.py); the limits from the kit's process specification (flow/em_limits.py).
EM_DIR     := $(BUILD)/em
EM_CELLS   ?= $(RC_CELLS)
# typ, and slow: the hottest corner the library states (125 C, hbt_wcs/res_wcs, VBIAS from
# the bias reference), whose currents the specification holds to the limits
EM_CORNERS ?= typ slow
EM_LIMITS  := $(BUILD)/em_limits.json

.PHONY: em
$(EM_LIMITS): $(TOP)/flow/em_limits.py | check-kit
	@mkdir -p $(@D)
	python3 $(TOP)/flow/em_limits.py $@

define EM_CURRENTS_RULE
$(EM_DIR)/$(1)/currents_$(2).json: $(RC_DIR)/$(1)/$(1).rc.spice $(RC_BIAS) $(TOP)/sim/em_currents.py $(BENCH_SRC)
	@mkdir -p $$(@D)
	python3 $(TOP)/sim/em_currents.py --cell $(1) --corner $(2) --netlist $$< --bias-netlist $(RC_BIAS) \
	  --rundir $(EM_DIR)/$(1)/run_$(2) --out $$@
endef
$(foreach c,$(EM_CELLS),$(foreach k,$(EM_CORNERS),$(eval $(call EM_CURRENTS_RULE,$(c),$(k)))))

define EM_RULE
$(EM_DIR)/$(1)/ports.json: $(foreach k,$(EM_CORNERS),$(EM_DIR)/$(1)/currents_$(k).json) $(EM_LIMITS) $(BUILD)/rules.json \
    $(PEX_DIR)/$(1)/$(1).pex.spice $(TOP)/flow/em_ports.py | $(PEX_VENV)/.done
	$(PEX_VENV)/bin/python $(TOP)/flow/em_ports.py --cell $(1) --lvsdb $(PEX_DIR)/$(1)/kpex/$(1)__$(1)/$(1).lvsdb.gz \
	  --currents $(foreach k,$(EM_CORNERS),$(EM_DIR)/$(1)/currents_$(k).json) --limits $(EM_LIMITS) \
	  --rules $(BUILD)/rules.json --out $$@
$(EM_DIR)/$(1)/em.json: $(EM_DIR)/$(1)/ports.json $(BUILD)/cells/$(1)/gds.stamp $(EM_LIMITS) $(BUILD)/rules.json \
    $(TOP)/flow/em_check.py $(TOP)/flow/klayout/wiring.py | $(PEX_VENV)/.done
	$(PEX_VENV)/bin/python $(TOP)/flow/em_check.py --cell $(1) --gds $(BUILD)/cells/$(1)/$(1).gds \
	  --ports $$< --limits $(EM_LIMITS) --rules $(BUILD)/rules.json --out $$@ --md $(EM_DIR)/$(1)/em.md
endef
$(foreach c,$(EM_CELLS),$(eval $(call EM_RULE,$(c))))

EM_RESULTS := $(foreach c,$(EM_CELLS),$(EM_DIR)/$(c)/em.json)
em: $(EM_RESULTS)
	python3 $(TOP)/flow/em_table.py --build $(BUILD) --out $(EM_DIR)/em.md $(EM_CELLS)
# the list of figures holds every cell's worst ratio; the datasheets show it
figures: em
datasheets: em
test: em

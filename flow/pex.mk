# flow/pex.mk -- post-layout extraction and the benches on the extracted netlists
# (included by the top Makefile after sim/sim.mk; expects TOP, BUILD, KIT, LAYOUT_CELLS,
# NETLIST_DIR, SIM_CORNERS, SIM_PY). Targets:
#   pex       build/pex/<cell>/<cell>.pex.spice for every laid-out, LVS-clean cell
#   sim-pex   every bench on every extracted netlist at every corner (build/sim-pex/),
#             table schematic vs extracted in build/sim-pex/sim_extracted.md; exit != 0 on a failure
# Extractor: klayout-pex (kpex) 2.5D engine, --mode CC, in its own Python 3.12 venv .venv-pex
# (requirements-pex.txt). A cell joins by being laid out (LAYOUT_CELLS) with a bench.
PEX_CELLS   ?= $(LAYOUT_CELLS)
PEX_PYTHON  ?= /root/.pyenv/versions/3.12.1/bin/python
PEX_VENV    := $(TOP)/.venv-pex
KPEX        := $(PEX_VENV)/bin/kpex
PEX_DIR     := $(BUILD)/pex
SIM_PEX_DIR := $(BUILD)/sim-pex

.PHONY: pex sim-pex check-pex
check-pex:
	@test -x $(PEX_PYTHON) || { echo "make: PEX_PYTHON=$(PEX_PYTHON) is not a Python 3.12 (klayout-pex needs one)" >&2; exit 2; }

# Only the pinned packages the project imports (requirements-pex.txt), with pip, the venv's own.
$(PEX_VENV)/.done: requirements-pex.txt | check-pex
	rm -rf $(PEX_VENV)
	$(PEX_PYTHON) -m venv $(PEX_VENV)
	$(PEX_VENV)/bin/pip install -q -r requirements-pex.txt
	@test -x $(KPEX) || { echo "make: kpex missing from $(PEX_VENV) after the install" >&2; exit 2; }
	touch $@

# One extraction per cell, from an LVS-clean layout only (the kpex run dir is kept for reading).
define PEX_RULE
$(PEX_DIR)/$(1)/$(1).pex.spice: $(BUILD)/cells/$(1)/lvs.json $(NETLIST_DIR)/$(1).spice $(TOP)/flow/pex_netlist.py | $(PEX_VENV)/.done check-kit
	@grep -q '"result": "PASS"' $$< || { echo "pex: $(1) is not LVS clean, not extracted" >&2; exit 1; }
	@PDK_ROOT=$(PDK_ROOT) python3 $(TOP)/flow/pex_netlist.py --cell $(1) --gds $(BUILD)/cells/$(1)/$(1).gds \
	  --schematic $(NETLIST_DIR)/$(1).spice --kpex $(KPEX) --work $(PEX_DIR)/$(1)/kpex --out $$@
endef
$(foreach c,$(PEX_CELLS),$(eval $(call PEX_RULE,$(c))))
pex: $(foreach c,$(PEX_CELLS),$(PEX_DIR)/$(c)/$(c).pex.spice)

# One bench run on an extracted netlist: its exit code and its CPU seconds are kept (the exit
# code and the result removed first, as in sim/sim.mk).
define SIM_PEX_RULE
$(SIM_PEX_DIR)/$(1)_$(2)/rc: $(PEX_DIR)/$(1)/$(1).pex.spice $(BENCH_SRC)
	@rm -f $$@ $$(@D)/result.json; mkdir -p $$(@D); \
	TIMEFORMAT=%U+%S; { time $(SIM_PY) $(TOP)/sim/run.py --cell $(1) --corner $(2) --extraction c \
	  --netlist $$< --out $$(@D) > $$(@D)/run.log 2>&1; echo $$$$? > $$@.tmp; } 2> $$(@D)/cpu.txt; \
	mv $$@.tmp $$@; cat $$(@D)/run.log
endef
$(foreach c,$(PEX_CELLS),$(foreach k,$(SIM_CORNERS),$(eval $(call SIM_PEX_RULE,$(c),$(k)))))

SIM_PEX_RESULTS := $(foreach c,$(PEX_CELLS),$(foreach k,$(SIM_CORNERS),$(SIM_PEX_DIR)/$(c)_$(k)/rc))
.PHONY: list-sim-pex
list-sim-pex:
	@echo $(patsubst $(SIM_PEX_DIR)/%/rc,%,$(SIM_PEX_RESULTS))
sim-pex: $(SIM_PEX_RESULTS)
	@$(SIM_PY) $(TOP)/sim/report_pex.py --sch $(SIM_DIR) --pex $(SIM_PEX_DIR) --cells "$(PEX_CELLS)" \
	  --corners "$(SIM_CORNERS)" --md $(SIM_PEX_DIR)/sim_extracted.md

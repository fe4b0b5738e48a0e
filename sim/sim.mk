# sim/sim.mk -- schematic netlists and ngspice benches (included by the top Makefile).
# Expects TOP (repo root) and BUILD (= $(TOP)/build). Targets:
#   netlist   build/netlist/<cell>.spice and .cdl for every cell
#   sim       every bench at every corner, table per cell and corner, exit != 0 on a failure
# Parallel: make -j2 sim (one job per cell and corner).
SIM_CELLS   := $(ALL_CELLS)
SIM_CORNERS := typ wcs
NETLIST_DIR := $(BUILD)/netlist
SIM_DIR     := $(BUILD)/sim
SIM_PY      ?= python3

SIM_NETLISTS := $(foreach c,$(SIM_CELLS),$(NETLIST_DIR)/$(c).spice)
SIM_RESULTS  := $(foreach c,$(SIM_CELLS),$(foreach k,$(SIM_CORNERS),$(SIM_DIR)/$(c)_$(k)/rc))

.PHONY: netlist sim sim-clean
netlist: $(SIM_NETLISTS)

# a cell's netlist depends on its own schematic and on every schematic/symbol
# (hierarchical cells pull their latches in)
SIM_SCH_ALL := $(wildcard $(TOP)/cells/*/*.sch $(TOP)/cells/*/*.sym)
define SIM_NETLIST_RULE
$(NETLIST_DIR)/$(1).spice: $(TOP)/cells/$(1)/$(1).sch $(SIM_SCH_ALL) $(TOP)/sim/netlist.sh
	@$(TOP)/sim/netlist.sh $(1) $(NETLIST_DIR)
endef
$(foreach c,$(SIM_CELLS),$(eval $(call SIM_NETLIST_RULE,$(c))))

# one bench run; its exit code is kept beside its result (both removed first: a run that
# crashes or is stopped leaves neither), the summary step and every reader hold them
# against each other (sim/verdict.py)
$(SIM_DIR)/%/rc: $(SIM_NETLISTS) $(BENCH_SRC)
	@cell=$$(echo $* | sed 's/_[a-z]*$$//'); corner=$$(echo $* | sed 's/.*_//'); \
	rm -f $@ $(SIM_DIR)/$*/result.json; mkdir -p $(SIM_DIR)/$*; \
	$(SIM_PY) $(TOP)/sim/run.py --cell $$cell --corner $$corner --extraction schematic \
	  --netlist $(NETLIST_DIR)/$$cell.spice --out $(SIM_DIR)/$* > $(SIM_DIR)/$*/run.log 2>&1; \
	echo $$? > $@.tmp; mv $@.tmp $@; cat $(SIM_DIR)/$*/run.log

sim: $(SIM_RESULTS)
	@$(SIM_PY) $(TOP)/sim/report.py --dir $(SIM_DIR) --cells "$(SIM_CELLS)" --corners "$(SIM_CORNERS)" \
	  --md $(SIM_DIR)/sim_schematic.md

sim-clean:
	rm -rf $(SIM_DIR)

# urchin-slices: ECL/CML slice library for IHP SG13G2.
#   make        build the library: generator, every laid-out cell (GDS, LEF, PNG), DRC, LVS, status
#   make test   the tests: C++ unit tests, generator honesty, DRC/LVS and their damaged copies, benches
TOP   := $(abspath .)
BUILD := $(TOP)/build
PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
KIT   := $(PDK_ROOT)/ihp-sg13g2
export PDK_ROOT PYTHON_EXE
# ngspice is built with OpenMP: make runs benches side by side instead, one thread each.
# Its OpenMP runtime spins while it waits: with more ngspice than cores the spinning
# threads starve the working ones (3 runs on 2 cores: 160 s each instead of 5 s), so they
# must sleep instead.
export OMP_NUM_THREADS := 1
export OMP_WAIT_POLICY := PASSIVE
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
VENV  := $(TOP)/.venv
PY    := $(VENV)/bin/python
GEN   := $(BUILD)/gen/urchin-gen
SHELL := /bin/bash
# The kit's PCell library writes preprocessed modules into $TMPDIR under fixed names:
# every KLayout run gets a private one, so parallel runs do not race.
KLAYOUT = mkdir -p $(@D)/.tmp && TMPDIR=$(@D)/.tmp klayout

# The cells are the folders cells/<cell>/ with a recipe.py (sim/cells.py reads them; a new
# cell is a new folder). SLICE_CELLS are solved whole; COMPOSED_CELLS instantiate slices in
# their schematics and are built as a row of them (gen/src/compose.cpp), after them. The
# cell with ROLE "bias" gives the corner benches their VBIAS.
CELLS_PY := python3 $(TOP)/sim/cells.py
RECIPES := $(wildcard $(TOP)/cells/*/recipe.py) $(TOP)/sim/cells.py $(TOP)/sim/circuits.py
# The cell lists (SLICE_CELLS, COMPOSED_CELLS, BIAS_CELL, LIB_CELLS, ...) from the recipes,
# written once into build/cells.mk (make re-reads itself when that is rewritten); a broken
# recipe stops make with the recipe's own words.
$(BUILD)/cells.mk: $(RECIPES) $(wildcard $(TOP)/cells/*/*.sch) $(TOP)/sim/liberty.py $(TOP)/sim/levels.py
	@mkdir -p $(@D)
	$(CELLS_PY) make > $@.tmp && mv $@.tmp $@
include $(BUILD)/cells.mk
LAYOUT_CELLS := $(SLICE_CELLS) $(COMPOSED_CELLS)
# what a bench's verdict depends on besides its netlist: the bench code, the decks, the models, the recipes
BENCH_SRC := $(wildcard $(TOP)/sim/*.py $(TOP)/cells/*/*.sp $(TOP)/cells/*/*.v) $(RECIPES)

include flow/verdict.mk

.SECONDARY:
# a recipe that fails leaves no target it had begun to write: nothing half-written is ever read
.DELETE_ON_ERROR:
.PHONY: all library list-cells list-composed figures release cells drc lvs png array status test check-kit reference readme clean
all: library
library: status liberty datasheets

include sim/sim.mk
include flow/pex.mk
include flow/rc.mk
include sim/liberty.mk
include flow/damage.mk
include flow/em.mk

check-kit:
	@test -f $(KIT)/libs.tech/klayout/tech/drc/run_drc.py || { echo "make: no IHP SG13G2 kit at PDK_ROOT=$(PDK_ROOT)" >&2; exit 2; }
	@test -x $(PYTHON_EXE) || { echo "make: PYTHON_EXE=$(PYTHON_EXE) is not an executable Python with klayout" >&2; exit 2; }

# --- tools -------------------------------------------------------------------------
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# The plots of `make report` and `make datasheets` (flow/plots.py) need matplotlib: in the same
# venv, by their own stamp (requirements.txt's rebuilds the generator and every cell).
$(VENV)/.plot: requirements-plot.txt | $(VENV)/.done
	$(VENV)/bin/pip install -q -r requirements-plot.txt
	touch $@

GEN_SRC := $(wildcard gen/src/*.cpp gen/include/urchin/*.h gen/tests/*.cpp) gen/CMakeLists.txt
$(GEN): $(VENV)/.done $(GEN_SRC)
	cmake -S gen -B $(BUILD)/gen -DCMAKE_BUILD_TYPE=Release \
	  -DZ3_WHEEL_DIR=$$($(PY) -c "import z3,os;print(os.path.dirname(z3.__file__))") > $(BUILD)/gen.cmake.log
	$(MAKE) -C $(BUILD)/gen --no-print-directory -j2 > $(BUILD)/gen.make.log || { cat $(BUILD)/gen.make.log; exit 1; }

# --- kit facts, measured, never typed --------------------------------------------------
$(BUILD)/rules.json: flow/rules.py | check-kit
	@mkdir -p $(BUILD)
	python3 flow/rules.py $@

LAYOUT_CDL := $(foreach c,$(LAYOUT_CELLS),$(BUILD)/netlist/$(c).cdl)
$(BUILD)/netlist/%.cdl: $(BUILD)/netlist/%.spice ;

$(BUILD)/footprints.json: $(GEN) $(LAYOUT_CDL) flow/klayout/footprints.py | check-kit
	specs=$$(for c in $(LAYOUT_CELLS); do $(GEN) specs --netlist $(BUILD)/netlist/$$c.cdl --cell $$c || exit 1; done | sort -u | paste -sd';'); \
	$(KLAYOUT) -zz -rd specs="$$specs" -rd out=$@ -r flow/klayout/footprints.py

# --- cells -----------------------------------------------------------------------------

# Solve, check and write the generator's views; the KLayout script then places the PCells.
$(BUILD)/cells/%/gen.txt: $(GEN) $(BUILD)/netlist/%.cdl $(BUILD)/rules.json $(BUILD)/footprints.json tech/template.json
	@mkdir -p $(@D)
	$(GEN) build --cell $* --netlist $(BUILD)/netlist/$*.cdl --rules $(BUILD)/rules.json \
	  --footprints $(BUILD)/footprints.json --template tech/template.json --out $(@D) \
	  $(if $(filter $*,$(COMPOSED_CELLS)),--cells $(BUILD)/cells) > $@.tmp
	@cat $@.tmp; mv $@.tmp $@

# A composed cell reads its slices' views: it waits for them alone (CHILDREN_<cell>, from its
# schematic), so that the longest chain of the build (ecl_demux14) starts early.
$(foreach c,$(COMPOSED_CELLS),$(eval $(BUILD)/cells/$(c)/gen.txt: $(foreach k,$(CHILDREN_$(c)),$(BUILD)/cells/$(k)/gds.stamp)))

$(BUILD)/cells/%/gds.stamp: $(BUILD)/cells/%/gen.txt
	$(KLAYOUT) -zz -r $(@D)/$*.place.py
	@touch $@

# The kit's full DRC deck on every cell in one run, each cell alone in a layout of them all
# (flow/drc_batch.py: the deck's start-up was most of the time a run per cell took); each
# cell's drc.json as flow/drc.py writes it. `flow/drc.py GDS CELL DIR OUT.json` checks one.
DRC_BATCH := $(BUILD)/drc/drc_batch.json
$(DRC_BATCH): $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/gds.stamp) flow/drc.py flow/drc_batch.py $(BUILD)/rules.json
	@mkdir -p $(@D)
	$(call VERDICT,$(PYTHON_EXE) flow/drc_batch.py $(@D) $(BUILD)/rules.json $(foreach c,$(LAYOUT_CELLS),$(c)=$(BUILD)/cells/$(c)/$(c).gds))
$(BUILD)/cells/%/drc.json: $(DRC_BATCH)
	@test -s $@ || { echo "make: $@ is missing after the DRC of every cell ($(DRC_BATCH))" >&2; exit 1; }

$(BUILD)/cells/%/lvs.json: $(BUILD)/cells/%/gds.stamp flow/lvs.py
	$(call VERDICT,$(PYTHON_EXE) flow/lvs.py $(@D)/$*.gds $(BUILD)/netlist/$*.cdl $* $(@D)/lvs $@)

$(BUILD)/cells/%/png.stamp: $(BUILD)/cells/%/gds.stamp flow/klayout/png.py
	$(KLAYOUT) -zz -rd gds=$(@D)/$*.gds -rd png=$(@D)/$*.png -r flow/klayout/png.py
	@touch $@

cells: $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/gds.stamp)
drc:   $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/drc.json)
lvs:   $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/lvs.json)
png:   $(foreach c,$(LAYOUT_CELLS),$(BUILD)/cells/$(c)/png.stamp)

# The abutment array: every cell, both row orientations, rails shared; DRC and LVS.
ARRAY := $(BUILD)/array
ARRAY_CELLS := $(LAYOUT_CELLS)
$(ARRAY)/gds.stamp: $(foreach c,$(ARRAY_CELLS),$(BUILD)/cells/$(c)/gds.stamp) flow/klayout/array.py
	$(KLAYOUT) -zz -rd cells="$(ARRAY_CELLS)" -rd build=$(BUILD) -rd out=$(@D)/ecl_array.gds \
	  -rd netlist=$(@D)/ecl_array.cdl -rd template=tech/template.json -r flow/klayout/array.py
	@touch $@
$(ARRAY)/drc.json: $(ARRAY)/gds.stamp flow/drc.py
	$(call VERDICT,$(PYTHON_EXE) flow/drc.py $(@D)/ecl_array.gds ecl_array $(@D)/drc $@)
$(ARRAY)/lvs.json: $(ARRAY)/gds.stamp flow/lvs.py
	$(call VERDICT,$(PYTHON_EXE) flow/lvs.py $(@D)/ecl_array.gds $(@D)/ecl_array.cdl ecl_array $(@D)/lvs $@)
$(ARRAY)/png.stamp: $(ARRAY)/gds.stamp flow/klayout/png.py
	$(KLAYOUT) -zz -rd gds=$(@D)/ecl_array.gds -rd png=$(@D)/ecl_array.png -rd width=3000 -r flow/klayout/png.py
	@touch $@
array: $(ARRAY)/drc.json $(ARRAY)/lvs.json $(ARRAY)/png.stamp

list-cells:
	@echo $(LAYOUT_CELLS)
# any make variable, for the scripts that hold a list against the specification (make print-RC_CORNERS)
print-%:
	@echo $($*)
list-composed:
	@echo $(COMPOSED_CELLS)

status: drc lvs png array
	@python3 flow/status.py --md $(BUILD)/status.md $(BUILD) $(LAYOUT_CELLS) ecl_array

# --- docs --------------------------------------------------------------------------------
# The reference documents, copied by command with their index, each file named after its
# own English title: never retyped, cited by title and section. The folder is replaced whole,
# so a document renamed or withdrawn there leaves here too (tests/flow/t_reference.sh).
REFERENCE_SRC ?= $(TOP)/../shared/reference
reference:
	@test -f $(REFERENCE_SRC)/INDEX.md || { echo "make: no reference folder with an INDEX.md at $(REFERENCE_SRC)" >&2; exit 2; }
	rm -rf docs/reference.tmp && cp -rp $(REFERENCE_SRC) docs/reference.tmp
	rm -rf docs/reference && mv docs/reference.tmp docs/reference

# The DEMUX report beside "10Gbps Demultiplexer using SiGe HBT" (section III, Table 2), its eye
# diagrams and rate sweeps (build/report/*.png); `make views` copies the report to reports/
# (committed, compared with the regenerated one by the tests).
.PHONY: report
report: sim-pex $(VENV)/.plot
	$(PY) flow/report_demux.py --pex $(SIM_PEX_DIR) --out $(BUILD)/report/demux_report.md --png $(BUILD)/report

# The README's template section is generated from tech/template.json, its corner table
# from the RC benches, and every figure marked in README.md and docs/*.md (the specification
# states limits, not measurements: it has none) from the file of the run that makes it
# (flow/doc_figures.py: the benches, the status table, the Liberty, the list of figures, or
# the source a design value is typed in). `make views` runs it; tests/flow/t_doc_figures.sh
# fails on a figure that differs from its run's.
DOC_FIGURE_FILES := README.md $(filter-out docs/specification.md,$(sort $(wildcard docs/*.md)))
readme: rc-table figures liberty sim
	python3 flow/template_doc.py --write README.md
	python3 flow/corners_doc.py --write README.md --rcsim $(SIM_RC_DIR)
	python3 flow/doc_figures.py --write $(DOC_FIGURE_FILES) --build $(BUILD)
views: readme

# --- figures and release ---------------------------------------------------------------------
# The targets the library states (tech/targets.json) beside what the build measured; a
# target with no measurement yet is not met. reports/figures.md is the committed copy
# (make views refreshes it); CI prints the rows not met at the end of every run.
# The rows read what these make: the cells' verdicts, every bench set, the views, the damage runs.
figures: status sim sim-pex rc-table liberty datasheets damage-runs
	python3 flow/figures.py table
# The speed, area and solve-time figures (docs/specification.md: Speed, Area, Generator) beside
# their targets, from one build: every cell laid out (areas, solve times) and the RC benches CI
# runs (typ and slow).
.PHONY: bench
bench: status rc-table
	@python3 flow/figures.py show --source Speed --source Area --source Generator
# No release while any figure is not met; then the views and reports, packed.
release: figures liberty
	python3 flow/figures.py release --build $(BUILD)
	mkdir -p $(BUILD)/release
	tar --sort=name --mtime=@0 --owner=0 --group=0 -czf $(BUILD)/release/urchin_slices.tar.gz lib reports README.md docs

# --- OpenSTA netlists ------------------------------------------------------------------------
# A cell that states its clocks (cells/<cell>/<cell>.sdc) is timed by OpenSTA as a netlist of
# library cells, written from its schematic (flow/sta/sta_netlist.py; tests/views/t_sta.sh).
STA_CELLS := $(basename $(notdir $(wildcard $(TOP)/cells/*/*.sdc)))
.PHONY: sta
sta: $(foreach c,$(STA_CELLS),$(BUILD)/sta/$(c)_sta.v)
$(BUILD)/sta/%_sta.v: $(BUILD)/netlist/%.spice $(TOP)/flow/sta/sta_netlist.py $(RECIPES)
	python3 $(TOP)/flow/sta/sta_netlist.py --cell $* --netlist $< --out $@

# --- tests -------------------------------------------------------------------------------
test: library sim pex sim-pex figures report sta
	@bash tests/run.sh

clean:
	rm -rf $(BUILD)

# The OpenROAD block flow (make block; a prerequisite of make test).
include flow/block.mk

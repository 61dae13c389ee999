# ----------------------------------------------------------------------------
# Makefile  build, views, tests and sign-off of the 3.3 V cells
# ----------------------------------------------------------------------------

BASE_PYTHON ?= python3
PYTHON      ?= .venv/bin/python
VENV        := .venv/requirements.done
CELLS       := $(sort $(wildcard cells/*.spice))
NAMES       := $(notdir $(basename $(CELLS)))
CASES       := $(sort $(wildcard tests/cases/route/*.spice))
BUILD       := build
TIMES       := $(BUILD)/stage_times.txt
JOBS        ?= $(shell nproc)
FLOW_HOME   ?= /opt/orfs/flow
BLOCK       := $(BUILD)/flow/results/ihp-sg13g2/lock_detector/base
BLOCK_LOGS  := $(BUILD)/flow/logs/ihp-sg13g2/lock_detector/base
BLOCK_TOP   := lock_detector

# each stage appends its seconds to $(TIMES)
timed = start=$$(date +%s) && mkdir -p $(BUILD) && $(2) && \
        echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES)

.PHONY: all cells cases access lib block timing tb routed-cells views test unit unit-arrangement \
        unit-rest determinism signoff signoff-cases clean

all: cells cases access lib block timing

# ---------------------------------------------------------------- environment
$(VENV): requirements.txt
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- cells
cells: $(VENV)
	@$(call timed,generate-cells,$(PYTHON) -m cellgen.build -j $(JOBS) --out $(BUILD) $(CELLS))

# the generator's own cases: one that fails is recorded in its outcome file
# and does not stop the build. The patched schematic of the Schmitt fault,
# which the sign-off rebuilds in a copy, is built here as well, for the
# budget margin of its drawing.
FAULT_BUILD := $(BUILD)/faults/schmitt_input_moved

cases: cells
	@$(call timed,generate-cases,$(PYTHON) -m cellgen.build --cases -j $(JOBS) \
	    --out $(BUILD)/cases $(CASES))
	rm -rf $(FAULT_BUILD) && mkdir -p $(FAULT_BUILD)/cells
	cp cells/hv_schmitt_inv_1.spice $(FAULT_BUILD)/cells/
	patch -s -p1 -d $(FAULT_BUILD) < tests/faults/schmitt_input_moved.patch
	@$(call timed,generate-fault-cell,$(PYTHON) -m cellgen.build --cases -j 1 \
	    --out $(FAULT_BUILD) $(FAULT_BUILD)/cells/hv_schmitt_inv_1.spice)

access: cells
	@$(call timed,pin-access,$(PYTHON) -m cellgen.access --build $(BUILD))

# ---------------------------------------------------------------- characterisation
# Liberty and Verilog come from the netlists that signoff extract writes
lib: cells
	@$(call timed,extract,signoff extract signoff/hvcells.toml $(NAMES))
	@$(call timed,characterise,$(PYTHON) -m char.characterise -j $(JOBS) --out $(BUILD) $(CELLS))

# ---------------------------------------------------------------- block
# OpenROAD-flow-scripts places and routes the lock detector from scratch each
# time, because its own stages do not all depend on the cell views.
ORFS = $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
       DESIGN_CONFIG=$(CURDIR)/flow/lock_detector/config.mk \
       WORK_HOME=$(CURDIR)/$(BUILD)/flow NUM_CORES=$(JOBS)

block: cells lib
	rm -rf $(BUILD)/flow
	@$(call timed,block-flow,distance=$$($(PYTHON) -m cellgen.tapcell $(BUILD)/gds/*.gds) && \
	    $(ORFS) TAP_DISTANCE=$$distance > $(BUILD)/block-flow.txt 2>&1 || \
	    { tail -40 $(BUILD)/block-flow.txt; exit 1; })
	$(PYTHON) flow/route_violations.py $(BLOCK_LOGS)/5_2_route.log

# worst setup and hold slack of each clock at both corners, with the
# parasitics that the flow extracted
timing: block
	@$(call timed,block-timing,$(PYTHON) flow/block_timing.py --results $(BLOCK) \
	    --lib $(BUILD)/lib --out $(BUILD)/flow/timing.csv)

# the lock detector bench on the RTL and on the routed netlist
tb: block
	@$(call timed,testbench,tb/run.sh rtl && tb/run.sh netlist $(BLOCK)/6_final.v)

routed-cells: block
	$(PYTHON) flow/routed_cells.py --top $(BLOCK_TOP) $(BLOCK)/6_final.def

# ---------------------------------------------------------------- views
views: cells access lib
	mkdir -p lef lib reports
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v cells/
	cp $(BUILD)/access/pin_access.csv reports/
	$(PYTHON) -m cellgen.solve --build $(BUILD) --out reports/solver.csv $(CELLS)
	$(PYTHON) -m cellgen.margin --build $(BUILD) --out reports/margin.csv $(CELLS)

# ---------------------------------------------------------------- checks
# The arrangement test runs the kit's DRC deck on build/gds for about two
# minutes, so it runs beside the other tests. The case tests read build/cases.
PYTEST = $(PYTHON) -m pytest -q -p no:cacheprovider

unit: $(VENV) cells cases lib
	@$(call timed,unit-tests,$(MAKE) --no-print-directory --output-sync=target -j 2 \
	    unit-arrangement unit-rest)

unit-arrangement:
	$(PYTEST) tests/test_arrangement.py

unit-rest:
	$(PYTEST) tests --ignore=tests/test_determinism.py --ignore=tests/test_arrangement.py

# the cells and cases of $(BUILD) are the first of the two builds compared
determinism: cells cases
	@$(call timed,determinism,$(PYTHON) -m pytest -q -p no:cacheprovider \
	    tests/test_determinism.py)

signoff: cells lib block routed-cells
	@$(call timed,signoff-run,signoff run signoff/hvcells.toml)

# a comma in the arguments of call would split them, so the list is a variable
CASE_CHECKS := drc,lvs,abutment

signoff-cases: cases signoff
	@$(call timed,signoff-cases,signoff run signoff/cases.toml --only $(CASE_CHECKS))

test: cells cases lib unit determinism access block timing tb signoff signoff-cases

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Makefile  build, views, tests and sign-off of the 3.3 V cells
# ----------------------------------------------------------------------------

BASE_PYTHON ?= python3
PYTHON      ?= .venv/bin/python
VENV        := .venv/requirements.done
CELLS       := $(sort $(wildcard cells/*.spice))
NAMES       := $(notdir $(basename $(CELLS)))
BUILD       := build
TIMES       := $(BUILD)/stage_times.txt
JOBS        ?= $(shell nproc)

# each stage appends its seconds to $(TIMES)
timed = start=$$(date +%s) && mkdir -p $(BUILD) && $(2) && \
        echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES)

.PHONY: all cells access lib views test unit determinism signoff clean

all: cells access lib

# ---------------------------------------------------------------- environment
$(VENV): requirements.txt
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- cells
cells: $(VENV)
	@$(call timed,generate-cells,$(PYTHON) -m cellgen.build -j $(JOBS) --out $(BUILD) $(CELLS))

access: cells
	@$(call timed,pin-access,$(PYTHON) -m cellgen.access --build $(BUILD))

# ---------------------------------------------------------------- characterisation
# Liberty and Verilog come from the netlists that signoff extract writes
lib: cells
	@$(call timed,extract,signoff extract signoff/hvcells.toml $(NAMES))
	@$(call timed,characterise,$(PYTHON) -m char.characterise -j $(JOBS) --out $(BUILD) $(CELLS))

# ---------------------------------------------------------------- views
views: cells access lib
	mkdir -p lef lib reports
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v cells/
	cp $(BUILD)/access/pin_access.csv reports/
	$(PYTHON) -m cellgen.solve --build $(BUILD) --out reports/solver.csv $(CELLS)

# ---------------------------------------------------------------- checks
# the arrangement test runs the kit's DRC deck on build/gds
unit: $(VENV) cells lib
	@$(call timed,unit-tests,$(PYTHON) -m pytest -q -p no:cacheprovider tests \
	    --ignore=tests/test_determinism.py)

# the cells of $(BUILD) are the first of the two builds compared
determinism: cells
	@$(call timed,determinism,$(PYTHON) -m pytest -q -p no:cacheprovider \
	    tests/test_determinism.py)

# caught.py stands in where signoff renames a failing drc item
signoff: cells lib
	@$(call timed,signoff-run,signoff run signoff/hvcells.toml)
	$(PYTHON) signoff/caught.py $(BUILD)/signoff/hvcells fixed_shape_clause_dropped drc:hv_inv_1

test: cells lib unit determinism access signoff

clean:
	rm -rf $(BUILD)

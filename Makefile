# ----------------------------------------------------------------------------
# Makefile  build, views, tests and sign-off of the 3.3 V cells
# ----------------------------------------------------------------------------

PYTHON ?= .venv/bin/python
CELLS  := $(sort $(wildcard cells/*.spice))
BUILD  := build
TIMES  := $(BUILD)/stage_times.txt

# each stage appends its minutes to $(TIMES)
timed = start=$$(date +%s) && mkdir -p $(BUILD) && $(2) && \
        echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES)

.PHONY: all cells views test unit signoff clean

all: cells

# ---------------------------------------------------------------- cells
cells:
	@$(call timed,generate-cells,$(PYTHON) -m cellgen.build --out $(BUILD) $(CELLS))

# ---------------------------------------------------------------- views
views: cells
	mkdir -p lef
	cp $(BUILD)/lef/*.lef lef/

# ---------------------------------------------------------------- checks
unit:
	@$(call timed,unit-tests,$(PYTHON) -m pytest -q -p no:cacheprovider tests)

# caught.py stands in where signoff renames a failing drc item
signoff: cells
	@$(call timed,signoff-run,signoff run signoff/hvcells.toml)
	$(PYTHON) signoff/caught.py $(BUILD)/signoff/hvcells fixed_shape_clause_dropped drc:hv_inv_1

test: unit signoff

clean:
	rm -rf $(BUILD)

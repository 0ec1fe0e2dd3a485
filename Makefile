# ============================================================================
# Makefile   cdsadc build, conversion and tests
# ============================================================================

PYTHON ?= python3
BUILD  := build

.PHONY: all rtl tables layout convert sweep test pytest signoff pending clean

all: rtl

# ---------------------------------------------------------------------------
# Sequencer for d_cosim
# ---------------------------------------------------------------------------
rtl: $(BUILD)/rtl/cdsadc_seq_cosim.vvp

$(BUILD)/rtl/cdsadc_seq_cosim.vvp: rtl/cdsadc_seq.sv rtl/cdsadc_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ---------------------------------------------------------------------------
# Sizing tables
# ---------------------------------------------------------------------------
tables:
	$(PYTHON) tools/gm_id_tables.py --out tables

# ---------------------------------------------------------------------------
# Drawn blocks, GDS under build/layout and their pictures in doc/
# ---------------------------------------------------------------------------
layout:
	$(PYTHON) layout/draw.py --out $(BUILD)/layout --picture

# ---------------------------------------------------------------------------
# One conversion at typical, CURRENT in uA
# ---------------------------------------------------------------------------
convert: rtl layout
	$(PYTHON) tools/convert.py $(CURRENT)

# ---------------------------------------------------------------------------
# Conversions over every coarse residue at typical, outside CI
# ---------------------------------------------------------------------------
sweep: rtl layout
	$(PYTHON) tools/sweep.py

# ---------------------------------------------------------------------------
# Project tests, sign-off and open items
# ---------------------------------------------------------------------------
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails
signoff: rtl layout
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/cdsadc.toml || status=1; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf $(BUILD)

# ============================================================================
# Makefile   cdsadc build, conversion and tests
# ============================================================================

PYTHON ?= python3
BUILD  := build

.PHONY: all rtl tables convert test pytest signoff pending clean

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
# One conversion at typical, CURRENT in uA
# ---------------------------------------------------------------------------
convert: rtl
	$(PYTHON) tools/convert.py $(CURRENT)

# ---------------------------------------------------------------------------
# Project tests, sign-off and open items
# ---------------------------------------------------------------------------
test: rtl pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run signoff/cdsadc.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

clean:
	rm -rf $(BUILD)

# ============================================================================
# Makefile   cdsadc build, conversion and tests
# ============================================================================

PYTHON ?= python3
BUILD  := build

.PHONY: all rtl tables layout convert sweep crossings test pytest signoff pending clean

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
# Block benches at the six crossings the locked corners miss, outside CI
# ---------------------------------------------------------------------------
crossings: rtl layout
	$(PYTHON) tools/crossings.py

# ---------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow, with its slack and violations
# ---------------------------------------------------------------------------
.PHONY: flow
flow:
	$(PYTHON) flow/flow.py --out $(BUILD)/flow

# ---------------------------------------------------------------------------
# Project tests, sign-off and open items
# ---------------------------------------------------------------------------
# Every step runs, so the open items print whatever failed before them
test: rtl
	status=0; \
	$(MAKE) pytest || status=1; \
	$(MAKE) signoff || status=1; \
	$(MAKE) pending || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails
signoff: rtl layout
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/cdsadc.toml || status=1; \
	exit $$status

# An empty list prints "none"; a missing list fails
pending:
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "none"

clean:
	rm -rf $(BUILD)

# ---------------------------------------------------------------------------
# Where ZERO lands over mismatch at typical, 0, 27 and 110 C, outside CI
# ---------------------------------------------------------------------------
# signoff seeds sample N with seed N, so the record lists seeds 1 to 100 at each temperature
ZERO_SPREAD_TEMPS := 0 27 110
ZERO_SPREAD_JOBS  ?= 2

.PHONY: zero-spread
zero-spread: layout
	for temp in $(ZERO_SPREAD_TEMPS); do \
	  signoff sim signoff/cdsadc.toml zero_spread --corner tt --at temp=$$temp --samples 100 \
	    -j $(ZERO_SPREAD_JOBS) --out $(BUILD)/zero_spread_$$temp || exit 1; \
	done
	$(PYTHON) tools/zero_spread.py $(foreach temp,$(ZERO_SPREAD_TEMPS),$(BUILD)/zero_spread_$(temp)) \
	  --out model/zero_spread.json

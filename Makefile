# ----------------------------------------------------------------------------
# Makefile : kapode views, unit tests and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3
SIGNOFF ?= signoff

CELLS      = octopus_comparator octopus_bias
SCHEMATICS = $(CELLS:%=build/schematics/%.spice)
LAYOUTS    = $(CELLS:%=build/gds/%.gds)
GUARDED    = build/gds/octopus_comparator.gds

SIZES_octopus_comparator = sizes/comparator.toml
SIZES_octopus_bias       = sizes/bias.toml

.PHONY: all schematics layout check-guard unit signoff test clean

all: schematics layout

# ============================================================================
# Views
# ============================================================================

schematics: $(SCHEMATICS)

build/schematics/%.spice: schematics/%.spice kapode/schematic.py
	$(PYTHON) -m kapode.schematic $< $(SIZES_$*) $@

build/schematics/octopus_comparator.spice: sizes/comparator.toml
build/schematics/octopus_bias.spice: sizes/bias.toml

layout: $(LAYOUTS)

$(LAYOUTS) &: $(wildcard kapode/*.py kapode/layout/*.py kapode/cells/*.py) $(wildcard sizes/*.toml)
	$(PYTHON) -m kapode.build build/gds $(CELLS)

# ============================================================================
# Checks
# ============================================================================

check-guard: $(GUARDED)
	@status=0; for gds in $(GUARDED); do \
	  $(PYTHON) -m kapode.checks.guard $$gds $$(basename $$gds .gds) || status=1; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/octopus.toml

test: all
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory check-guard || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Makefile : kapode views, unit tests and sign-off
# ----------------------------------------------------------------------------

PYTHON ?= python3
SIGNOFF ?= signoff

CELLS      = octopus_comparator octopus_bias
SCHEMATICS = $(CELLS:%=build/schematics/%.spice)
LAYOUTS    = $(CELLS:%=build/gds/%.gds)
LEFS       = $(CELLS:%=build/lef/%.lef)
GUARDED    = build/gds/octopus_comparator.gds
MAGICRC    = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SIZES_octopus_comparator = sizes/comparator.toml
SIZES_octopus_bias       = sizes/bias.toml

.PHONY: all schematics layout lef views check-guard unit signoff test clean

all: schematics layout lef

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

lef: $(LEFS)

build/lef/%.lef: build/gds/%.gds kapode/views/lef.tcl
	@mkdir -p build/lef
	LEF_CELL=$* LEF_GDS=$< LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	  kapode/views/lef.tcl > build/lef/$*.magic.log 2>&1 || { cat build/lef/$*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# committed copies of the abstract views
views: $(LEFS)
	mkdir -p lef && cp $(LEFS) lef/

# ============================================================================
# Checks
# ============================================================================

check-guard: $(GUARDED)
	@status=0; for gds in $(GUARDED); do \
	  $(PYTHON) -m kapode.checks.guard $$gds $$(basename $$gds .gds) || status=1; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q -rx tests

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
